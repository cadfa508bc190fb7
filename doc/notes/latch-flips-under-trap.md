# Undriven latches flipped by the trapezoidal method

## 1 What was seen

The function bench at the kept code 001, run at ff (1.32 V, 70 C) on the schematic leaves under the trapezoidal
method at reltol 5e-4 (`signoff sim signoff/dabram.toml function --corner ff --schematic`), read 120 of 128 bits.
The cell count over the whole array, added to the bench for this, showed far more than the eight wrong bits: 52 of the
256 cells held the wrong value at the end, in twelve rows that were never written or read. Each flipped cell had
moved towards the data then on the write bitlines, and identical cells of one row flipped together (columns 1, 5, 9
and 13 of row 5, for example), which no circuit effect explains, because those cells see exactly the same nets as the
cells beside them that held.

## 2 Cause

A 200 ns cut of the same deck (`scripts/spicerun`, ff, schematic) saved the nodes of cell R5C1 and its lines. The cell
fell from 1.320 V to 0.149 V in one time step, 180.15 ns to 180.31 ns, at the clock edge that starts the write of row
15, while WWL5 stayed at 0 V and VVDD5 dipped to 1.22 V in the same step. Before that step many nodes, the Q outputs
and VVDD5 among them, alternated by a few mV from one time point to the next. That alternation is the trapezoidal
rule ringing on fast nodes once the step grows past their time constant (the deck lets it reach 1 ns), and the
capacitor currents it carries into the next step move a latch node far enough in one step for the latch to
regenerate the other way. Nothing in the circuit drives the cell.

The same 200 ns cut held every cell under the Gear method at reltol 5e-4 (367 s of CPU) and under the trapezoidal
method with the step held to 0.1 ns (318 s), against 262 s for the run that flipped.

## 3 Fix

The fault lies in the deck's integration, not in the circuit, so it is mended there. The Gear method damps the fast
modes that the trapezoidal rule leaves ringing. It had been set aside for the function bench because it stopped with
"timestep too small" at tt on the delay line's tap-to-SAE edge, where the step nodes then rose above VDD. With the
delay line held within its rails, the solver cross-check (`make solver-check`, doc/solver-check.rst) runs the function
bench under both methods at reltol 5e-4 and 1e-4 at every corner, and the CI benches use the setting that it shows
to be safe.
