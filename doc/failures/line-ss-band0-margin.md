# Shortest delay at ss missed by 1.5 ps

The first full line bench at ss (1.71 V, 125 C) gave min_delay_ns = 2.0015 against the 2.0 ns of
range_500mhz, with band 0 flat above 1.3 V (2.01 ns at 1.3 V, 2.00 ns at 1.4 V). The tails are
close to triode there, so more vc buys almost nothing.

Band 0's leg was raised from 48 to 52 units, about 8 % more tail current in band 0 only. The step
from band 0 to band 1 grows from 1.23 to 1.33 in current, which is still about 1.2 in delay at
0.73 V because part of the delay does not scale with the current.

The margin came back with the repair of the flat curve tops (line-flat-top.md). The line bench at
ss now gives min_delay_ns = 1.53 with band 0 at 84 units, and band 0 still falls from 1.91 ns at
0.9 V to 1.53 ns at 1.4 V.
