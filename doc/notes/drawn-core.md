# Drawn core: failures met while drawing

## 1 Bitlines of mirrored columns joined by Magic

The first core failed LVS with seven layout nets each holding two columns' write bitlines, while DRC, the tile and
the column stack were clean. The WBL via of the bitcell and of the write driver sat 0.205 um from the cell edge, so
the vias of two mirrored columns were 0.22 um apart, which is the Via1 space rule. Magic's GDS reader grows Via1 by
0.11 um and shrinks it back, so vias 0.22 um apart become one contact and join both bitlines. The WBL via now stands
0.30 um from the edge on a Metal2 tab, and no two vias of different nets in the core are closer than 0.23 um.

## 2 Gate end cap beside a wider shared diffusion

In the sense column the precharge device (0.6 um) first shared its RBL contact with the pass device TP (0.3 um). The
end cap of TP's gate then ran 0.04 um from the wider diffusion of PC, against 0.07 um (Gat.d). PC has its own
diffusion and its RBL contact is joined on Metal1. Devices of different widths share a contact only where the
narrower one's gate clears the wider diffusion.

## 3 Implant gap between the write driver and the sense column

The pSD of the write driver's bitline PMOS and the pSD of the Q driver PMOS in the bottom sense slice ended 0.16 um
apart across the abutment, against 0.31 um (pSD.b). Each leaf now carries its pSD to its own edge over the shared
width, so the two merge.

## 4 Sense column slower than its budget at ss

The row sae_to_q (SAE to Q at 50 % into 10 fF, 16-cell column) is held to the 2 ns of the architecture, section 5,
at ss, 0.8 V, 0 C. The schematic gave 1.40 ns. Three drawings of the sense column are recorded.

### 4.1 Nine slices

The first column was nine slices of one gate each, 28.6 um tall. SAEB, SAED, SB, QL and QLB ran on Metal2 tracks up
to 25 um long and carried 2.5 fF to 5.2 fF of wire each, ten times the schematic's estimate, and SAE to Q was
2.69 ns at ss.

### 4.2 Nine slices reordered

Reordering the nine slices does not mend it. SAED must reach from the pass slice at the top to the lowest slice that
uses it, and every order that shortens SAED or SAEB lengthens QL or QLB. With the keep slice moved above the store
slice, SAEB fell from 4.28 fF to 3.63 fF while QL rose from 2.95 fF to 3.21 fF and QLB from 2.49 fF to 2.69 fF, and
SAE to Q at ss rose to 2.76 ns. That order was not kept.

### 4.3 Three slices

The column now in layout/draw.py is three slices, 12.05 um tall in all, with every device size of the schematic
unchanged. Each slice is an NMOS row under a PMOS row, with gate contacts in the gap between the rows or outside
them.

| Slice | Devices | Height |
|---|---|---|
| latch (top, at the array) | PC, TN, TP, SN, SP, FN1, FN2, FP1, FP2 | 3.87 um |
| enable | EN1 to EN3, EP1 to EP3, IN1, IN2, IP1, IP2 (section 4.4 moves IN and IP to the output slice) | 3.59 um |
| output (bottom, at the driver) | HN1, HN2, HP1, HP2, LN, LP, QN, QP | 4.59 um |

Three points made the floorplan routable:

- The pass and feedback devices are paired by enable rather than by stack. TN and FP2 share one SAEDB gate line,
  and FN2 and TP one SAED gate line, so no enable contacts cross.
- SB from the latch to FN1, RBL from TN to the precharge device, and SAED and SAEB to IN2 and IP2 cross the other
  nets on short Metal3 jumpers. The WBL and WBLB lines stay on Metal2 over the column, and no Metal2 of the
  column crosses them.
- A gate that follows an inverter output takes its contact in the gap over its own supply contact, reached by a
  short poly jog, because the supply straps leave the gap free there.

The rails are joined by Metal4 straps (VDD at 4.55 um, VSS at 2.45 um from the column edge) clear of every Metal2
track. The column passes DRC and LVS alone, in the stack and in the core, and the core's LU.b distance is 4.56 um
with no wide-line space violation. The core shrank from 6278 um2 to 4950 um2.

The sense bench gave the following figures on the three-slice column, against those of the nine-slice column.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Nine slices, ns | 1.61 | 2.69 | 0.36 | 1.78 | 1.47 |
| Three slices, ns | 1.35 | 2.10 | 0.29 | 1.47 | 1.23 |

SAE to Q at ss is 2.10 ns for a read 0 and 1.77 ns for a read 1, so the row is still not met by 0.10 ns. On the
extracted netlist at ss, halving the wire of SAED saves 0.22 ns, halving that of SAEB 0.11 ns and halving that of
SB 0.01 ns. SAED (3.79 fF, 0.55 fF of it to SAEB) is the net to shorten next, because its track runs the full
height of the column and its jumper to IN2 crosses the enable slice. A variant that moved the HP2 contact into the
gap of the output slice and the SAEDB track off the last enable gate cut SAED to 3.63 fF but raised SB to 2.95 fF
and SAEDB to 1.61 fF, and gave 2.11 ns, so it was not kept.

### 4.4 Output latch in one slice

On the redrawn core the slices stand 0.28 um further right (doc/notes/redrawn-core.md) and SAE to Q at ss was
2.13 ns. Read 0 is the slow read, and QL was its slowest stage (0.52 ns after SAED), because QL ran between two
slices: the input stack sat in the enable slice and the hold stack and storage inverter in the output slice, which
gave QL 2.13 fF of wire. The whole output latch now stands in the output slice beside the Q driver, where QL
carries 1.16 fF and QLB 1.28 fF, and the enable slice holds only the enable chain and the ties. The wider column
left room to widen IN1 and IN2 to 0.6 um, IP1 and IP2 to 0.4 um and LP to 0.6 um with no gain in height, because
the Q driver sets the row. SAED enters at HP2 and reaches IN2 over a 1 um Metal3 jumper, SAEB lands on HN2 and
IP2 directly, and SB reaches the input stack on Metal4, because RBL and SAEB hold the Metal2 under it.

Three drawings were run at ss. The first gave 1.89 ns, because SAED and SAEB ran 0.265 um apart through two slices,
switch in opposite directions and coupled 1.34 fF, and the SB line on Metal4 stood 0.21 um from the VDD strap. The
second spread SAEB to 0.415 um from SAED and SB to 0.45 um from the strap and gave 1.83 ns. The third widened LP
and gave 1.77 ns. Two slips were met on the way. SB's and SAEB's Via1 stood 0.22 um apart, which Magic merges into
one contact (section 1), and LVS joined the two nets; SB now steps over SAEB's track on Metal3. Ties of 0.36 um by
0.30 um and short via pads fell under the minimum Activ and Metal1 areas and were grown.

The sense bench gave the following figures, in ns, before and after.

| Corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| Three slices, redrawn core | 1.37 | 2.13 | 0.30 | 1.49 | 1.25 |
| Output latch in one slice | 1.17 | 1.77 | 0.26 | 1.24 | 1.08 |

The latch's trip, its lead, the precharge time and the SAE load per column (2.09 fF at ss) hold.

## 5 Narrow gate lines short of the PCell's gate

The first three-slice drawing drew each gate line from the edge of its 0.3 um contact row. The PCell's gate of a
0.15 um device ends 0.18 um beyond its own channel, which lies inside that row, so a slot of 35 nm was left
between the two (Gat.b) and short pieces of poly fell under the minimum area (Gat.e). Gate lines now start at the
centre of the channel and overlap the PCell's gate exactly.

## 6 Latch input contact under the precharge gate

With SN at the right end of the latch slice, its gate contact in the gap sat 0.12 um from the precharge gate line,
and the poly pad met the end cap that the PCell hangs 0.18 um below the PMOS row. LVS found PREB joined to S.
SN now stands under SP on one gate line at the left end, clear of PC.

## 7 Small pads and implants at the column edge

Uncontacted series nodes (FN, FP, IN, IP, HN, HP) kept only the PCell's contact metal, and the isolated via stacks
kept pads of 0.2 um by 0.29 um, under the minimum areas of Metal1 (0.09 um2), Metal2 and Metal3 (0.144 um2). The
nodes carry a 0.31 um by 0.30 um Metal1 pad, and the stacks carry Metal2 and Metal3 pads of 0.38 um by 0.38 um or
0.2 um by 0.72 um. In the core the pSD of PC and of the input stack ended 0.16 um and 0.18 um from the mirrored
neighbour's across the column edge (pSD.b, 0.31 um), and both now run to the edge, as in section 3.
