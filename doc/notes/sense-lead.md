# Sense latch decided late on a falling bitline

The first sense latch closed its pass gate on SAEB, the first stage after SAE, and needed SAE 0.23 ns after the
bitline crossed the trip voltage at tt and 0.63 ns after it at ss (0.8 V, 0 C), where a small positive lead was
expected. Near mid-rail both pass devices are barely on at 0.8 V, so S trailed RBL by up to 0.18 V at ss, and the
rising SAED edge then kicked S back above the trip. Widening the pass gate to 0.6 um and 1.0 um loaded RBL more than
it helped S, so the read got slower overall. The pass gate now closes on SAED and SAEDB, the last two enable stages,
and the feedback devices and the pass gate are at minimum width to keep S light. The latch lead is now +0.07 ns at tt and
-0.18 ns at ss.
