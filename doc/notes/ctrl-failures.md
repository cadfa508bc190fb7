# dabram_ctrl design failures

With the write delay chain on the main supply, the block leaked 8.7 nA at tt 1.5 us into idle and was still settling towards about 8 nA. The thirteen delay cells account for about 2 nA of that and the 22 flops for about 5 nA. The delay cells were first moved to a rail switched by WF and held by T3 (an or2_2 output), which brought standby to 6.8 nA.

That switched rail lost the FLOAT pulse at ff in the write that followed two reads. A delay cell powered up from rest pulses its output while its internal nodes charge, and that pulse ended the float window before it began. Every chain tap was then gated by T1 on the main supply.

In the whole macro the switched rail failed outright. With the rail off, the delay cells' internal nodes float (one sat at -0.18 V in the read energy run), and ngspice stopped with "timestep too small" during reads at tt and at power-up at ss. A kit cell's output is also no supply rail, since the cells on it would need their own n-well row. The chain went back to the main supply as plain delay cells, eleven in the float window and four in the restore, and the block's standby is 8.2 nA at tt, inside the 40 nA of the macro.

Gear integration stopped with "timestep too small" at ff on the input edges of the control bench, and starting both one-shots set by `.ic` (reset asserted against the forced node) failed the transient operating point at ss. The control testbench uses the trapezoidal method at reltol 1e-4, which matched gear within 0.3 % at tt, and starts both one-shots clear.

The edge counts in the testbench came out as 0.9999999 at some corners and failed an exact compare. They are rounded before the compare.
