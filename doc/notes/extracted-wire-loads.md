# Extracted wire loads of the drawn core

## 1 Design

The bitcell, the sense column and the write driver are drawn by layout/draw.py and extracted by Magic for capacitance
only (`signoff extract`). Once drawn, each leaf schematic lost its estimated `cparasitic` lines, so a bench now sees
the wire of a leaf only through its extracted netlist. The array and the top level stay netlists of instances.

No signal diffusion is shared across a cell edge. The only contacts on an edge are VSS (the read footer RF at the
right edge of the cell), so the bitlines are not counted twice. The RA drain on RBL is a whole contacted end of
0.30 um by 0.34 um (as = 0.102p in the extraction, against 0.051p in the schematic, which assumed a contact shared
with a neighbour).

## 2 Extracted against estimated

The extracted wire capacitance of each net (the sum of its coupling and ground capacitors, without device junctions
and gates) is compared below with the estimate that the schematics carried before drawing. Figures are per cell for
the array nets and per column for the sense nets.

| Net | Estimate | Extracted | Where the extra comes from |
|---|---|---|---|
| RBL, one cell | 0.20 fF | 1.10 fF | 0.67 fF of it is coupling to WBLB, 0.21 um away on Metal2 |
| RBL, one column of 16 cells and the sense column | 3.2 fF | 19.0 fF | sixteen cells, plus 1.44 fF in the sense column, where a Metal3 jumper takes RBL over WBLB |
| WBL, one cell | 0.20 fF | 0.52 fF | |
| WBLB, one cell | 0.20 fF | 1.18 fF | coupling to RBL |
| WBL, WBLB over the sense column | none | 1.5 fF, 3.5 fF | 12.05 um of Metal2 drawn in the core, in no leaf; WBLB runs 0.22 um from RBL and 0.23 um from SAED |
| SAE, one column | 0.75 fF | 1.05 fF | the Metal3 line and the via stack to the first stage |
| PREB, one column | 0.75 fF | 1.01 fF | the Metal3 line and the via stack to PC |
| WWL, RWL, VVDD, one cell | 0.30 fF each | 1.94, 1.25, 1.01 fF | poly and via stacks to Metal3 |
| Q, QB, one cell | 0.10 fF each | 0.87, 2.42 fF | cross-couple wiring and the QB jumper to the read stack |

Across the 16 columns SAE carries 16.8 fF and PREB 16.2 fF inside the abutted sense columns, against the 12 fF each
that the top level and the trim circuit place as `cparasitic`. Those two lines must keep only the stubs outside the
core, or the wire is counted twice.

The write bitlines cross the sense column on Metal2 that belongs to the core, not to a leaf. Over the nine-slice
column that wire was 5.3 fF on WBL and 5.8 fF on WBLB. Over the three-slice column the stack's extraction gives
3.84 fF less on WBL and 2.26 fF less on WBLB, so the driver bench (bench/wdrv.sp), the write bench and the top level
added 1.5 fF and 3.5 fF as `cparasitic` on each column's lines. In the redrawn core the write bitlines run through
the sense leaf, which extracts 1.15 fF on WBL and 2.58 fF on WBLB. The driver bench and the top level take that
wire from the sense leaves themselves, and the write bench, which holds no sense column, places the same two figures
as `cparasitic`.

Inside the sense column the enable and latch nets carry the following extracted wire, most of it on the Metal2
tracks and Metal3 jumpers that join the slices. The nine-slice column is given for comparison.

| Net | SAED | SB | SAEB | S | QL | SAEDB | QLB |
|---|---|---|---|---|---|---|---|
| Nine slices, fF | 5.18 | 4.46 | 4.28 | 3.24 | 2.95 | 2.75 | 2.49 |
| Three slices, fF | 3.79 | 2.75 | 2.58 | 1.16 | 1.99 | 1.43 | 1.35 |

Of the 3.79 fF on SAED, 0.55 fF couples to SAEB and 0.28 fF to SAEDB, which switch the other way. At ss, 0.8 V,
0 C the heavier RBL moves the bitline trip from 1.02 ns after RWL on the schematic to 2.77 ns on the drawn column,
and SAE to Q is 2.10 ns, against 1.40 ns on the schematic and 2.69 ns on the nine-slice column.

## 3 Capacitance corner

The kit's `cparasitic` element multiplies its value by `cap_cpara`, which is 0.9 at cap_bcs and 1.1 at cap_wcs. The
extracted netlists hold plain capacitors of fixed value, the same file at every corner, so the drawn wire loads do not
follow the capacitance corner. At ss with cap_wcs the drawn wire is about 10 % light, and at ff with cap_bcs about
10 % heavy, compared with the schematic's treatment.

The key `extracted` (`signoff help drawn`) would sign off a netlist of the project's own in place of Magic's, but it
takes one file for every corner and plain numbers only. Tried on the sense leaf, a capacitor written as
`{1.3344e-16*cap_cpara}` was refused with "cannot read the value", the kit's `cparasitic` in its place with "is no kit
device, resistor or capacitor", and a path holding `{corner}` was not expanded. The row extracted_cap_corner in
signoff/pending stays open with a 'tool:' reason. The crossing of the schematic blocks against the opposite
capacitance corner (doc/crossings.rst) moves the decoder's and the control's estimated wires but no drawn wire, so it
does not stand for the drawn leaves. `make cap-corner` does: scripts/scale_caps.py scales every capacitor of the three
extracted leaves by 1.1 and by 0.9, and two configurations under records/ run the rows that drawn wire moves at ss
on the first copies and at ff on the second (doc/cap-corner.rst).

In the record of the redrawn core, every row passed at both scaled corners. At ss the read access came out 0.012 ns
shorter with the capacitors times 1.1 (15.035 ns) than in the sign-off run with Magic's own values (15.047 ns): the
bitline trip moved 0.13 ns later, as expected, but SAE came 0.06 ns earlier (13.362 ns against 13.421 ns after CLK at
0 C, code 001 in both). The delay line is a schematic and its wire loads are the same in both runs, so the earlier SAE
is not explained by the scaled leaves; it was not looked into further.

The first pass of the record script printed read_access, sense_margin and write_time as failed at both corners,
because signoff labels a run "schematic" whenever any block in it is one, as the decoder, delay line and control are
in those benches, and the script took that label to mean that the leaves were not the scaled copies. The script now
accepts that label and checks the leaves' scaling from the netlists in the run folder (1.1000 and 0.9000 of Magic's
capacitance in every leaf), which it did before as well.
