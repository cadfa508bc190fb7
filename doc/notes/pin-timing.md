# Pin timing

## 1 Control start-up in the pin decks

The first pin decks started the control from `uic`. At ss the control's tie-high cell took about 15 ns to rise
and held every input flop in reset until then, so the first captures were judged against flops that could not
capture. The pin bench now starts the tie-high node settled with `.ic`, as the other latches are.

## 2 Back-to-back writes

The minimum cycle of the pin bench is taken on a write followed by two reads: 19 ns at ss, 0.8 V, 0 C. A second
write needs more. The write one-shot's delay chain is back at rest only 39.5 ns after the write edge at ss (29 ns at
tt, 22.5 ns at ff). In scratch runs of a write, a write of the complement and a read, the second write was lost at
ss with a 20 ns period, and at tt and sf it was cut short to about 1 ns of wordline without the float window. The
circuit is unchanged: at the system's 50 ns cycle every write finds the chain at rest. The write recovery is printed
by the pin bench and stated in the datasheet as the shortest spacing of two writes.
