# Line bench: band 3 at ss27 started on the balanced state

In the first `make line-k27` run on the repaired line, the post of the ss27 corner failed:
meas.line found an output edge of band 3 before its first input edge. At time zero both t16p and
t16n sat at the same voltage (v(t16p) - v(t16n) = -6e-17 V) and t0 was only 1.4 mV apart, so the
operating point had landed on the balanced equilibrium of the chain. The first real edge then
pulled the line to one side, and that crossing looked like an output edge.

Each band's operating point starts from the end of the previous band's run, where the last edge
may still be in the line, and Newton can then converge to the balanced state. An operating point
of the same deck at ss27 in a fresh run, started from zero, gave full swing (t16p 0.03 V, t16n
1.38 V). The old meas.line accepted the record because its start level was below zero by 6e-17 V.

A nodeset on the taps (tNp at 0 V, tNn at 1.3 V) was not enough: the ff run of the line bench
then landed on the same state in band 3 (v(t0p) - v(t0n) = -12 mV at time zero), because the
nodeset did not steer the later operating points of the control loop. Every band's run now starts
from a `reset`, so its operating point is solved from scratch like the first one, and the
nodeset stays. meas.line requires each record to start below half of its lowest level, and a
test case with a balanced start is in tests/test_meas_line.py.

With that fixed, the ss27 run failed the monotonic check in band 5, whose delay read 12.14 ns at
0.4 V and 12.21 ns at 0.5 V. Below about 0.5 V the floor device sets the current at ss 27 C, so
the curve is nearly flat there, and the first step still carried the drift of the bias from its
operating point to its level under switching (in a scratch run at ss, band 7 and 0.4 V the delay
grew by 3 % from the second to the third edge). The bench has a `hold` parameter that holds the
first step for extra periods, and the 27 C record uses two.
