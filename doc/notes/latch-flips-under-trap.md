# Undriven cells flipped and whole-macro runs stopped

## 1 What was seen

The function bench at the kept code 001, run at ff (1.32 V, 70 C) on the schematic leaves under the trapezoidal
method at reltol 5e-4 (`signoff sim signoff/dabram.toml function --corner ff --schematic`), read 120 of 128 bits.
The cell count over the whole array, added to the bench for this, showed far more than the eight wrong bits: 52 of the
256 cells held the wrong value at the end, in twelve rows that were never written or read. Each flipped cell had
moved towards the data then on the write bitlines, and identical cells of one row flipped together (columns 1, 5, 9
and 13 of row 5, for example), which no circuit effect explains, because those cells see exactly the same nets as the
cells beside them that held.

The first runs of the solver cross-check, with the delay line already held within its rails, then stopped with
"timestep too small" in two places: under the trapezoidal method at tt at 238.9 ns, 8.9 ns after the clock edge of
the first read, and under the Gear method at ss at 13.9 ns, before the first clock edge. The seeded random sequence
stopped the same way at fs (1138 ns, Gear).

## 2 Causes

A 200 ns cut of the function deck (`scripts/spicerun`, ff, schematic) saved the nodes of cell R5C1 and its lines. The
cell fell from 1.320 V to 0.149 V in one time step, 180.15 ns to 180.31 ns, at the clock edge that starts the write of
row 15, while WWL5 stayed at 0 V and VVDD5 dipped to 1.22 V in the same step. Before that step many nodes, the Q
outputs and VVDD5 among them, alternated by a few mV from one time point to the next. That alternation is the
trapezoidal rule ringing on fast nodes once the step grows past their time constant, and the capacitor currents it
carries into the next step moved a latch node far enough in one step for the latch to regenerate the other way.
Nothing in the circuit drives the cell.

The decks allowed steps of 1 ns, ten times their 0.1 ns print step and ten times the limit that ngspice would set by
itself. Every node saved in the 2.5 ns before the stop at tt shows the solver taking 0.7 ns to 1 ns steps across the
delay line's first step stage, so that XS1 fell from 0.49 V to 0.03 V and tap T1 rose from 0 V to 0.68 V within a
single step, after which no shorter step converged. Before the stop at ss the kit's tie-high cell, started from 0 V by
`uic`, was still rising (0.41 V at 11.9 ns, 0.62 V at 13.9 ns, settled only at 16 ns), because its diode-connected
reference sits near threshold at ss and 0 C. Every flop's reset input crossed its threshold on the way, and the
eight identical data flops moved together across 1 ns steps until the solver stopped. The bench's flops already start
from `.ic` in their cleared state, but the tie cell that holds their reset off did not.

## 3 Fixes

The faults lie in the decks, not in the circuit, so they are mended there. The whole-macro transients (function,
read energy, the random sequence) hold the step to 0.1 ns, and every bench that starts the control from `uic` starts
the tie cell's output high with the flops (bench/stimulus.py). The same cuts run again with these settings held every
cell, and ran through the stop points at tt (trapezoidal) and at ss (Gear). The function benches use the Gear method,
which damps the fast modes that the trapezoidal rule leaves ringing. The solver cross-check (`make solver-check`,
doc/solver-check.rst, commit 16eb0fc) ran the function bench under both methods at reltol 5e-4 and 1e-4 at every
corner, and all 20 runs read the same 128 bits with no cell flipped, so the CI benches keep the Gear method at
reltol 5e-4.

The 1 ns step had been chosen to save CPU time. The smaller step costs about a fifth more on the function bench (the
200 ns cut at ff took 262 s of CPU time at 1 ns and 318 s at 0.1 ns under the trapezoidal method, 367 s under Gear
at 1 ns).

## 4 Gear stops on the redrawn core

On the redrawn core, with the output latch in one slice, the function bench under Gear at reltol 5e-4 and 0.1 ns
steps stopped at ff, 1.32 V, 70 C with "timestep too small" at 331.02 ns, at the rising clock edge of the third read
(commit d6aaf89, in the clean-clone sign-off run and again in `signoff sim` by hand, at the same time point both
times). The same deck at that corner ran to the end and read all 128 bits with no cell flipped under Gear at reltol
1e-4, under Gear at reltol 5e-4 with 0.05 ns steps, and under the trapezoidal method at reltol 5e-4 with 0.1 ns
steps. The stop is the solver's and not the circuit's, so the function benches and the random sequence now take the
trapezoidal method at reltol 5e-4 and 0.1 ns, which costs the least of the three. The read energy and write benches
keep Gear. The solver cross-check was run again on the redrawn core (`make solver-check` on commit 02337a1,
doc/solver-check.rst): 19 of the 20 runs read all 128 bits with no cell flipped, and Gear at reltol 5e-4 stopped at ff
at the same 331.02 ns. Before this record the script took the figures that ngspice's control block still prints
after an aborted transient (32 bits, 256 cells, measured on the vectors up to the stop); it now writes such a run
down as stopped.
