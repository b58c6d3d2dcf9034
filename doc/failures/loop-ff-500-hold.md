# Loop at ff and 500 MHz does not hold within 15 ps

On the repaired line the search at ff and 500 MHz keeps band 2, and the bench starts one code
below the search's code 26 (code 25, about 300 ps late). The loop pulls in, but the error does
not stay within 15 ps for 20 cycles. Three loop capacitors were run with the same bench (4 cycles
of preset, 48 after the release, schematic):

| loop capacitor | run | error after the pull-in | held | static phase error | CPU |
|---|---|---|---|---|---|
| 2 pF | build/loop3/ff_500_a | swings between -52 and +34 ps, period about 11 cycles | 2 | 9.8 ps | 7.5 min |
| 3 pF | build/loop3/ff_500_b | swings between -26 and +15 ps around -8 ps | 7 | 8.3 ps | 8.6 min |
| 4.5 pF | build/loop3/ff_500_c | drifts between 0 and -17 ps, ends near -15 ps | 1 | 11.3 ps | 7.3 min |

The 3 pF run was repeated on the final bench with the same result (build/loop3/ff_500_f, 7.3 CPU
minutes).

(The 2 pF run started 440 ps late from code 24, the other two 302 ps late from code 25.)

The pull-in moved the error by up to 100 ps a cycle at 2 pF, a loop gain near 0.24 a cycle.
With the line bias lagging vc by about three cycles that is poorly damped, and the sampler's
extra charge, which changes sign only when the error passes about +2 ps, kicks the ringing at
every positive peak. The larger capacitor damps the ringing, but the loop then sits at the
pump's own zero near -12 ps (cp-pulsed-extra.md), and the dither around it crosses -15 ps.

The pump's offset at ff has to come down before this point can hold. The loop capacitor is now
4.5 pF for the ff point at 250 MHz (loop-ff-250-hold.md), so this point stands as in the
4.5 pF run, repeated on the final bench with the same trace (build/loop3/ff_500_g, held 1,
static phase error 11.3 ps, 7.2 CPU minutes). Still open.

## With the pulse generator and pump of the fixed extra charge

With full-swing switch drivers, lvt down switches and a fixed extra charge of about 30 ps of pump
current, the loop no longer sits at the pump's own zero. In build/signoff/r_loop_ff500 (boost for
24 cycles from the release, 48 cycles in all) it started 337 ps late, grew to 366 ps in the three
cycles after the release while the line settled, then pulled in by 8 to 10 % a cycle, was at
42 ps when boost ended and within 15 ps from the 30th edge. It then dithered between -2 and
+8 ps (static phase error 5.7 ps) and held the last 18 cycles, which misses the 20 only because
the run ended. The boost count comes from the model's cold start at ff, which starts 37 ps from
lock, while the bench starts 337 ps away, and the transistor loop pulls in about three times more
slowly than the model's boosted bandwidth of 0.046 would give. The bench now runs 56 cycles at
500 MHz (build/signoff/s_loop_ff500).
