# Whole macro stopping at ss

The function bench at ss, 0.8 V, 0 C stopped with "timestep too small" in two places, and each had its own cause.
ngspice named a quiet input pin behind 2 kOhm (wen, clk) as the trouble node both times, which pointed away from
both causes.

## 1 Floating read stacks

The first stop came at 645 ns, in the read of row 10 at pre-trim code 011, while the third step stage of the delay
line tripped. A run that saved every node to the stop showed the read-stack nodes F and X of the unselected cells at
-0.16 V to -0.21 V. When RWL falls, the gates of RA and RF pull F and X below ground through their overlap
capacitance, and with RA and RF both off nothing but junction leakage, which is tiny at 0 C, gives them a DC path. The
same deck with `rshunt=1e12` (1 Tohm from every node to ground) ran through with all 128 bits right in 15.8 minutes,
and so did a run with the trapezoidal method (19.9 minutes). The nodes are harmless in the circuit, because they
never reach a gate, so the fix stays in the numerics: the function, read energy and write benches and the trim search
set `rshunt=1e12`. The standby bench does not, because 1 Tohm draws 0.8 pA at every node held at VDD.

## 2 Flops at mid-rail after the start from uic

With the delay line redrawn and `rshunt` set, the same bench stopped at 8.1 ns, before the first clock edge, as a
whole-macro deck at ss had done before. The saved nodes showed the slave latches of the 22 flops of the control at
0.41 V to 0.43 V. From `uic` every node starts at 0 V, the reset tie-off rises slowly, and the identical flops
balance near mid-rail together, which the solver could not follow. Every flop, the clock gate's latch and the 16
output latches of the sense columns now start from `.ic` in their cleared state (bench/stimulus.py,
`latch_states`), as the bitcells already did. The same deck then ran to 40 ns without a stop.

## 3 The tap-to-SAE edge at tt

With both fixes the bench ran through at ss, sf, fs and ff, but stopped at tt at 545 ns, and again at 346 ns once
the delay line's step nodes no longer rose above VDD, each time while tap T3 of code 011 rose and drove MSEL and the
next stage's long gate. The saved nodes showed nothing outside the rails there, and `gmin=1e-15` did not move the
stop. The trapezoidal method ran the same deck through with all 128 bits right at every corner (`signoff sim
signoff/dabram.toml function`, 38.5 CPU minutes for the five corners, against about 15 minutes for one corner under
gear). The function bench uses it, and the other macro benches keep gear, which completes them. The cause of the
gear stop is not found.

## 4 Back to the Gear method

At the kept code 001 the trapezoidal method flipped undriven cells at ff (doc/notes/latch-flips-under-trap.md). With
the delay line held within its rails, the function bench under the Gear method at reltol 5e-4 ran through at tt and
ss with every bit right and no cell flipped (`signoff sim records/solver_check.toml solver_gear_5e4 --corner tt,ss`),
so the function benches went back to it, and the solver cross-check records all four settings at every corner.
