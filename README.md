# dabram

dabram is a 256-bit (16 words by 16 bits) low-voltage SRAM hard macro on IHP SG13G2 for the always-on sample
buffer of a wearable biosignal chip. It runs from 0.8 V to 1.32 V at 0 C to 70 C on one supply. The cell is a 10T
bitcell: a 6T latch of sg13_lv devices with a 4T read buffer, so a read never disturbs the stored nodes. Every write
is a full 16-bit row, and the written row's virtual VDD floats during the write so that the write succeeds at 0.8 V.
Reads are single-ended and timed by a current-starved delay line whose 3-bit trim code is set once in production.

The bitcell, the sense column and the write driver are drawn by one KLayout script from the kit's device
generators and assembled into the 16 x 16 core, which is DRC clean and LVS matched, and the macro is signed off with
those leaves extracted. The row decoder, the delay line and the control stay schematic, with junction areas and
estimated wire loads. A timed SystemVerilog model (`model/`), a March C- self-test controller with its wrapper
(`rtl/`), the production trim procedure and the datasheet (`doc/`) complete the macro.

## 1 Block diagram

The macro contains the following blocks, one SPICE subcircuit each in `spice/`.

```
 CLK A[3:0] D[15:0] REN WEN            TRIM[2:0]
   |     |      |     |   |                |
 +-v-----v------v-----v---v--+   RWLEN  +--v-----------+
 | dabram_ctrl               |--------->| dabram_sedelay|--SAE--+
 | input and data flops,     |          +---------------+       |
 | one-shots, float window   |--WWLEN, FLOAT, PREB-----------+  |
 +-------------+-------------+                              |  |
               | AQ, RWLEN, WWLEN, FLOAT                     |  |
 +-------------v-------------+   RWL/WWL/VVDD x16  +---------v--v------------+
 | dabram_rowdec             |====================>| dabram_array 16 x 16    |
 | 2+2 predecode, drivers,   |--RWLR (replica)-->  | dabram_bitcell (10T)    |
 | one header per row        |                     +---RBL x16---WBL/WBLB x16+
 +---------------------------+                     | dabram_sense x16        |--> Q[15:0]
                                                   | dabram_wdrv  x16        |<-- DQ (flopped D)
                                                   +-------------------------+
```

| Block | File | Content |
|---|---|---|
| dabram_bitcell | spice/dabram_bitcell.spice | 10T cell: latch on VVDD, write access, 3-high read stack with keeper |
| dabram_array | spice/dabram_array.spice | 16 x 16 cells, typed out by spice/gen_array.py |
| dabram_rowdec | spice/dabram_rowdec.spice | static 2+2 predecode, NAND3 and drivers for RWL and WWL, a PMOS header per row, replica read wordline |
| dabram_sense | spice/dabram_sense.spice | RBL precharge, skewed single-ended latch isolated on SAE's rising edge, output latch, Q driver |
| dabram_wdrv | spice/dabram_wdrv.spice | drives WBL and WBLB from the data flop at all times |
| dabram_sedelay | spice/dabram_sedelay.spice | read-stack replica base delay, seven long-channel starved steps, 8-way mux |
| dabram_ctrl | spice/dabram_ctrl.spice | kit standard cells: input and data flops, read and write one-shots, float window, PREB |
| dabram_core | spice/dabram_core.spice | the drawn core: 16 x 16 cells, 16 sense columns, 16 write drivers, typed out by spice/gen_core.py |
| dabram | spice/dabram.spice | top level, typed out by spice/gen_top.py |

The layout script `layout/draw.py` draws dabram_bitcell, dabram_sense and dabram_wdrv, a mirrored 2 x 2 tile, the
stack of cell, sense column and driver, and dabram_core (`make layout` writes `build/layout/dabram_core.gds`). The
cell is mirrored in both axes so that neighbours share contacts, wells and rails. Its latch is drawn mirrored, wiring
included, and the read stack lies beside it, ending in the RBL contact. Bitlines run vertically on Metal2, wordlines
and VVDD horizontally on Metal3, and the sense column (three slices, 12.05 um tall) and the write driver abut the
array's bottom edge at the cell's column pitch. The write bitlines pass through the sense leaf to the driver, so the
core cell itself holds no signal wire. Only rails face a neighbouring cell (VSS on Metal2 at the WBL edge, VSS and VDD
on Metal1 and Metal3 at the horizontal edges), apart from the RBLs of mirrored columns, which lie 1.4 um apart. RBL
keeps 0.6 um from every other Metal2 line of its cell. The drawings of the core and of the 2 x 2 tile are
doc/plots/layout.png and doc/plots/tile.png (`make plot-layout`).

The cell and the core compare with the first drawing as follows. Capacitances are the wire of each net in Magic's
flat extraction of the core at commit d6aaf89, without junctions; the cell's couplings come from the cell's own
extraction.

| Item | First core | Redrawn core |
|---|---|---|
| Cell pitch | 4.91 um by 2.87 um, 14.09 um2 | 5.615 um by 2.48 um, 13.93 um2 |
| RBL wire, one column | 19.02 fF | 8.43 fF |
| SAE wire, 16 columns | 16.19 fF | 15.35 fF |
| PREB wire, 16 columns | 16.07 fF | 15.36 fF |
| WWL into QB and Q | 0.67 fF and 0.15 fF | 0.181 fF and 0.162 fF |
| VVDD into QB and Q | 0.45 fF and 0.09 fF | 0.120 fF and 0.050 fF |
| Largest flat-core excess over the leaves' sum | 116.6 % (WBL) | 1.96 % (VVDD0) |
| Largest flat-core shortfall against the leaves' sum | 3.7 % (RWL15) | 4.70 % (SAE) |

The plan aims at 8 um2 for the cell and does not gate it. The redrawn cell reaches 13.93 um2, because the pitch is
set by three things. The three-slice sense column needs about 4.9 um of width, and a narrower one needs more slices,
whose longer enable and latch wires made SAE to Q slower (2.69 ns for nine slices against 2.10 ns for three,
doc/notes/drawn-core.md). RBL's 0.6 um clearance and the 1.4 um to the mirrored RBL add 0.7 um. The cross-coupled
latch, with its wiring mirrored in logic rules, needs two rows of gate contacts between the NMOS and PMOS rows
(doc/notes/redrawn-core.md). RBL's wire is still 0.43 fF over the plan's 8 fF, and VVDD still couples 2.4 times
harder into QB than into Q (against 20 %). Both are listed in `signoff/pending`.

## 2 Results

The figures below come from the sign-off run that `make check` made on a clean clone of commit e1e8322 (`signoff run`
on every configuration in `signoff/`), on the redrawn core; the runs of commits e9772b7 and 7ab6888 gave the same
figures. "Mixed"
marks runs of the drawn bitcell, sense column and write driver extracted together with the decoder, delay line and
control as schematics. The models configuration
dabram ended SIGNOFF PASS on all 24 rows and all four planted faults, and so did dabram_bitcell, dabram_core,
dabram_sense and dabram_wdrv. Every whole-macro bench runs at trim code 001, the code that the trim search keeps at
every corner.

| Row | Figure | Limit | Result | Where | From |
|---|---|---|---|---|---|
| function_tt | whole macro, bits read back right | 128 | 128 | tt | mixed |
| function | the same at every corner | 128 | 128 at all five | all | mixed |
| function_cells | cells of all 256 holding a wrong value at the end of the function run | 0 | 0 at all five | all | mixed |
| read_access | read access at 0.8 V after trim, code held from 27 C | 20 ns max | 15.05 ns | ss, 0 C | mixed |
| sense_margin | SAE past the RBL trip after trim | 2 ns min | 4.29 ns | ff at 0.8 V, 0 C | mixed |
| sense_margin_decision | SAE past the deciding latch's own earliest decision (printed) | none | 4.31 ns | ff at 0.8 V, 0 C | mixed |
| sense_margin_pretrim | the same as sense_margin at code 011 (printed) | none | 9.96 ns | ff at 0.8 V, 0 C | mixed |
| read_access_0v7 | read access at 0.7 V (stretch) | 40 ns max | 15.96 ns | tt | mixed |
| hold_snm | hold SNM at 0.8 V, mean - 3 sigma of 30 | 80 mV min | 295.7 mV | fs | drawn cell (DC) |
| hold_snm_0v6 | hold SNM at 0.6 V, 70 C (stretch) | 40 mV min | 223.0 mV | ff | drawn cell (DC) |
| write_time | row write with VVDD floating, mean + 3 sigma of 30 | 10 ns max | 0.67 ns | sf, 0 C | mixed |
| write_margin | WBL level that flips a stored 1 (rating) | none | 128.6 mV, 194.6 mV at tt | lowest of five corners | drawn cell (DC) |
| standby_current | clock stopped, worse data polarity | 40 nA max | 19.86 nA | tt | mixed |
| read_energy | 16 bitlines discharge, 16 outputs toggle | 1 pJ max | 0.869 pJ | tt | mixed |
| bitcell_area | drawn cell's bounding box (printed); the pitch is 13.93 um2 | none | 19.50 um2 | | layout |
| rowdec_decode | only the addressed RWL, WWL and header respond | 768 | 768 | every corner | schematic |
| sedelay_step_floor | shortest trim step at 0.8 V | 2.6 ns min | 2.84 ns | ff, 0 C | schematic |
| sedelay_over_vdd | highest inner node of the delay line above VDD, 0.8 V and 1.32 V | 0.1 V max | 0.074 V | ss at 0.8 V, 0 C | schematic |
| sedelay_under_vss | lowest inner node of the delay line below VSS, 0.8 V and 1.32 V | 0.1 V max | 0.071 V | fs at 1.32 V, 0 C | schematic |
| column_spread | sigma of RWL to the earliest deciding SAE, 30 samples | 0.49 ns max | 0.070 ns | ff at 0.8 V, 0 C | extracted leaves |
| preb_lead | PREB at 50 % ahead of RWL15 at 50 % | 0 ns min | 0.79 ns | ff at 0.8 V, 70 C | mixed |
| kit_rules_lu_b | farthest N+ point from a substrate tie | 20 um max | 5.03 um | core | layout |
| kit_rules_wide_space | lines closer than the wide-line rule | 0 | 0 | core | layout |
| model_agreement | model access against the transistors' after each trims itself | 15 % max | 4.07 % | ff | model and mixed |
| bist_bench | self-test against the model and six faulty memories | 0 failures | 0 | | model, Icarus |
| bist_reset | wrapper outputs unknown after a two-cycle reset | 0 | 0 | | model, Icarus |
| bist_setup_slack | routed self-test logic, 10 ns clock, 5 % derate | 0 ns min | 2.44 ns | slow Liberty corner | OpenROAD flow |
| bist_hold_slack | the same, hold | 0 ns min | 0.10 ns | fast Liberty corner | OpenROAD flow |
| bist_route | routing violations | 0 | 0 | | OpenROAD flow |
| flow_slowdown | kit-cell path, ss 0.8 V 0 C over the slow Liberty point | 5 max | 2.97 | ss | kit cells (schematic) |

The drawn leaves have their own configurations. Each shows zero DRC errors and an LVS match at every corner.

| Configuration | Row | Limit | Result | Verdict |
|---|---|---|---|---|
| dabram_bitcell | hold SNM of the drawn cell, mean - 3 sigma of 30 | 80 mV min | 327.9 mV at tt | PASS |
| dabram_sense | SAE to Q into 10 fF, 16-cell column | 2 ns max | 1.77 ns at ss | PASS |
| dabram_wdrv | slowest WBL or WBLB edge into 16 cells, the neighbour column written opposite | 1 ns max | 0.69 ns at ss | PASS |
| dabram_core | core area; the core writes and reads one row | 9000 um2 max; 16 bits | 5104.3 um2; 16 bits at tt | PASS |
| dabram_core | largest excess and shortfall of a signal net's flat-core capacitance against its leaves' sum | 5 % max each | 1.96 % (VVDD0) and 4.70 % (SAE) | PASS |

The coupling rows (scripts/coupling.py) add, for every signal net of the flat core, every capacitor on it and its
drain and source junctions, and compare the sum with the same over the leaves that hold the net. The shortfall on
SAE is the fringe at the two ends of each sense leaf's SAE line, which the leaf counts and the abutted core does
not.

The redrawn core compares with the first as follows, both from clean-clone sign-off runs (the first core from
commit ec39e66, the redrawn core from commit e1e8322).

| Row | First core | Redrawn core |
|---|---|---|
| hold_snm, mean - 3 sigma | 288.7 mV (fs) | 295.7 mV (fs) |
| write_time, mean + 3 sigma | 0.79 ns (sf, 0 C) | 0.67 ns (sf, 0 C) |
| read_access | 15.34 ns (ss, 0 C) | 15.05 ns (ss, 0 C) |
| sense_margin | 3.99 ns (ff, 0 C) | 4.29 ns (ff, 0 C) |
| column_spread | 0.117 ns | 0.070 ns |
| standby_current | 19.78 nA | 19.86 nA |
| read_energy | 0.941 pJ | 0.869 pJ |
| SAE to Q at ss | 2.10 ns | 1.77 ns |
| wdrv_edge at ss | 0.82 ns (no neighbour) | 0.69 ns (neighbour written opposite) |
| core area | 4949.8 um2 | 5104.3 um2 |

All four planted faults are caught: the decoder's predecode slip by rowdec_decode, the layout's wide-strap slip by
kit_rules_wide_space, the delay line's short step load by sedelay_step_floor, and the self-test's swapped descending
elements by bist_bench. The layout fault draws the VDD and VSS straps on Metal2 at the core's left edge 0.4 um wide
and 0.22 um apart. The kit's own DRC deck passes that core (it checks a line beside one wide line, not two wide lines
side by side, doc/notes/kit-drc-gaps.md), and the project's rule script finds it. The first layout fault, a read
wordline strap beside the shared VSS rail, was flagged by the kit's deck as well (M1.e, as the review of the drawn
macro found, case D15) and has no counterpart in the redrawn cell, whose strap is shorter than the 1 um run of the
wide-line rule (doc/notes/redrawn-core.md).

Code 000 already reads correctly at every corner, so the trim search keeps code 001, the first correct code plus its
guard step. Read energy at code 001 is 0.869 pJ; the read_energy bench prints each block's share from split
supplies, and doc/notes/read-energy.md compares them with the plan's 0.85 pJ budget, which is missed by 2 %. No inner
node of the delay line passes a rail by more than 0.1 V at either supply (doc/notes/sedelay-design.md). The rows that
drawn wire moves were run again at ss with every extracted capacitor of the leaves times 1.1 and at ff times 0.9,
because Magic's netlists hold fixed capacitors at every corner (doc/cap-corner.rst). The function bench ran at every corner
under both integration methods at reltol 5e-4 and 1e-4 (doc/solver-check.rst): 19 of the 20 runs read all 128 bits
with no cell flipped, and Gear at reltol 5e-4 stopped at ff at a clock edge, which is why the function benches take
the trapezoidal method (doc/notes/latch-flips-under-trap.md). The crossings of the operating ranges,
the trim search under mismatch, the production code held over temperature and supply, and the seeded random sequence
(doc/crossings.rst, doc/trim-mismatch.rst, doc/trim-hold.rst, doc/random-sequence.rst) were recorded on the first
core and have not been run again on the redrawn one.

## 3 Model and self-test

The timed model `model/dabram.sv` has the macro's pins. Its read access is CLK to RWLEN, plus START to SAE of the
delay line at the trim code, plus SAE to Q, and a read returns X on Q when SAE comes before the read wordline plus the
column's earliest correct decision. Its parameters, energies and standby current come from block runs (`model/blocks.py`)
that the model bench (`model/bench.py`) makes at each corner; it writes them to a file read with
`+dabram_params=FILE`, trims the model with the self-test in Icarus (`model/trim_tb.sv`), runs the transistors' own
trim search, and prints both kept codes and `model_error_pct`. Without a file the model takes its typical values.

The wrapper `rtl/dabram_wrap.sv` places the March C- controller `rtl/dabram_bist.sv` between the user pins and the
macro. While no test runs, A, D, REN and WEN pass straight to the macro. A test runs March C- over the data
backgrounds 0000, 5555, 3333, 0F0F and 00FF (hex), one operation a clock cycle, and compares each read at the next
rising edge. The wrapper adds the following pins.

| Pin | Dir | Function |
|---|---|---|
| RST_N | in | Active-low reset, asserted asynchronously. Clears the controller, holds TEST_DONE and TEST_PASS low and gives the macro pins to the user |
| TEST_START | in | A rising edge starts the self-test once TEST_START has been low at a rising CLK edge after RST_N is released. A rise before that edge, like a level held high through reset, starts none. It is ignored while a test runs |
| TEST_DONE | out | Rises when the test ends and stays high until the next test starts |
| TEST_PASS | out | High with TEST_DONE when every read of the test matched |

A test is 800 operations. TEST_DONE rises at the 803rd rising CLK edge after TEST_START rises (40.15 us at 50 ns),
because TEST_START passes a synchroniser and an edge detector and the last read is compared one cycle after it is
issued. Q is held at 0 from reset until the first read completes, because the macro's output latches power up at
random. The testbench (`bench/bist.sh`, Icarus) runs the wrapper around the model, powers up with every input unknown
and counts each output bit still unknown after reset, and runs the controller against six faulty memories of its own
(stuck-at, transition, coupling, two decoder faults and an intra-word bridge), each of which must fail. The flow script
`flow/run.sh` takes the controller through the kit's stock OpenROAD flow at a 10 ns clock, timed at the slow and fast
Liberty corners with a 5 % derate. The production trim procedure and the datasheet are in `doc/`.

## 4 Use

Build the generated netlists and decks, then run the whole macro at the typical corner. `make run` prints the
address, the word written and the word read of every cycle of the function bench.

```
make
make run
```

`make check` runs the project's own tests and `signoff run` on every configuration in `signoff/`, and prints its
CPU and wall time. It is what CI runs (`.ci/run`). One bench at one corner is run with `make sim BENCH=trim
CORNER=tt`. Longer runs are kept out of CI and recorded in `doc/`:

| Target | Run | Record |
|---|---|---|
| `make crossings` | each block's shortest bench once at the crossings of the supply, temperature and capacitance ranges | doc/crossings.rst |
| `make trim-mismatch` | the trim search at ff, 0.8 V, 0 C on 30 fixed-seed mismatch samples | doc/trim-mismatch.rst |
| `make trim-hold` | the trim search at 0.8 V, 27 C at each process corner, the kept code read at 0 C and 70 C, 0.8 V and 1.32 V | doc/trim-hold.rst |
| `make pin-timing` | setup and hold at the pins and the minimum cycle at each corner | doc/pin-timing.rst |
| `make solver-check` | the function bench at every corner under the trapezoidal and the Gear method, each at reltol 5e-4 and 1e-4 | doc/solver-check.rst |
| `make random-sequence` | a seeded random sequence of 48 cycles of the whole macro at the kept code at every corner | doc/random-sequence.rst |
| `make cap-corner` | the rows that drawn wire moves, at ss with every extracted capacitor of the leaves times 1.1 and at ff times 0.9 | doc/cap-corner.rst |
| `make plots` | the datasheet's plots and trim tables (installs matplotlib into `build/venv`) | doc/plots/ |
| `make plot-layout` | the drawings of the core and of the 2 x 2 tile alone, with no simulation | doc/plots/layout.png, doc/plots/tile.png |

## 5 Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| IHP SG13G2 kit under `PDK_ROOT` | devices, standard cells, models |
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list |
| KLayout 0.30 with the kit's PCells | the layout script |
| Magic, Netgen | extraction and LVS, run by `signoff` |
| Python 3 with venv, pytest, klayout (PyPI) | generators, the trim search, the own rule script, tests (`make` builds `build/venv`) |
| GNU make, patch, GNU time | build, planted faults, the CPU time of `make check` |
| Icarus Verilog 13 | the model's trim search, the self-test testbench |
| OpenROAD-flow-scripts under `FLOW_HOME`, Yosys with read_slang | the self-test logic's flow (`flow/run.sh`) |
| matplotlib (PyPI) | the datasheet's plots (`make plots`) |

## 6 Bench CPU time

The clean-clone `make check` of commit e1e8322 printed 9,987 s of user and 58 s of system CPU time (167 CPU-minutes)
and 1,495 s of wall time on this machine's 8 cores with nothing else running, which is about 84 minutes on 2 cores.
The runs of commits e9772b7 and 7ab6888, which shared the cores with the solver cross-check at a lower priority,
printed 190 and 181 CPU-minutes. The clean-clone run of the first core (commit ec39e66) printed
172 CPU-minutes; the redrawn core adds the coupling bench (seconds), a second column of cells and sense leaf in the
driver's bench, and a second layout fault, whose rerun of the rule script takes seconds. The rows below were timed on
the first core. The function, write and sedelay rows were read from that run's simulator processes, sampled every
15 s, so they are lower bounds. The other rows were timed earlier with `/usr/bin/time` on `signoff sim`, before the
macro decks moved to the KLU solver, and are given as user CPU time. The function benches now take the trapezoidal
method (doc/notes/latch-flips-under-trap.md) and were not timed on their own again.

| Bench | Circuit | Runs | CPU time |
|---|---|---|---|
| function | whole macro, 12 cycles and a 100 ns pause, 0.1 ns steps, KLU (Gear method when timed) | five corners | 58 min |
| trim | worst columns and accessed row, decoder, delay line, control | 11 points | about 4 min a point |
| column | one read column, trip by DC sweep, 9 transients | 30 samples at ff | 10.0 min |
| write | one row, one column, decoder, control; RBL tied to VDD | 60 samples | about 20 s a sample |
| sedelay | delay line, eight codes | 20 points (0.8 V and 1.32 V) | about 21 s a point |
| model | control, delay line, sense and column block runs, the model's trim in Icarus, the transistors' trim search | five corners | 17.1 min |
| bist_flow | self-test logic through the OpenROAD flow on 2 cores | one run | 1.4 min (85 s user, 10 s system) |
| slowdown | kit-cell path at two points | one run at ss | 23 s |
| bist | Icarus testbench, wrapper with the model and six faulty memories | one run | 0.4 s |
