# Tuning ratio lost to the cell's own delay

The first tt run of the line bench (2/0.3 um NMOS and 4/0.35 um PMOS pairs, band 0 only) gave
2.73 ns at vc 0.4 V and 1.86 ns at 1.4 V, a tuning ratio of 1.47 for a tail current ratio of 2.4.
Fitting D = a + b/I to the curve gave a = 1.2 ns that does not scale with the tail current. At the
top of the range the tails sit in triode (tail node below 0.1 V in the waveforms) and the input
pairs, loaded by the next cell, a phase buffer and the tap wire, set the edge rate.

The pairs went to 3/0.15 um NMOS and 6/0.35 um PMOS (the lvt PMOS minimum length), the tails to
14 units with a larger copy ratio, and the floor current of the vc-to-current converter was cut to
about a ninth of the current at 1.4 V. With the final bias, single-edge runs at tt give band 0 from
3.80 ns at 0.4 V to 1.48 ns at 1.4 V (ratio 2.57) and band 7 from 9.12 ns to 2.34 ns. The cell's own
delay is still about 1.1 ns of the 17 stages at tt, which limits the band span (see
line-k27-span.md).

The 3/0.15 um NMOS and 6/0.35 um PMOS pairs still left starving at the band 0 currents, which
flattened the curve tops (line-flat-top.md). The pairs are now 6/0.15 and 12/0.35 um with tails
twice as wide, and vddl is 0.1 V higher. Fitting D = a + Q/I to the line bench at ss gives
a near 1.0 ns, and the slope Q at the top of band 0 is about 80 % of its value in band 7.
