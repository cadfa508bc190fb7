# Whole-macro benches: start-up and tolerance

The write bench first started from a DC operating point with every bitcell set by `.ic`. The many latches
of the control and sense columns defeated direct Newton and gmin stepping, and source stepping took about
100 s of a 225 s run at tt. The macro-level benches now skip the operating point (`uic`): the supply is on
at t = 0, every bitcell starts from its `.ic`, and the first clock edge comes 30 ns later, after the
control's one-shots have cleared themselves. Inputs change 25 ns before each edge, which first put the
first change at a negative time and gave a warning on every input source; the first edge moved from 10 ns
to 30 ns.

At reltol = 1e-3 the function bench at ff, 1.32 V, 70 C read row 0 as 7777 in place of 5555. The cells of
columns 1, 5, 9 and 13 of row 0 flipped at 130.2 ns, when the address changed for the write of row 10,
with their write wordline at 0 V. Identical cells in columns 3, 7, 11 and 15 did not, so the flip was the
solver landing in the latch's other state across one 0.1 ns step, not a circuit effect. At fs the same
bench stopped with "timestep too small" at 291 ns. With reltol = 5e-4 both runs are clean, and every
macro-level bench now runs at 5e-4 with gear integration.

The first whole sign-off run at reltol = 5e-4 still stopped twice with "timestep too small": the function
bench at ss at 645 ns and the trim read at code 011 at sf, 70 C. ngspice names a static input pin behind
2 kOhm as the trouble node (wen, clk, trim0 or trim2), but every stop falls within a few ns of an SAE edge,
while the delay line's step stages ramp. The trim read completed with abstol = 1e-10. In the function bench
at tt the same abstol moved a stop to 645 ns that reltol = 5e-4 alone does not show, cshunt = 1e-17 moved
it to 288 ns, and reltol = 1e-4 was too slow to finish in the time at hand, so the cause is not found yet.
The macro-level decks keep reltol = 5e-4. The trim search runs a read that stops again at abstol = 1e-10 and
then at reltol = 1e-4, taking its figures from the first run that completes, and the function row stays on
the pending list for its stop at ss.
