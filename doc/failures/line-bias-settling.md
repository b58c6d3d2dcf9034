# Bias settles too slowly after a vc step

In the first full tt run of the line bench, ipump at vc 0.7 V rose from 84 to 116 uA across the
48 ns step and was still moving at its end, so each step's delay was taken on an unsettled bias.
A scratch run with a 0.5 to 0.6 V step in band 7 and the clock held showed the same slow tail
(about 25 ns) with the line connected and about 4 ns without it. The tail units were shortened
(2.5/0.25 um NMOS, 3.5/0.35 um PMOS) and the bias diodes raised to 2/7 of a tail, which still left
a tail of about 20 ns in band 7 near 0.5 V.

The remaining cause was a series switch. vbn reached the cells through XMVBN, a 4/0.35 um NMOS
that opened vbn in power-down, and its on-resistance with the 3 pF of tail gates on vbn made a
pole of several nanoseconds even at high current. A scratch run of the whole line at ss, band 0,
with vc stepped from 0.9 to 1.4 V and a 12 ns clock, showed ipump at 493, 574 and 627 uA at 7,
15 and 25 ns after the step, against 650 uA final, and a line delay 1.5 % slow on the second edge.

XMVBN is gone. In power-down the decoder turns every leg off and XMOFFN pulls vbn to vss, so the
switch was not needed. The bias diodes now carry 8/14 of a tail. The same run settles within
0.1 % by the second edge (ipump 643 uA 7 ns after the step).

At the lowest currents the bias is still slow, because the diodes then run in weak inversion. In
band 7 at tt with the clock held, a 0.7 to 0.8 V step (ipump 91 to 119 uA) settles within 2 % in
23 ns for ipump and 31 ns for vbp, and a 0.4 to 0.7 V step in 39 and 46 ns. This part is still
open. The line bench gives the slow bands long clock periods, and the loop designer should count
a bias pole of about 6 to 10 ns at the 250 MHz lock points.
