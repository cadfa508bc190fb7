#!/usr/bin/env bash
# ============================================================================
# bist.sh  compile and run the self-test testbench in Icarus
# ============================================================================
set -u

dir=${SIGNOFF_DIR:-build/bist}
mkdir -p "$dir"

# ---------------------------------------------------------------- compile
iverilog -g2012 -Wall -Wno-timescale -s bist_bench -o "$dir/bist.vvp" \
    model/dabram.sv rtl/*.sv bench/bist/*.sv
status=$?
if [ $status -ne 0 ]; then
    echo "bist.sh: iverilog exited with status $status" >&2
    exit 1
fi

# ---------------------------------------------------------------- run
vvp -n "$dir/bist.vvp" > "$dir/bist.log" 2>&1
status=$?
cat "$dir/bist.log"
if [ $status -ne 0 ]; then
    echo "bist.sh: vvp exited with status $status" >&2
    exit 1
fi

# A run that stopped early has no figure lines, or not exactly one of each.
for figure in failures unknown_outputs; do
    count=$(grep -cE "^$figure = [0-9]+$" "$dir/bist.log")
    if [ "$count" -ne 1 ]; then
        echo "bist.sh: $count lines of $figure in $dir/bist.log, expected 1" >&2
        exit 1
    fi
done
