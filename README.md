# dabram

dabram is a 256-bit (16 words by 16 bits) low-voltage SRAM hard macro on IHP SG13G2 for the always-on sample
buffer of a wearable biosignal chip. It runs from 0.8 V to 1.32 V at 0 C to 70 C on one supply. The cell is a 10T
bitcell: a 6T latch of sg13_lv devices with a 4T read buffer, so a read never disturbs the stored nodes. Every write
is a full 16-bit row, and the written row's virtual VDD floats during the write so that the write succeeds at 0.8 V.
Reads are single-ended and timed by a current-starved delay line whose 3-bit trim code is set once in production.

This is the first transistor-level cut. Every block is built from the kit's devices and simulated as a schematic
with junction areas and estimated wire loads. Layout, the timed model, the self-test logic and the datasheet are
not built yet (see `signoff/pending`).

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
| dabram | spice/dabram.spice | top level, typed out by spice/gen_top.py |

## 2 Results

Every figure below comes from the schematic netlists (no layout exists yet), from the sign-off run that
`make check` makes (`signoff run signoff/dabram.toml`, run on a clean clone). That run ends SIGNOFF OPEN:
nothing failed that is not on `signoff/pending`.

| Row | Figure | Limit | Result | Where |
|---|---|---|---|---|
| function_tt | whole macro, bits read back right | 128 | 128 | tt |
| function | the same at every corner | 128 | 128 at tt, ff, sf, fs; ss stopped by ngspice (pending) | all |
| read_access | read access at 0.8 V after trim, code held from 27 C | 20 ns max | 11.67 ns | ss, 0 C |
| sense_margin | SAE past the RBL trip after trim | 2 ns min | 2.85 ns | ff at 0.8 V, 0 C |
| sense_margin_pretrim | the same at code 011 (printed) | none | 6.87 ns | ff at 0.8 V, 0 C |
| read_access_0v7 | read access at 0.7 V (stretch) | 40 ns max | 11.94 ns | tt |
| hold_snm | hold SNM at 0.8 V, mean - 3 sigma of 30 | 80 mV min | 284.1 mV | fs |
| hold_snm_0v6 | hold SNM at 0.6 V, 70 C (stretch) | 40 mV min | 222.4 mV | ff |
| write_time | row write with VVDD floating, mean + 3 sigma of 30 | 10 ns max | 0.42 ns | sf, 0 C |
| write_margin | WBL level that flips a stored 1 (rating) | none | 128.6 mV | sf |
| standby_current | clock stopped, worse data polarity | 40 nA max | 19.26 nA | tt |
| read_energy | 16 bitlines discharge, 16 outputs toggle | 1 pJ max | 0.631 pJ | tt |
| rowdec_decode | only the addressed RWL, WWL and header respond | 768 | 768 | every corner |

The trim search keeps code 001 at every corner: code 000 already fires after the bitline trip, so the base
delay is longer than the plan's. Standby splits as follows at tt (all ones written last): control 7.69 nA,
decoder 3.42 nA, array 3.38 nA, delay line 1.12 nA, sense and write columns 3.65 nA. The standby bench takes
the worse of two states, 15 rows holding the complement of the last written word of ones (19.26 nA) or of
zeros (18.60 nA).

The model, the self-test logic and its flow, the layout and the datasheet are not built, so their rows are on
the pending list, as is the function row for its stop at ss. Hold SNM and read access are specified on the
extracted cell and array, and are judged on the schematic until the layout exists.

## 3 Use

Build the generated netlists and decks, then run the whole macro at the typical corner. `make run` prints the
address, the word written and the word read of every cycle of the function bench.

```
make
make run
```

`make check` runs the project's own tests and `signoff run` on every configuration in `signoff/`. It is what CI
runs (`.ci/run`). One bench at one corner is run with `make sim BENCH=trim CORNER=tt`.

## 4 Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| IHP SG13G2 kit under `PDK_ROOT` | devices, standard cells, models |
| `signoff` | the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list |
| Python 3 with venv, pytest | generators, the trim search, tests (`make` builds `build/venv`) |
| GNU make, patch | build, planted faults |

## 5 Bench CPU time

The user CPU time of one run of each bench at tt is listed below. Each was measured with `/usr/bin/time` on
`scripts/spicerun` (the trim search on `bench/trim.py`, one point at 0 C) on this machine, with other
simulations sharing it. The function, read_energy, write and trim times come from runs at abstol = 1e-10, the
setting tried just before the present one, and that function run stopped at 645 of 730 ns, so a whole run is
somewhat longer.

| Bench | Circuit | CPU time at tt |
|---|---|---|
| function | whole macro, 12 cycles and a 100 ns pause | 700 s to 645 ns |
| trim | worst columns and accessed row, decoder, delay line, control; 4 reads | 201 s |
| standby | two whole macros, 5 us | 289 s |
| read_energy | whole macro, two reads | 144 s |
| write | one row, one column, decoder, control (one sample) | 52 s |
| rowdec | decoder alone, 16 addresses | 49 s |
| hold_snm | two cells, DC sweep (one sample) | 0.7 s |
| write_margin | one cell, DC sweep | 0.5 s |
| sense, sedelay, ctrl | block benches, `make blocks` | 27 s, 25 s, 84 s |

A whole `make check` took 25 minutes on 8 cores (clean clone, this machine).
