# Agreement bench: the step came during the pull-in

In the CI run of 19142d1 the agreement bench gave vc_error_pct of 32.7, 81.1 and 23.2 % at tt,
ss and ff, and no bandwidth at ss. Both loops were preset on the DAC code nearest the lock in the
model's table, which comes from isolated edges of a short line. The line in the core ran 5.2, 6.4
and 5.3 % slower than that table at the preset, so the transistor loop started 130, 113 and
138 ps late (cycle 9) instead of near lock:

| corner | band, code | core at the preset | error at cycle 9 | first zero crossing | error over the 16 cycles before the step |
|---|---|---|---|---|---|
| tt | 0, 26 | 2129.1 ps at 0.7304 V | +131 ps | cycle 39 | -7.3 to +7.9 ps |
| ss | 0, 37 | 2111.8 ps at 0.9815 V | +113 ps | never | +72.4 falling to +47.2 ps |
| ff | 2, 28 | 2129.9 ps at 0.8252 V | +139 ps | cycle 44 | -4.4 to +11.7 ps |

At tt and ff the pull-in overshot, and the step came in the first swing of the ring that follows
it. At ss the loop never got there. At ss and 500 MHz the line in the core locks in band 0 near
1.15 V, where the band is flat. The CI record gives 0.75 ns/V between 0.98 and 1.06 V, and a
scratch run started near lock (below) gives 0.37 ns/V between 1.150 and 1.170 V, against about
4 ns/V at tt. vc rose by about 2 mV a cycle and the error fell by only about 1.5 ps a cycle, so it was
still +47 ps when the step came. The 50 ps longer period then almost cancelled that error
(-3.2 ps at cycle 53), and the record after the step was the tail of the pull-in, which never
reached 10 % of a step response. The model, on the same start but a little faster, read -19.4 mV
of "settled" change against the transistors' -11.2 mV.

This is what moved since the runs that met. On the old line the ss loop locked in band 0 at
0.906 V, where the core's line gave about 2 ns/V (k_agr_ss: 2134.4 ps at 0.8347 V, 1994.9 ps at
0.9062 V), and pulled in well before cycle 52 from a similar start. The present line reaches one
period at ss only near the top of band 0, as the loop bench also shows (band 0 at 1.17 V).

## Scratch runs from near lock

Copies of the CI decks with only the preset code changed (build/scratch/tt27, ss44, ff29; the ss
deck runs to cycle 132), compared with the CI run's scaled models on the same code:

| corner | code | error at cycle 9 | mean error, cycles 21 to 36 and 37 to 52 | vc_error_pct | bandwidth, transistors and model | loop CPU |
|---|---|---|---|---|---|---|
| tt | 27 | +12.8 ps | +3.1, +0.8 ps | 23.2 % | 0.0358, 0.0353 | 5.8 min |
| ss | 44 | -7.3 ps | +0.6, +0.4 ps | 12.6 % | 0.0062, 0.0068 | 8.6 min |
| ff | 29 | +0.7 ps | +2.7, +1.6 ps | 26.1 % | 0.0345, 0.0261 | 8.1 min |

At ss the loop now settles before the step, and both loops need about 60 to 70 cycles after it to
recover 90 % of the step. With 80 cycles after the step the transistors' bandwidth is 0.0062 of the
reference and vc_error_pct is 12.6 %. At tt the rise agrees closely, but the figure stays at 23 %.

Even near lock, the transistor loop moves vc the wrong way for a few cycles after the release
(-4.7 mV at tt with the error at +13 ps, doc/failures/loop-pump-start.md for an older case), and
at ff the line is still getting slower at the release (-20, -10, -4 and -1 ps over cycles 5 to 8).
Both make the pull-in from a near start take 20 cycles or so.

## What the bench does now

The bench first runs the transistor loop held on the search's code for 8 cycles, scales the
model's band by the core's delay there, and starts both loops on the code nearest the lock of
that scaled table. The step still comes at cycle 52, and it counts only when the mean error over
the 16 cycles up to it lies within 5 ps of the mean over the 16 before. The record runs for as long
as the model on the same start needs to recover 90 % of the step, with a quarter added and the
10 settled cycles, and for at least 30 cycles, so to about cycle 140 at ss and 82 at tt and ff.

| corner | start code | mean error, cycles 21 to 36 and 37 to 52 | vc_error_pct | bandwidth, transistors and model | CPU | run |
|---|---|---|---|---|---|---|
| tt | 27 | +3.1, +0.8 ps | 22.97 % | 0.0358, 0.0354 | 10.6 min | a3_agreement_tt |
| ss | 44 | -0.4, +1.7 ps (record to cycle 138) | 16.2 % | 0.0062, 0.0077 | 13.5 min | a3_agreement_ss |
| ff | 29 | +2.1, +0.6 ps | 21.2 % | 0.0416, 0.0259 | 15.0 min | a3_agreement_ff |

bandwidth_transistors is met at every corner and model_agreement at ss. The tt run is the tt27
scratch deck again and gave the same record. The ff run differs from ff29 only in its stop (cycle
84 against 82), yet its locked ring took another phase and its step bandwidth read 0.0416 against
0.0345, which shows how much of the ff figures comes from the ring.

## What is left at tt and ff

Locked, both loops ring, and the rings differ. The transistors swing by about +-7 ps at tt over
18 to 24 cycles (vc +-2.7 mV), and the model by +-3.5 ps over 11 cycles (vc +-1.5 mV). The settled
change is only 12 to 13 mV at tt and 11 mV at ff, so the rings alone set the figure there. In the
tt record the largest differences come at cycles 75 to 78, after the rise, with the transistors at
-12.1 mV and the model at -15.1 mV.

The ring comes from the sampler's fixed charge and the lag of the line behind vc
(doc/failures/loop-limit-cycle-lag.md). In the transistor record the line's delay follows vc about
4 cycles late at the turning points, and in the model's about 2 cycles. A least-squares fit of two
lags from vc to the delay over cycles 14 to 52 gives 4.5 and 4.0 ns on the transistor record at tt
and 3.5 and 3.5 ns at ff. The same fit on the model's own record gives 3.5 and 3.5 ns at tt and 3.0
and 2.5 ns at ff, against the 3.0 and 1.7 ns and the 1.9 and 1.4 ns that the model runs with, so
the fit reads long.

A longer lag of the line alone does not explain it. A scratch copy of the preset run at tt
(build/scratch/corelag_tt) switches the DAC from code 26 to 28 at cycle 10 with the preset still
closed, so vc rises by 57 mV with the preset's time constant of about 32 ns and the loop stays
open. Fitted to vc in the same way, the core's delay gives 3.5 and 3.5 ns, as the model's own
record does. The bias nodes give 1.75 ns for pref, 2.0 and 2.0 ns for vbn, 3.5 and 3.5 ns for vbp,
3.0 and 2.25 ns for pcas and 1.75 and 1.5 ns for ipump. The bias deck's short line at the tt lock
(band 0, vc 0.735 to 0.785 V, scratch bias_tt_076) gives 2.9 and 2.3 ns against 2.9 and 1.8 ns at
0.80 to 0.85 V. So with the loop open the line in the core follows vc about as the model says, and
the slower ring of the closed loop has not been traced. The pump's current, which follows vc
through ipump with its own lag and which the model takes as static, is one candidate.

The figure is very sensitive to the model's lag. With only the tt model's lags changed (CI tables, tt27
record), vc_error_pct was:

| BIAS_TAU1_PS, BIAS_TAU2_PS | 3000, 1700 | 3600, 2600 | 4000, 3000 | 5000, 2000 | 6000, 1000 |
|---|---|---|---|---|---|
| vc_error_pct | 23.2 % | 20.4 % | 7.8 % | 8.0 % | 30.9 % |

Such a spread means the figure follows the phase of the ring after the step more than the model's
linear response. We have not changed the model's lags, because the open-loop measurement above does
not support a longer one.

The slower ring comes from the sampler instead. Near its threshold it turns 430 to 530 ps after
ref_buf at tt, after the pump's pulses, so in the cycle where pd_late turns the extra charge still
carries the old decision or none. The model turned it 100 ps after ref_buf, ahead of its pulses.
With both delays measured on the detector deck the model rings as the transistors do
(doc/failures/model-decision-timing.md).
