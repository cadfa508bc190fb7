# Precharge released after the read wordline

PREB was the OR of RWLEN, SAE and the replica RWL, so it rose through the same RWLEN edge as the decoder's RWL and,
with its 40 fF of precharge gates, reached 50 % after RWL15 at ss and 27 C (3.21 ns after CLK against 3.15 ns). The
precharge device and the selected read stack then conducted together at the start of every read. PREB now rises on
the read flag, which leads RWLEN by the settle delay and the AND gate. RWLEN high implies the read flag high, and the
flag clears only once SAE has risen, so SAE holds PREB until RWLEN, SAE and the replica RWL are all low, as before.

The trim search prints how far PREB leads RWL15 at 50 % at the kept code (row preb_lead). Read energy at tt was run
on the schematic with both control netlists, everything else equal (`scripts/spicerun bench/read_energy.sp --corner
tt`): 0.5926 pJ with PREB from RWLEN and 0.5931 pJ with PREB from the read flag. The overlap cost less than the
0.5 fJ that the earlier PREB edge adds.
