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

## With the cascoded bias on vddl

The merged coupled cell and cascoded bias read min_delay_ns = 2.104 at ss (line bench, band 0 at
1.4 V), while the same line held at 1.4 V from its operating point settles to 1.88 ns. The bias
was still moving on the bench's two-period steps. In band 0 at ss and 1.4 V the leg and both
cascodes are in triode (scratch operating point: XMLEG0 0.18 V across it against a vdsat of
0.43 V), because the ipump cascode carries the pump diode's 1.01 V up to the leg. The vbn side
still gets 822 uA against 753 uA of its share, so the headroom does not set the top of band 0.

What does is pcas, which slews at half the reference current. A scratch copy of the bench's
staircase (0.4, 0.9 and 1.4 V, band 0, ss) gave, on the second edge of the 1.4 V step:

| attempt | delay |
|---|---|
| as merged | 2.090 ns |
| cascode bias branch at the full reference current | 1.988 ns |
| cascodes 0.42/0.5 um, half as many units | 1.925 ns |
| both | 1.912 ns |

The full reference current alone leaves 12 ps of margin and costs current at every lock point, so
the shorter cascodes were kept.
