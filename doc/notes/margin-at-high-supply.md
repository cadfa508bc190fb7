# Sense margin at 1.32 V

The production code is kept at 0.8 V and 27 C. `make trim-hold` read that code at 1.32 V at every process corner:
it read correctly at all ten points, but the margin past the trip was 1.77 ns at ff, 0 C, 1.95 ns at sf, 0 C and
1.99 ns at tt, 0 C, against at least 4.02 ns at 0.8 V. The specification sets the 2 ns margin at 0.8 V only, and the
drawn latch needs SAE 0.12 ns after the trip at ff, 0.8 V, so no row is missed. Nothing was changed. The datasheet
states the smaller margin at 1.32 V, and a longer step at high supply is the place to start if a part must keep
2 ns there.

The trim bench now also gives the margin past the deciding latch's own decision, the earliest SAE at which that
latch still reads the 0 on its column. `make trim-hold` on commit 079438a (doc/trim-hold.rst) gave 1.77 ns past the
trip and 1.80 ns past the decision at ff, 1.32 V, 0 C: at 1.32 V the latch decides about 0.03 ns before RBL reaches
its DC trip, so the margin at the top supply is not overstated. At 0.8 V the latch needs up to 1.04 ns past the
trip (ss, 0 C), and the least margin past the decision there is 3.83 ns (ff, 0 C).

The first decision run bisected SAE only up to 4 ns past the trip and judged the read 3.9 ns after each try. At ss,
0.7 V, 0 C the latch had not resolved Q within that window, so no try passed and the trim bench stopped. The window
now reaches 6 ns past the trip and each try is judged 7.9 ns after SAE; the same point then gave 8.37 ns past the
decision (`signoff sim signoff/dabram.toml trim --corner ss --at vdd=0.7 --at temp=0`).
