# Loop at ff and 250 MHz swung past 15 ps

With the 3 pF loop capacitor the ff point at 250 MHz (band 7, code 27, 360 ps late at the
release) pulled in within 13 cycles, overshot to -44 ps and then swung between -16 and +11 ps with
a period of about ten cycles. It held no cycle at the end of the run (build/loop3/ff_250_e,
12.1 CPU minutes).

Three runs of the same point, same bench (6 cycles of preset, 48 after the release):

| change | run | swing after the pull-in | held | static phase error |
|---|---|---|---|---|
| 3 pF, 0.45 % extra current | build/loop3/ff_250_e | -16 to +11 ps | 0 | 3.4 ps |
| 3 pF, extra legs at half width (scratch library build/loop3/scratch/lib_x50) | build/loop3/ff_250_x50 | -15 to +9 ps | 2 | 3.5 ps |
| 4.5 pF, 0.45 % extra current (scratch library build/loop3/scratch/lib_c45) | build/loop3/ff_250_c45 | -12 to +7 ps | 26 | 2.3 ps |

Halving the extra current hardly changed the swing, so it is mostly the linear loop ringing
against the bias lag, not the sampler's extra charge. The larger capacitor lowers the loop gain
from about 0.2 to 0.13 a cycle, and the overshoot fell from 44 to 20 ps. The loop capacitor is now
4.5 pF (47 by 47 um), which closes this point.
