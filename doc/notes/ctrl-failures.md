# dabram_ctrl design failures

With the write delay chain on the main supply, the block leaked 8.7 nA at tt 1.5 us into idle and was still settling towards about 8 nA. The thirteen delay cells account for about 2 nA of that and the 22 flops for about 5 nA. The delay cells now run from a rail switched by WF and held by T3 (an or2_2 output), which brought standby to 6.8 nA.

The first switched-rail version lost the FLOAT pulse at ff in the write that followed two reads. A delay cell powered up from rest pulses its output while its internal nodes charge, and that pulse ended the float window before it began. The T1 delay cell moved back to the main supply, and every chain tap is now an and2 on the main supply gated by T1, which rises only after the rail is up.

Gear integration stopped with "timestep too small" at ff on the input edges, and starting both one-shots set by `.ic` (reset asserted against the forced node) failed the transient operating point at ss. The testbench uses the trapezoidal method at reltol 1e-4, which matched gear within 0.3 % at tt, and starts both one-shots clear.

The edge counts in the testbench came out as 0.9999999 at some corners and failed an exact compare. They are rounded before the compare.
