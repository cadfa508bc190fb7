# Redrawn core: failures met while drawing

The core was redrawn so that abutted leaves couple through rails only, RBL carries less wire and the latch's wiring
is mirrored. The cell pitch went from 4.91 um by 2.87 um to 5.615 um by 2.48 um. The sections below are the
failures met on the way, each with its cause and fix.

## 1 Bitlines counted twice across the cell edge

The first redrawn cell drew its bitlines 0.145 um past the top and bottom edges, as the rails are drawn, so that
the cell alone passes DRC. Abutted cells then overlap on every bitline, and the cell's own extraction counted the
overlap twice: RBL came out 12 % above the flat core's share. Rails may overlap their neighbour's copy because VDD
and VSS are not compared by the coupling row, but a signal line must end exactly on the pitch. The bitlines now run
from 0 to the cell height.

## 2 Cross-couple contacts against the pull-down source

The first plan put the two cross-couple rows 0.475 um apart, starting 0.26 um above the pull-down row. The gate
contact of Q sits beside the shared VSS contact of the pull-downs, whose Metal1 (drawn by the device generator over
the whole contacted diffusion) left 0.13 um at its corner against 0.18 um (M1.b). Row A moved up by 0.05 um. The two
rows must then stay 0.48 um apart, because their poly pads face each other 0.04 um apart in x and poly space is
0.18 um, and the PMOS row follows because the QB contact's Metal1 must clear the VVDD contact by 0.18 um. These three
spacings set the cell height.

## 3 Minimum areas on the small islands

Every node that is only a contact and a via (the floating node F of the read stack, the VVDD via on the pull-up
sources, the RBL via, the WWL stacks) failed the 0.09 um2 Metal1 or the 0.144 um2 Metal2 minimum area. Each island
was grown on the side facing no other node of its own kind, and the VVDD and WWL pads were grown alike on both halves
so that the latch stays mirrored.

## 4 Sense column's VSS strap on the new WBLB track

With the write bitlines now running through the sense leaf (instead of over it in the core cell, where no leaf
extraction sees them), LVS of the sense leaf reported WBLB shorted to VSS. The Metal4 VSS strap's via stack stood on
the WBLB track. The slices were moved 0.28 um right as a whole, which clears the WBL track, and the VSS strap moved to
the right edge. Its top via stack sits 1.1 um below the leaf's top edge, under the RBL jog, because the array's VSS
rail on Metal2 and Metal3 reaches 0.145 um into the leaf.

## 5 A rail beside RBL costs as much as the line it replaces

The first redrawn cell had a VSS rail on Metal2 at both side edges, with RBL 0.6 um from the right one. The rail
added 0.10 fF a cell to RBL (1.6 fF a column). Without it, the mirrored columns' RBLs are 1.4 um apart, the flat
core shows RBL 1.6 % above its leaves' sum, and RBL's wire fell from 9.83 fF to 8.52 fF a column. The right-edge rail
was removed, and the WBL edge keeps its rail.

## 6 WWL kicked QB harder through the read branch

With the latch mirrored, WWL still coupled 0.181 fF into QB and 0.116 fF into Q. Cutting QB's Metal1 at several
places in a copy of the cell and extracting each piece showed that 0.067 fF came from 0.6 um of QB's branch to the
read stack, where it runs 0.25 um above the WWL contact of the right access device. Q now carries the mirror image of
that run on its own side, and the ratio is 1.12. VVDD still couples 0.120 fF into QB and 0.050 fF into Q: the same
cuts put 0.07 fF of it on the QB contact of row B and its gate line, which lie 0.18 um under the VVDD contact, while
Q's contact is on row A. A mirrored contact for Q has no room on row B, so this stays open.

## 7 The first layout fault has no counterpart

The first planted layout fault moved the first cell's 1.1 um read wordline strap 0.20 um from the VSS rail, which
the kit's deck flags too (M1.e). The redrawn cell's strap is 0.81 um long, under the 1 um run at which the wide-line
rule applies, so the same slip is legal. The planted layout fault is now a pair of wide supply straps on Metal2, 0.22
um apart, which the kit's deck passes and the project's rule script catches.
