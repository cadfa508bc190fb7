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

RESULTS_TABLE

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

CPU_TABLE
