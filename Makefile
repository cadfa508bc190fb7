# ============================================================================
# Makefile  build, run and check the dabram macro
# ============================================================================
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNER  ?= tt
BENCH   ?= function
JOBS    ?= 3

GENERATED := spice/dabram_array.spice spice/dabram.spice \
             bench/function.sp bench/standby.sp bench/read_energy.sp bench/write.sp

.PHONY: all run sim blocks check test signoff clean crossings trim-mismatch trim-hold pin-timing plots solver-check random-sequence plot-layout cap-corner

all: $(VENV)/.done $(GENERATED) layout

# ---------------------------------------------------------------- tools
$(VENV)/.done:
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet pytest klayout
	touch $@

# ---------------------------------------------------------------- generated netlists
spice/dabram_array.spice: spice/gen_array.py
	$(PYTHON) spice/gen_array.py $@

spice/dabram.spice: spice/gen_top.py
	$(PYTHON) spice/gen_top.py $@

bench/function.sp bench/standby.sp bench/read_energy.sp bench/write.sp &: bench/gen_decks.py bench/stimulus.py
	cd bench && ../$(PYTHON) gen_decks.py .

# ---------------------------------------------------------------- layout
.PHONY: layout
layout: build/layout/dabram_core.gds

build/layout/dabram_core.gds: layout/draw.py
	mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout LAYOUT_OUT=$@ klayout -zz -r layout/draw.py

# ---------------------------------------------------------------- main job
run: all
	$(PYTHON) scripts/spicerun bench/function.sp --corner tt --out build/run/function-tt > build/run-function.log; \
	status=$$?; grep -E "^(write|read) cycle|^bits_ok" build/run-function.log | $(PYTHON) scripts/pattern.py; exit $$status

sim: all
	signoff sim signoff/dabram.toml $(BENCH) --corner $(CORNER)

# block benches by hand, one corner
blocks: all
	@for bench in sense sedelay ctrl; do \
	  $(PYTHON) scripts/spicerun bench/$$bench.sp --corner $(CORNER) --out build/run/$$bench-$(CORNER) \
	    | grep -E "^[a-z_0-9]+ *= *[-0-9.]" || exit 1; done

# ---------------------------------------------------------------- checks
test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# CPU time counts every simulation that the run waited for, so it reads the
# same on 2 cores as on 8
check:
	@/usr/bin/time -f "make check: %U s user and %S s system CPU time, %e s wall time" \
	  $(MAKE) --no-print-directory test signoff

clean:
	rm -rf build

# ---------------------------------------------------------------- records outside CI
crossings: all
	$(PYTHON) scripts/crossings.py --jobs 4

trim-mismatch: all
	signoff sim records/trim_mismatch.toml trim --corner ff --at vdd=0.8 --at temp=0 -j $(JOBS) \
	  --out build/trim-mismatch | tee build/trim-mismatch.log
	$(PYTHON) scripts/trim_record.py build/trim-mismatch/spec/trim

trim-hold: all
	signoff sim records/trim_hold.toml trim --corner tt,ss,ff,sf,fs --at vdd=0.8,1.32 --at temp=0,70 \
	  --at trim_vdd=0.8 -j $(JOBS) --out build/trim-hold | tee build/trim-hold.log
	$(PYTHON) scripts/trim_hold_record.py build/trim-hold/spec

solver-check: all
	cd bench && ../$(PYTHON) gen_decks.py --solvers ../build/solver-decks
	signoff sim records/solver_check.toml solver_trap_5e4 solver_trap_1e4 solver_gear_5e4 solver_gear_1e4 \
	  --corner tt,ss,ff,sf,fs -j $(JOBS) --out build/solver-check | tee build/solver-check.log
	$(PYTHON) scripts/solver_check_record.py build/solver-check/spec

pin-timing: all
	signoff sim records/pin_timing.toml pins -j $(JOBS) --out build/pin-timing | tee build/pin-timing.log
	$(PYTHON) scripts/pin_timing_record.py build/pin-timing/spec

random-sequence: all
	cd bench && ../$(PYTHON) gen_sequence.py .
	signoff sim records/random_sequence.toml sequence --corner tt,ss,ff,sf,fs -j 5 \
	  --out build/random-sequence | tee build/random-sequence.log
	$(PYTHON) scripts/sequence_record.py build/random-sequence/spec

# Magic's capacitors are fixed at every corner, so the drawn leaves are scaled
# by cap_cpara (1.1 at cap_wcs, 0.9 at cap_bcs) and run at ss and ff
cap-corner: all
	for leaf in bitcell sense wdrv; do \
	  signoff extract signoff/dabram_$$leaf.toml dabram_$$leaf --out build/cap-corner/extract-$$leaf \
	    --to build/cap-corner/extracted || exit 1; \
	  $(PYTHON) scripts/scale_caps.py build/cap-corner/extracted/dabram_$$leaf.spice 1.1 \
	    build/cap-corner/wcs/dabram_$$leaf.spice || exit 1; \
	  $(PYTHON) scripts/scale_caps.py build/cap-corner/extracted/dabram_$$leaf.spice 0.9 \
	    build/cap-corner/bcs/dabram_$$leaf.spice || exit 1; done
	signoff sim records/cap_corner_wcs.toml trim column write sense wdrv --corner ss -j $(JOBS) \
	  --out build/cap-corner/ss | tee build/cap-corner/ss.log
	signoff sim records/cap_corner_bcs.toml trim column write sense wdrv --corner ff -j $(JOBS) \
	  --out build/cap-corner/ff | tee build/cap-corner/ff.log
	$(PYTHON) scripts/cap_corner_record.py build/cap-corner

# ---------------------------------------------------------------- datasheet plots
plots: all $(VENV)/.plots
	$(PYTHON) scripts/plots.py

plot-layout: layout $(VENV)/.plots
	$(PYTHON) scripts/plots.py --layout

$(VENV)/.plots: $(VENV)/.done
	$(PYTHON) -m pip install --quiet matplotlib
	touch $@
