# Sense-enable delay line design notes

Step spread. A narrow 5 um starving device gives a step of 1.94 ns at ff, 0.8 V, 0 C and 3.82 ns at ss,
0.8 V, 0 C, a spread of about 1.97 against the 1.35 allowed. Its drive alone differs by 1.41 between ff at
0 C and ss at 0 C even for wide long devices. The fs corner at 70 C is as slow as ss at 0 C because mobility
falls with temperature at 0.6 V of overdrive, so neither a threshold-tracking trip point nor a lower gate drive
can pull ff at 0 C in without pushing a hot corner out. The narrow-width corner shift of a 0.15 um device and
the gate delays inside each stage add the rest. Wide devices were rejected, because the step charge
(current times step) sets the energy, and 7 steps at 11 uA would cost about 0.5 pJ per pulse.

Cap leakage. Thin-oxide NMOS gate loads hold VDD in standby and leak about 0.23 nA per um2 at tt, 27 C. The
step loads were kept to 0.23 um2 each and the base loads to minimum size, which gives 1.1 nA of standby.

Hidden switch node. A series select switch under the starving device left its source node and channel to be
discharged first, which added a slow start to every step. Driving the gate of the starving device from the
previous tap removed the switch and the node.

Operating point at fs, 70 C. Eight instances in one deck do not reach a DC operating point at fs, 70 C
(gmin and source stepping fail, a single instance converges). The testbench starts the transient from zero
with `uic` and measures only after 1.5 ns, once every node has settled.
