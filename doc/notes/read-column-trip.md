# Trip voltage of the deciding latch

The trim search first took the sense trip from a separate deck holding one sense instance. Under mismatch that
instance is another draw, about 20 mV from the latch that decides the read. Both the trim search and the column
bench now sweep the deciding column's RBL in DC through a fixture switch, in the same ngspice run as the read, with
SAE low, and take the trip where the latch's own S and SB cross. The switch opens 0.1 ns into the transient at
1e15 ohm.

Two cheaper ways failed. The crossing of S and SB during the read itself lies 70 mV below the DC trip at tt, because
SB lags a falling S near the trip, and a slow forced ramp before the read still lay 20 mV low at 10 mV/ns. In the
trim circuit a DC sweep from 0 V did not converge at 0.7 V, and a second sweep around a coarse result lost its
operating point. The sweep now starts from the precharged side at 0.75 VDD and runs down in 10 mV steps to 0.3 VDD,
with a single operating point of about 75 s, so the held code and the pre-trim code are read in one run after one
sweep. In the sign-off run of the whole configuration that operating point was still lost at sf, 0 C, and the trim
bench ran out of its 30 minutes in retries. The trim search therefore sweeps in the same run only under mismatch,
where the draw matters, and at nominal takes the trip from a one-instance DC deck, whose latch is then the same device
as the deciding one. The column bench, a small circuit, always sweeps in the same run.

The drawn column decides later than the trip: the latch needs SAE 1.18 ns after the RBL trip at ss, 27 C, 0.44 ns at
tt and 0.12 ns at ff (column bench, extracted leaves), against +0.07 ns at tt on the schematic. S carries 3.2 fF of
drawn wire behind a 0.3 um pass gate that is barely on near mid-rail. The delay line's base was lengthened to put
code 000 past that decision point at every corner, so the kept code is 001 again.

Under mismatch the in-run sweep of the whole trim circuit still lost its operating point on 3 of 30 samples at ff,
0.8 V, 0 C, where gmin and source stepping both failed and ngspice fell back to a transient operating point that ran
for minutes. A forced ramp of 18 mV/ns before the first clock edge, tried in its place, put the crossing 25 mV low,
and ramps down and up averaged to within 1.3 mV. The search now sweeps in a run of its own, whose netlist is the
read circuit line for line and in the same order under the same seed, so its latch is the same draw: on sample 1
that run gave the in-run trip exactly (0.3940 V). That run uses rshunt at 1e9 ohm, which converged on the failing
samples and moved the trip of sample 1 by 0.06 mV, with 1e8 ohm as a retry. All 30 samples now finish.
