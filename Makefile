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

GENERATED := spice/dabram_array.spice spice/dabram.spice \
             bench/function.sp bench/standby.sp bench/read_energy.sp bench/write.sp

.PHONY: all run sim blocks check test signoff clean

all: $(VENV)/.done $(GENERATED)

# ---------------------------------------------------------------- tools
$(VENV)/.done:
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet pytest
	touch $@

# ---------------------------------------------------------------- generated netlists
spice/dabram_array.spice: spice/gen_array.py
	$(PYTHON) spice/gen_array.py $@

spice/dabram.spice: spice/gen_top.py
	$(PYTHON) spice/gen_top.py $@

bench/function.sp bench/standby.sp bench/read_energy.sp bench/write.sp &: bench/gen_decks.py bench/stimulus.py
	cd bench && ../$(PYTHON) gen_decks.py .

# ---------------------------------------------------------------- main job
run: all
	$(PYTHON) scripts/spicerun bench/function.sp --corner tt --out build/run/function-tt > build/run-function.log; \
	status=$$?; grep -E "^(write|read) address|^bits_ok" build/run-function.log | $(PYTHON) scripts/pattern.py; exit $$status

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

check: test signoff

clean:
	rm -rf build
