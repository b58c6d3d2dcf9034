# Slow tail at ss and 250 MHz

The loop at ss and 250 MHz (build/signoff/x_loop_ss250, band 2, code 26, 292 ps start error,
boost for 48 of 72 cycles) held 16 cycles against the 20 of lock_corners, with a static error of
5.8 ps. The error crossed zero at cycle 26, overshot to -61 ps at cycle 33 and then came back at
a nearly constant 1.5 to 2.5 ps a cycle:

| cycle | 33 | 40 | 47 | 48 (boost ends) | 54 | 56 | 62 | 71 |
|---|---|---|---|---|---|---|---|---|
| error | -61.4 ps | -50.1 ps | -31.6 ps | -28.0 ps | -16.1 ps | -12.7 ps | -3.0 ps | +1.2 ps |

There is no step at the end of boost, so the pump's release is not the cause. A pull-in limited
by the pump would be exponential, with a rate that halves when boost ends, and this one is close
to linear at the same rate in and out of boost. That points at the line following vc late, as
the bias settling seen in the line bench at ss (the line reads 2.38 ns two periods after a vc step
against 1.95 ns settled). It has not been separated at device level. The tt point at 500 MHz on
the same line shows the same kind of lag as a ring of about 40 cycles (x_loop_tt500), and the ff
point at 500 MHz overshoots to -44 ps at cycle 25 and holds 18 cycles of 56 (x_loop_ff500).

The point needs either a faster line bias or a run long enough to hold 20 cycles after the tail,
which at 250 MHz would take the run further over its 10 CPU minutes (12.2 minutes here).
