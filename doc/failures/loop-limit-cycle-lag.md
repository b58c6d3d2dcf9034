# Locked error swings at 250 MHz

With the sampler's extra current in the pump, the tt run at 250 MHz (build/loop/tt_250e6_c, band 5,
code 26) pulled in from 355 ps without overshooting past -62 ps, but the locked error then swung
between -18 and +6 ps with a period near 14 cycles (56 ns), so only 8 cycles at the end stayed
within 15 ps. The mean of the last 20 cycles was 2.9 ps. At 500 MHz the same run (tt_500e6_c)
swung by about 15 ps peak-to-peak and held 33 cycles.

vc moves by about 5 mV peak-to-peak in that swing and the error follows it 2 cycles (8 ns) late,
which is the settling of the line bias (vbn, vbp and vddl) after a step of vc. Between two
decisions of the sampler the extra current slews vc at a steady rate, r beta picoseconds of
error per nanosecond with r the extra current over the pump current and beta the loop gain per
cycle, and the loop overshoots by that slew times the lag. At 250 MHz the line gain is 3.5 times
that at 500 MHz and the pump current only 2.7 times smaller, so beta and the slew are larger.
An extra current of 1.2 % gave a swing of about 29 ps peak-to-peak (tt_250e6_b, which also had
the late pump start).

Scratch copies of the bench at tt and 250 MHz, with everything else equal, settled as follows
over their last cycles:

| extra current | locked error | cycles held |
|---|---|---|
| none | -10.9 ps, smooth (the pump's own zero) | 34 |
| 0.45 % | -14.5 to +1 ps | 32 |
| 0.9 % | -18 to +6 ps | 8 |

The extra current is now 0.45 %. The swing can shrink further with a faster line bias, a smaller
beta at 250 MHz (the line's gain table) or an extra charge that is fixed per cycle rather than a
steady current, which halves the slew at 250 MHz.
