# Band span short of 1.6 k27 at 27 C

Single-edge runs of the line (scratch deck with the line bench's sources and loads, one rising edge
per setting, bias settled from the operating point) at ss 1.71 V 27 C and ff 1.89 V 27 C gave
k27 = 1.92 at vc 0.73 V in band 0 (3.34 ns over 1.74 ns), 1.98 in band 7 and 1.96 in band 0 at
1.4 V. The band span at 0.73 V is 2.26 at ss27 and 2.20 at ff27, against the 3.07 that 1.6 k27
asks for. Band 0 at ss27 is 3.34 ns (budget 2.5) and band 7 at ff27 is 3.82 ns (budget 4.0).

Two things set k27. At vc 0.73 V the vc-to-current device and the floor device are lvt NMOS near
threshold, whose current differs by about 2x between the two corners (1.4 uA against 2.7 uA for a
0.42/1.6 um device at a fixed 0.72 V gate), and the floor gate is a fixed fraction of vdd, which
adds the 1.71 to 1.89 V step. Where the tails no longer starve the cell, its own delay still
differs by about 1.9x (vddl 1.36 V against 1.53 V, and device strength). The bank span of 4.36
in current shrinks to about 2.2 in delay because about 1.1 ns of the line delay at tt does not
scale with the tail current.

Attempts so far: the bank was decoded and geometric from the start; the floor was cut from a third
to a ninth of the current at 1.4 V (span 2.1 to 2.2); the vc-to-current device was widened by 20 %
to keep band 0 at ss 125 C under 2.0 ns, which moved band 7 at ff27 from 4.04 to 3.82 ns. A wider
bank alone cannot close the gap, because a current step above 1.25 shows up almost whole as a delay
step in the slow bands. What is left to try is a vc-to-current converter whose devices sit in
strong inversion at 0.73 V (a PMOS level shift ahead of the NMOS), a floor taken from a strongly
inverted device rather than a vdd fraction, and a faster unstarved cell so that the tails set more
of the delay.

The repaired line meets these budgets. In `make line-k27` (ff27 from its first run, ss27 rerun
after the bench fix of line-bench-balanced-start.md) k27 is 1.79 (1.65 in band 0), the band span
at 0.73 V is 3.11 against 1.6 k27 = 2.86, band 0 at ss27 is 2.42 ns and band 7 at ff27 is
4.56 ns. The wider pairs cut the part of the delay that does not follow the tail current, and
band 0 got 84 units with larger current steps at the fast end of the bank. Band 0 at ss27 keeps
only 3 % of margin.
