# Bias settles too slowly after a vc step

In the first full tt run of the line bench, ipump at vc 0.7 V rose from 84 to 116 uA across the
48 ns step and was still moving at its end, so each step's delay was taken on an unsettled bias.
A scratch run with a 0.5 to 0.6 V step in band 7 and the clock held showed the same slow tail
(about 25 ns) with the line connected and about 4 ns without it. The cells' tail gates (18 cells of
14 x 5/0.5 um) put several picofarads on vbn and vbp, driven by diodes that carried a fourteenth
of a tail current, a few microamperes in the slow bands. A pole that slow would also sit near the
loop bandwidth at 250 MHz.

The tail units went to 2.5/0.25 um (NMOS) and 3.5/0.35 um (PMOS), and the bias diodes now carry
2/7 of a tail. The same step still settles with a tail of about 20 ns in band 7 near 0.5 V, 2 %
short of final at 40 ns, so this is improved but not closed. Shorter tails (0.15 um) or a follower
on vbn and vbp are the next steps.
