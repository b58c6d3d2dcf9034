# Loop points at 250 MHz over their CPU budget

A loop point may take 10 CPU minutes, line table and search included. At 500 MHz the trimmed
bench takes 5.2 to 7.2 minutes, but at 250 MHz it took 11.8 to 14.5 minutes in the final runs
(build/loop3/tt_250_h, ss_250_h, ff_250_h).

A cycle at 250 MHz costs about 11 s of CPU against 5.5 s at 500 MHz. The 25 ps step limit sets
almost every time point (10,036 points for 58 cycles of 4 ns), and each takes 4.5 to 5.6 Newton
iterations. The run cannot be much shorter either. The line still settles for about ten cycles
after the preset starts it, the start error at the release is 300 to 450 ps, the pull-in with the
4.5 pF loop capacitor takes 20 to 24 cycles, and 20 held cycles must follow.

What we tried, at tt and 250 MHz unless named:

| change | run | CPU | result |
|---|---|---|---|
| 4 settling cycles, 44 after the release (from 8 and 60), 2 pF | build/loop3/tt_250_a | 11.8 min | the first edge after the release read 104 ps and the next 451 ps, the line had not started; held 2 |
| as above with a 40 ps step | build/loop3/tt_250_s40 | 10.9 min | 1,164 rejected points, held 2 |
| as above with reltol 3e-3 | build/loop3/tt_250_r3 | 11.3 min | same error trace, held 2 |
| 6 settling cycles, 40 after, 3 pF, full line table | build/loop3/tt_250_b | 11.5 min | held 17 |
| the same with the table at codes 23 to 29 | build/loop3/tt_250_c | 10.1 min | held 17, same trace |
| 48 cycles after the release | build/loop3/tt_250_f | 10.3 min | held 25 |
| 4.5 pF loop capacitor, 48 cycles after | build/loop3/tt_250_g | 10.4 min | held 22, ss held 18 (build/loop3/ss_250_g) |
| 52 cycles after the release | build/loop3/tt_250_h | 12.3 min | held 26, ss held 22 |

The table subset saved 84 s. The larger loop capacitor, which the ff point at 250 MHz needs
(loop-ff-250-hold.md), slows the pull-in, so the bench runs 52 cycles after the release at
250 MHz. The three points at 250 MHz are then 18 to 45 % over the budget, and the six points
come to about 56.5 CPU minutes against the 60 that six points at 10 minutes allow. Still open.
