# Read energy against the plan's split

The read_energy bench feeds each block from its own supply (the hooks of the top level that the standby bench uses)
and integrates each supply's charge over one read cycle, for the word whose 16 bitlines all discharge and whose 16
outputs all toggle. On the redrawn core, at code 001, tt, 0.8 V, the clean-clone sign-off run of commit d6aaf89
gave the following shares, against the plan's budget. The leaves are extracted and the decoder, delay line and
control are schematics.

| Block | Supply | Measured | Budget |
|---|---|---|---|
| Control, clock, flops | VDD_CTRL | 0.170 pJ | 0.13 pJ |
| Row decoder and drivers | VDD_DEC | 0.080 pJ | 0.08 pJ |
| Array | VDD_ARRAY | 0.004 pJ | 0.16 pJ |
| Delay line | VDD_DLY | 0.146 pJ | 0.30 pJ |
| Sense, output and write columns | VDD_COL | 0.469 pJ | 0.18 pJ |
| Total | | 0.869 pJ | 0.85 pJ |

The array's share is almost nothing because the bitlines are recharged by the precharge device in the sense column,
so RBL's swing is counted under VDD_COL. Each RBL carries 8.43 fF of wire and about 2.5 fF of junctions and pass
devices, and swings nearly rail to rail, which is about 16 x 11 fF x 0.64 V2 = 0.11 pJ. The 16 outputs into 10 fF
each take another 0.10 pJ when they rise. The rest of VDD_COL (about 0.25 pJ) is the sense columns' own enable
chain, latch and output latch, which switch twice in every read. Against the plan's 0.16 pJ and 0.18 pJ for the
array and the columns (0.34 pJ together), the two measure 0.47 pJ. The delay line takes half its budget in this
window, and the control 0.04 pJ more than its budget.

The total misses the plan's 0.85 pJ by 0.019 pJ (2 %) and meets the specification's 1 pJ by 0.13 pJ. On the first
core the same bench gave 0.941 pJ. The first redrawn core (commit 6c5d889, RBL 9.83 fF, the earlier output latch)
gave 0.869 pJ as well, so the lighter RBL of this drawing and the wider output latch that brought SAE to Q under 2 ns
(doc/notes/drawn-core.md, section 4.4) come out about even. The budget line for the columns does not hold the
output load, which alone is more than half of it.
