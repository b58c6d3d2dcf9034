# Shorter clock periods in the line bench

The coupled cell has twice the devices of the old one, and the line bench at tt took about
9.5 minutes against its 8, so we tried shorter clock periods: 6 ns x 1.14^band in place of
9 ns x 1.14^band, with each step's rising edges 0.1 and 1.1 periods into it in place of 0.3 and
1.3. The bench then took 6.7 CPU minutes at tt and 5.9 at ss (runs cell_line_tt and
cell_line_ss of the short deck, schematic), and every range row held.

The readings moved, though, because the bias had less time to settle before the measured edge.
Band 0 at 0.9 V read 2.57 ns at ss against 2.27 ns with the old periods, band 7 at 0.4 V
10.28 ns against 10.95 ns, and the first edge of a step still read 3.57 ns where the second read
2.57 ns. Each cell now hangs about 24 units of tail gate on vbn and on vbp (main tails, latch tails and
trim) against 14 before, which slows the bias in the same ratio. We went back to the old periods, which leave the second
edge 1.3 periods after the step, and the bench is over its CPU budget (doc/delay_line.md).
