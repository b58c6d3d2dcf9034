# Start error at ss and 500 MHz fell to 3 ps

The loop bench picks its start code from the line table, moving the search's code toward lock
while the table still puts it 150 ps or more from one period, so that the pull-in, and with it
the run, is short. At ss and 500 MHz the search re-read band 0 and kept code 38, which the table
put at -304 ps. The bench moved it to code 34 (-160 ps on the table), and the loop started 2.6 ps
from lock, so lock_start_error failed (build/loop3/ss_500_b, 6.7 CPU minutes).

The table comes from a short line scaled to sixteen cells, with the bias held settled. At the
release the loop's own line was later than the table at every point that was run:

| run | band, code | table | loop at release | difference |
|---|---|---|---|---|
| tt, 500 MHz (build/loop3/tt_500_c) | 1, 27 | +164 ps | +271 ps | 5.4 % of T |
| ff, 500 MHz (build/loop3/ff_500_b) | 2, 25 | +180 ps | +302 ps | 6.1 % of T |
| ss, 500 MHz (build/loop3/ss_500_b) | 0, 34 | -160 ps | +3 ps | 8.2 % of T |
| tt, 250 MHz (build/loop3/tt_250_b) | 5, 27 | +176 ps | +375 ps | 5.0 % of T |

Part of the difference is the line still settling at the release (the error grows for a few
cycles after it at 250 MHz), and part is the short line itself. The bench now adds 5 % of the
period to the table's delay before it applies the 150 ps rule. At ss and 500 MHz that keeps the
search's code 38, which the corrected table puts at -204 ps.

At 250 MHz the preset now runs 8 cycles, and the line is then later than the table by more:

| run | band, code | table | loop at release | difference |
|---|---|---|---|---|
| tt, 250 MHz (build/scratch/tt250_c28, a scratch deck of the bench) | 5, 28 | -97 ps | +198 ps | 7.4 % of T |
| ss, 250 MHz (build/signoff/lc_ss250_x) | 4, 29 | -89 ps | +154 ps | 6.1 % of T |
| ff, 250 MHz (build/signoff/lc_ff250_x) | 7, 27 | +129 ps | +441 ps | 7.8 % of T |

The estimate adds 6.5 % of the period at 250 MHz. The loop then started 17 ps earlier than the
estimate at ss and 35 and 52 ps later at tt and ff. Only an earlier start eats into the 50 ps
between the bench's 150 ps and the row's 100 ps.
