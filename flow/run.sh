#!/usr/bin/env bash
# ============================================================================
# run.sh  self-test logic through the kit's stock OpenROAD flow
# ============================================================================
set -euo pipefail

root=$(pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-build/bist_flow}" && cd "${SIGNOFF_DIR:-build/bist_flow}" && pwd)

# abc hangs on a long temporary path
export TMPDIR=/tmp

# ---------------------------------------------------------------- flow
# Every run starts from an empty work folder, so no stage is taken over
# from an older netlist
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
}

# ---------------------------------------------------------------- figures
python3 "$root/flow/report.py" "$work"
