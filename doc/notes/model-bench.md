# Model bench

## 1 Idle current of the control run

The control run first took its idle current over the last 10 ns of a 170 ns transient, and later over the last
microsecond of 2 us. At tt the current still fell from 18.58 nA to 17.26 nA between the two halves of the 2 us run,
7 % apart, so the bench stopped with "the idle current had not settled". The control's floating nodes take
microseconds to reach their leakage balance, as in the standby bench. The run now lasts 5 us and compares the last
two microseconds, as the standby bench does (16.42 nA, then 16.29 nA at tt).

## 2 Trim by the self-test on the model

The first search by the self-test read a stale verdict at the guard code. TEST_DONE of the previous test stays high
until the new request has passed the controller's synchroniser, so the testbench saw it high at once, took the old
TEST_PASS and started the user reads while the test was still running. It printed an access of -1143 ns. The
testbench now waits up to four cycles for TEST_DONE to fall, and a test whose TEST_DONE never falls counts as failed.

## 3 Comparisons in ngspice control

In `.control`, `<` and `>` redirect input and output, so `let ok = (q < vs / 2)` read a file named `vs` and left
the vector undefined. The column run uses `lt` and `gt`.
