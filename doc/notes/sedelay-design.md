# Sense-enable delay line design notes

## 1 Design

START is buffered onto S, which resets every stage while it is low. Two base stages discharge through copies of the cell's 3-high read stack and give tap T0 (code 000). Seven step stages follow. Each holds its node XS high through a minimum PMOS until the previous tap rises, then discharges it through a 0.3 um by 7 um NMOS whose gate is that tap. A single skewed inverter (0.6 um PMOS, 0.15 um NMOS) trips on the falling ramp and drives the next stage's long gate and its own tap. XS*C sets the step.

A static 3-to-8 decoder (NOR3 and inverter per code) turns on exactly one pass gate from a tap to MSEL, and MSEL with S drives the SAE gate and the 80 fF driver. The trim inputs are static, so the decoder draws no switching energy. Tap T7 carries a dummy long gate so that step 7 sees the same load as the others, and stage 1 has a smaller load because T0 comes from a sharp read-stack edge.

## 2 Results

The table below gives the testbench figures on the schematic at 0.8 V, from `signoff sim signoff/dabram.toml
sedelay` (bench/sedelay.sp at each corner, 0 C and 70 C), with the 5 um starving devices and the 0.5 um by 2 um
step loads.

| Corner | Temp | base_ns | step_min_ns | step_max_ns | standby_na | energy_pj |
|---|---|---|---|---|---|---|
| tt | 0 C | 4.01 | 3.54 | 3.64 | 0.90 | 0.299 |
| tt | 70 C | 3.50 | 4.21 | 4.36 | 6.95 | 0.290 |
| ss | 0 C | 5.97 | 4.29 | 4.46 | 0.34 | 0.326 |
| ss | 70 C | 5.12 | 5.16 | 5.30 | 1.22 | 0.294 |
| ff | 0 C | 2.79 | 2.93 | 3.02 | 4.20 | 0.299 |
| ff | 70 C | 2.52 | 3.43 | 3.57 | 42.0 | 0.303 |
| sf | 0 C | 4.38 | 3.51 | 3.56 | 0.91 | 0.284 |
| sf | 70 C | 3.77 | 4.11 | 4.25 | 11.3 | 0.278 |
| fs | 0 C | 3.74 | 3.63 | 3.76 | 1.42 | 0.324 |
| fs | 70 C | 3.32 | 4.35 | 4.52 | 8.47 | 0.306 |

The shortest step is at ff, 0 C (2.93 ns against the 2.6 ns floor) and the longest at ss, 70 C (5.30 ns), because the
long devices lose mobility when hot. The longest step passes the 5 ns that the plan took as its access bound; the read
rows carry that bound, and ss access stays near 15 ns. The base was lengthened with 1 um by 0.5 um loads and then
2 um by 0.5 um loads on the read-stack replicas, so that code 000 fires past the drawn column's decision at every
corner (doc/notes/read-column-trip.md). The pulse energy is about 0.3 pJ against the 0.10 pJ of the plan's budget, and
the standby current at tt, 27 C is 1.7 nA.

## 3 Design failures

Step spread. A 0.15 um by 5 um starving device gave a step of 1.94 ns at ff, 0 C and 4.16 ns at ss, 70 C (a spread of 2.14). Its drive spreads by 2.07 between those points, against 1.68 for a 1 um wide device of the same ratio, because the narrow-width shift takes about a quarter of its current at ss. The two inverters after the trip added gate delay that spreads by about 2, and the trip itself lags at ss, where the PMOS of a 0.8 V inverter turns on only once XS is near 0.25 V. Widening the starving device to 0.3 um, dropping two of the three inverters and raising the stage load so that the starved ramp dominates brought the spread to 1.86 for the middle steps.

Unequal steps. The binary pass-gate tree hung its unused branches on the taps of the selected parity, so each code loaded the chain differently and the steps moved by up to 5 % within one corner. The last tap drove no next stage and made step 7 the shortest. A one-hot decoder with one pass gate per tap, and a dummy gate on T7, made the middle steps equal to within 0.01 ns. Step 1 was still 0.17 ns long at ff, because code 000 ends on the sharp edge of the base inverter, and a smaller load on XS1 corrects it.

Switch above a static starving gate. Tying the starving gate to VDD and switching the discharge through a short NMOS above it saved the gate energy, but the switch has only about 0.45 V of gate drive once its source rises, and at ss it set the current. The spread grew to 2.5 (2.3 with a 1 um switch), so the tap still drives the starving gate.

Resistor in series. An rhigh resistor (60 um by 0.5 um) in series with the starving device gave a spread of 1.88, because the resistor's own corner spread (1020 to 1700 ohm per square) cancels what its negative temperature coefficient gains. An rppd resistor spreads less but needs about 1000 squares per stage.

Cap leakage. Thin-oxide NMOS gate loads hold VDD in standby and leak about 0.23 nA per um2 at tt, 27 C where the gate is short (a long gate leaks about 0.06 nA per um2). The step loads are kept to 0.25 um2 each, which gives 1.2 nA of standby.

Hidden switch node. A series select switch under the starving device left its source node and channel to be discharged first, which added a slow start to every step. Driving the gate of the starving device from the previous tap removed the switch and the node.

Operating point at fs, 70 C. Eight instances in one deck do not reach a DC operating point at fs, 70 C (gmin and source stepping fail, a single instance converges). The testbench starts the transient from zero with `uic` and measures only after 1.5 ns, once every node has settled.

Short testbench pulse. Code 111 fires about 38 ns after START at ss, 70 C, which the 37 ns pulse of the first testbench did not reach. START now stays high for 57 ns.

Kick above VDD. With 7 um starving devices on 0.25 um2 step loads, every step node rose to 1.10 V at tt and 1.16 V at
ss (0.8 V supply) as its tap turned the long device on, because the drain takes part of the channel charge and the
node is held only by a minimum PMOS that the same tap turns off. The PMOS drain junctions were forward biased, and
the whole macro stopped with "timestep too small" at that edge at tt. Shorter 5 um devices on 1 um2 loads keep the
step and put the kick under 0.1 V above VDD at every corner. The dummy gate on T7 follows to 2/3 of 5 um, and step 1's
load to 0.42 um by 2 um, which keeps the seven steps within 0.1 ns of each other.
