# Sense-enable delay line design notes

## 1 Design

START is buffered onto S, which resets every stage while it is low. Two base stages discharge through copies of the cell's 3-high read stack and give tap T0 (code 000). Seven step stages follow. Each holds its node XS high through a minimum PMOS until the previous tap rises, then discharges it through a 0.2 um by 2.5 um NMOS whose gate is that tap. A single skewed inverter (0.6 um PMOS, 0.15 um NMOS) trips on the falling ramp and drives the next stage's long gate and its own tap. XS*C (1 um by 2 um) sets the step.

A static 3-to-8 decoder (NOR3 and inverter per code) turns on exactly one pass gate from a tap to MSEL, and MSEL with S drives the SAE gate and the 80 fF driver. In the SAE gate S sits above MSEL in the NMOS stack, and a PMOS gate capacitor on the stack node SAEM takes the charge that the MSEL device leaves there when it turns off. The trim inputs are static, so the decoder draws no switching energy. Tap T7 carries a dummy long gate so that step 7 sees the same load as the others, and stage 1 has a smaller load because T0 comes from a sharp read-stack edge.

Every device carries its junction areas for a compact layout (a contacted end 0.34 um long, a contact shared by two gates 0.38 um and split between them, an uncontacted series node 0.18 um and split). The wires carry estimated loads for the stages in one row at a 5 um pitch with the decoder beside them: S 8 fF, each tap 1.7 fF, MSEL 7 fF, each trim line 6 fF, and 0.3 fF to 0.8 fF on the nodes inside a stage.

No node of the block may pass a rail by more than 0.1 V at any corner, at 0.8 V and 1.32 V and at 0 C and 70 C. The steps ramp between the rails by design, so the rule applies to the excursion past them only. The testbench prints it as over_vdd_v (highest level above VDD) and under_vss_v (lowest level below VSS) over the step nodes, taps, MSEL, SAEB, SAEM, S, SB and the base nodes of all eight instances, from 1.5 ns to the end of the run.

## 2 Results

The table below gives the testbench figures on the schematic, with junction areas and estimated wire loads, from
`signoff sim signoff/dabram.toml sedelay --corner tt,ss,ff,sf,fs --at vdd=0.8,1.32 --at temp=0,70 -j 2`
(bench/sedelay.sp). The step floor and the step bound apply at 0.8 V only. The shared contacts were then taken from
0.34 um to 0.38 um, as in the bitcell, and the same bench rerun at tt and ff at both supplies and temperatures moved
no delay by more than 0.01 ns and no excursion by more than 0.003 V.

| Corner | Supply | Temp | base_ns | step_min_ns | step_max_ns | over_vdd_v | under_vss_v | standby_na | energy_pj |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.8 V | 0 C | 4.15 | 3.60 | 3.64 | 0.049 | 0.036 | 1.16 | 0.312 |
| tt | 0.8 V | 70 C | 3.61 | 4.16 | 4.32 | 0.029 | 0.032 | 7.50 | 0.304 |
| tt | 1.32 V | 0 C | 1.09 | 1.66 | 1.70 | 0.042 | 0.059 | 12.13 | 0.876 |
| tt | 1.32 V | 70 C | 1.11 | 2.02 | 2.05 | 0.039 | 0.071 | 27.66 | 0.919 |
| ss | 0.8 V | 0 C | 6.26 | 4.59 | 4.64 | 0.074 | 0.039 | 0.41 | 0.377 |
| ss | 0.8 V | 70 C | 5.34 | 5.41 | 5.46 | 0.042 | 0.036 | 1.21 | 0.343 |
| ss | 1.32 V | 0 C | 1.28 | 1.94 | 2.00 | 0.042 | 0.047 | 3.39 | 0.822 |
| ss | 1.32 V | 70 C | 1.31 | 2.32 | 2.39 | 0.040 | 0.043 | 6.32 | 0.844 |
| ff | 0.8 V | 0 C | 2.85 | 2.84 | 2.92 | 0.033 | 0.033 | 5.49 | 0.303 |
| ff | 0.8 V | 70 C | 2.54 | 3.23 | 3.44 | 0.028 | 0.029 | 49.06 | 0.305 |
| ff | 1.32 V | 0 C | 0.92 | 1.46 | 1.48 | 0.039 | 0.062 | 45.12 | 0.965 |
| ff | 1.32 V | 70 C | 0.93 | 1.79 | 1.83 | 0.043 | 0.050 | 128.89 | 1.045 |
| sf | 0.8 V | 0 C | 4.51 | 3.71 | 3.79 | 0.054 | 0.035 | 1.06 | 0.290 |
| sf | 0.8 V | 70 C | 3.89 | 4.22 | 4.38 | 0.035 | 0.032 | 11.32 | 0.288 |
| sf | 1.32 V | 0 C | 1.12 | 1.66 | 1.70 | 0.042 | 0.043 | 7.20 | 0.855 |
| sf | 1.32 V | 70 C | 1.13 | 2.01 | 2.03 | 0.040 | 0.080 | 26.06 | 0.899 |
| fs | 0.8 V | 0 C | 3.88 | 3.52 | 3.57 | 0.039 | 0.035 | 1.97 | 0.359 |
| fs | 0.8 V | 70 C | 3.40 | 4.15 | 4.31 | 0.026 | 0.032 | 10.65 | 0.337 |
| fs | 1.32 V | 0 C | 1.06 | 1.67 | 1.70 | 0.040 | 0.071 | 22.46 | 0.900 |
| fs | 1.32 V | 70 C | 1.09 | 2.05 | 2.07 | 0.039 | 0.057 | 46.03 | 0.944 |

The shortest step is at ff, 0.8 V, 0 C (2.84 ns against the 2.6 ns floor) and the longest at ss, 0.8 V, 70 C
(5.46 ns), because the long devices lose mobility when hot. The step spread over corners is 1.92, against 1.81 with
the 0.3 um by 5 um devices, because the narrower device loses more current to the narrow-width shift at ss. The steps
of one corner lie within 0.08 ns of each other at ff, 0 C and within 0.21 ns at ff, 70 C, where step 1 is the long
one. The largest excursions are 0.074 V above VDD (YB1 at ss, 0.8 V, 0 C, as the base stage resets) and 0.080 V below
VSS (SAEM at sf, 1.32 V, 70 C, at the first START edge after the run starts from zero). The base was lengthened with 2 um by 0.5 um loads on the read-stack replicas, so that
code 000 fires past the drawn column's decision at every corner (Trip voltage of the deciding latch), and set back to
1.8 um by 0.5 um with the wire loads; it is 1 % to 5 % longer than before the change at 0.8 V and never shorter. The
pulse energy is 0.31 pJ at tt, 0.8 V, about 0.014 pJ above the 5 um design, and the standby current of code 000 is
1.16 nA at tt, 0 C and 7.50 nA at tt, 70 C, against 0.90 nA and 6.95 nA before.

The trim search was run on the macro with this delay line, from `signoff sim signoff/dabram.toml trim --corner C`
at tt, ss and ff, with the decoder, the delay line and the control as schematics. It keeps code 001 at every point,
so code 000 still fires past the latch decision. The table below gives its figures at 0.8 V.

| Corner | Temp | kept_code | read_access_ns | sense_margin_ns |
|---|---|---|---|---|
| tt | 0 C | 001 | 10.58 | 5.21 |
| tt | 70 C | 001 | 10.38 | 5.66 |
| ss | 0 C | 001 | 15.32 | 7.15 |
| ss | 70 C | 001 | 14.55 | 7.53 |
| ff | 0 C | 001 | 7.63 | 3.98 |
| ff | 70 C | 001 | 7.65 | 4.33 |

At 0.7 V the search also keeps code 001, with 16.41 ns of access at tt and 10.45 ns at ff.

## 3 Design failures


Step spread. A 0.15 um by 5 um starving device gave a step of 1.94 ns at ff, 0 C and 4.16 ns at ss, 70 C (a spread of 2.14). Its drive spreads by 2.07 between those points, against 1.68 for a 1 um wide device of the same ratio, because the narrow-width shift takes about a quarter of its current at ss. The two inverters after the trip added gate delay that spreads by about 2, and the trip itself lags at ss, where the PMOS of a 0.8 V inverter turns on only once XS is near 0.25 V. Widening the starving device to 0.3 um, dropping two of the three inverters and raising the stage load so that the starved ramp dominates brought the spread to 1.86 for the middle steps.

Unequal steps. The binary pass-gate tree hung its unused branches on the taps of the selected parity, so each code loaded the chain differently and the steps moved by up to 5 % within one corner. The last tap drove no next stage and made step 7 the shortest. A one-hot decoder with one pass gate per tap, and a dummy gate on T7, made the middle steps equal to within 0.01 ns. Step 1 was still 0.17 ns long at ff, because code 000 ends on the sharp edge of the base inverter, and a smaller load on XS1 corrects it.

Switch above a static starving gate. Tying the starving gate to VDD and switching the discharge through a short NMOS above it saved the gate energy, but the switch has only about 0.45 V of gate drive once its source rises, and at ss it set the current. The spread grew to 2.5 (2.3 with a 1 um switch), so the tap still drives the starving gate.

Resistor in series. An rhigh resistor (60 um by 0.5 um) in series with the starving device gave a spread of 1.88, because the resistor's own corner spread (1020 to 1700 ohm per square) cancels what its negative temperature coefficient gains. An rppd resistor spreads less but needs about 1000 squares per stage.

Cap leakage. Thin-oxide NMOS gate loads hold VDD in standby and leak about 0.23 nA per um2 at tt, 27 C where the gate is short (a long gate leaks about 0.06 nA per um2). The step loads therefore have 2 um gates. The seven hold 13.9 um2, which by that figure leaks about 0.8 nA.

Hidden switch node. A series select switch under the starving device left its source node and channel to be discharged first, which added a slow start to every step. Driving the gate of the starving device from the previous tap removed the switch and the node.

Operating point at fs, 70 C. Eight instances in one deck do not reach a DC operating point at fs, 70 C (gmin and source stepping fail, a single instance converges). The testbench starts the transient from zero with `uic` and measures only after 1.5 ns, once every node has settled.

Short testbench pulse. Code 111 fires about 38 ns after START at ss, 70 C, which the 37 ns pulse of the first testbench did not reach. START now stays high for 57 ns.

Kick above VDD. With 7 um starving devices on 0.25 um2 step loads, every step node rose to 1.10 V at tt and 1.16 V at
ss (0.8 V supply) as its tap turned the long device on, because the drain takes part of the channel charge and the
node is held only by a minimum PMOS that the same tap turns off. The PMOS drain junctions were forward biased, and
the whole macro stopped with "timestep too small" at that edge at tt. Shorter 5 um devices on 1 um2 loads kept the
step and lowered the kick, but only at 0.8 V and not on XS1 (next paragraph). The dummy gate on T7 followed to 2/3 of
5 um, and step 1's load to 0.42 um by 2 um, which kept the seven steps within 0.1 ns of each other.

Kick above VDD at 1.32 V. The testbench ran at 0.8 V only and saved no inner node. A copy of it that measured every
inner node of the eight instances, run with scripts/spicerun at the five corners, 0.8 V and 1.32 V, 0 C and 70 C on
the 0.3 um by 5 um netlist (schematic), showed XS1 up to 0.29 V above a 1.32 V supply and 0.13 V to 0.17 V above
0.8 V at every corner, the other step nodes 0.12 V above 1.32 V, MSEL and the selected tap 0.16 V above 1.32 V, and
SAEM 0.16 V to 0.29 V below VSS. The step kick is the channel charge of the starving device. Doubling XS*C on steps 2
to 7 halved their kick (0.125 V to 0.065 V at ff, 1.32 V, 70 C), and halving L with twice the load took XS1 from
0.28 V to 0.06 V, as W*L over the node capacitance predicts. XS1 sees the most because T0 has the sharpest edge and
XS1C is the smallest load. MSEL was lifted at reset: S turned the lower SAE device off, SAEB rose, and SAEM followed
it through the MSEL device, whose channel carried MSEL and the selected tap up with it. SAEM fell below VSS when S
turned off with MSEL still low (the short testbench pulse at the longer codes), by the charge of the turning-off channel on a
floating node. The starving device is now 0.2 um by 2.5 um, a third of the gate area, with XS*C doubled to 1 um by
2 um. The gate energy saved on the taps pays for the larger loads. A 0.3 um by 2.5 um device needed 3 um2 loads for
the same step and drew 0.39 pJ a pulse against 0.30 pJ at ff, 0.8 V, 0 C. The price is a step spread over corners of 1.92 in
place of 1.81. In the SAE gate S now sits above MSEL, so SAEM stays at VSS under the MSEL device when SAEB rises at
reset. SAEM then floats while the taps reset, and the charge the MSEL device leaves on it as it turns off took it
0.1 V below VSS, so a 2 um by 0.5 um PMOS gate capacitor to VDD holds it. XB1PS is a minimum device because START is
low in reset and there is no stack to beat, which slows the rise of XB1 and the Miller kick it gives YB1. The
largest excursions in section 2 are 0.074 V and 0.080 V.
