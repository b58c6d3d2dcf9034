# Trimmed bias: the slow bands settle too slowly for the loop at 250 MHz

These line_bias changes stay on the branch pwr and are not in the design, so the power row is still missed (signoff/pending).

The power trim of line_bias (dd72123) puts the vbn diode XMN0 at 4 units and the vbn side of
every leg at half, with the ipump side and the pump's diode at a quarter and the vbp branch at 6
units. At the 500 MHz lock point it settles as fast as the old bias (scratch lag_V3) and the loop
at tt holds 22 cycles at 9.98 mW (p4_loop_tt).

In the slow bands the diode's current is a few microamps a unit, and its time constant against
the tail gates of 18 cells doubles with the halved diode. The line bench shows it at the low end
of band 7 at tt: 8.69 ns at 0.4 V and 5.22 ns at 0.9 V (p4_line_tt) against 11.19 and 4.87 ns
before (z_line_tt), on the second edge of each two-period step.

| run | point | cycles held | before |
|---|---|---|---|
| p4_loop_ss_250 | ss, 250 MHz | 20 | 26 (z_loop_ss_250e6) |
| p4_loop_ff_250 | ff, 250 MHz, band 6 | 16 | 27 (z_loop_ff_250e6) |

At ff the loop leaves boost still 53 ps late at cycle 32 and pulls in at a few ps a cycle, so it is
within 15 ps only from cycle 39. Band 6's pump current is 3 % below the old bias there, so the
pump does not cause it. The vbn diode back at 8 units would cost about 0.14 mA, which puts the
power row at about 10.2 mW, and that has not been run.
