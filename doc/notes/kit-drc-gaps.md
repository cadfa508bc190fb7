# Two kit rules that the kit's DRC deck passes too easily

The kit's KLayout deck (run_drc.py, deep and flat mode alike) was run on small drawn cases beside the project's rule
script (scripts/kit_rules.py), and it missed two kinds of error that the layout rules forbid.

LU.b. A 14.8 um by 13.6 um N+ area whose far corner lay 21 um from the only substrate tie gave no LU.b marker. The
deck grows the ties by 20 um and flags only an N+ area that does not touch the grown ties at all, so an area that is
partly within reach passes however far its far corner lies. The rule reads "any portion", so the figure that counts is
the script's lu_b_max_um, which measures the worst point.

Wide-line spacing. Two 0.32 um Metal1 lines 0.21 um apart over a 3.1 um run gave no M1.e marker, and two 0.40 um
Metal2 lines 0.23 um apart gave no M2.e marker. A 0.32 um line beside a 0.16 um line at the same space was flagged.
The deck measures the wide part of the metal against the whole metal with shielding on, and where the neighbour is
wide as well its edge seems to count as shielded. Two mirrored shared rails are exactly this case, so the script
measures with shielding off and its wide_space_violations is the figure that counts.
