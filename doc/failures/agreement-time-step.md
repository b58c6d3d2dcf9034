# Agreement figures move with the time step

The agreement bench caps the transistor loop's time step at T/50, 40 ps at 500 MHz. That run
rejects a fifth to a quarter of its time points (1,324 of 6,162 at tt, 2,120 of 8,136 at ff), so
we tried the loop bench's 25 ps cap to save CPU. The CPU fell as expected, but both figures moved
far more than the step should allow:

| corner | step cap | vc_error_pct | bandwidth_fraction | time points (rejected) | iterations | run |
|---|---|---|---|---|---|---|
| tt | 40 ps | 26.25 | 0.0365 | 6,162 (1,324) | 31,681 | build/signoff/lc_agr_tt |
| tt | 25 ps | 9.09 | 0.0282 | 6,222 (1) | 31,575 | build/signoff/lc_agr_tt_s25 |
| tt | 15 ps | 15.62 | 0.0327 | 9,755 (0) | 44,701 | build/scratch/agr_tt_s15 (the 25 ps deck with the cap changed, figures from its model) |
| ff | 40 ps | 32.71 | 0.0620 | 8,136 (2,120) | 46,906 | build/signoff/lc_agr_ff2 |
| ff | 25 ps | 46.85 | 0.0775 | 6,264 (26) | 36,771 | build/signoff/lc_agr_ff_s25 |

With the 40 ps cap the locked error at tt alternates by 4 to 9 ps from one cycle to the next
(-12.9, -5.6, -12.1, -3.0 ps before the step), and after the step vc moves faster than with the
25 ps cap (-5.08 against -4.51 mV three cycles after the step, -13.96 against -11.04 mV eight
cycles after it) and overshoots its settled change, which the 25 ps run does not. This is
the numerical scatter that the loop bench showed at 250 MHz with a T/50 step
(loop-250-scatter.md), here at 500 MHz. The model is the same in both runs, so the whole change
comes from the transistor loop.

The figures do not converge as the cap shrinks. At 15 ps the locked error at tt still dithers
by about 4 ps between cycles (-6 to -10 ps), the settled change is -16.67 mV against -15.35 mV at
25 ps, and vc_error_pct lands between the two other runs. A difference of a few percent of a
15 mV change is a fraction of a millivolt, so the row's figure is as sensitive to the cycle-level
dither and the time grid as to the loop's response.

The bench keeps the 40 ps cap, because a new cap moves both rows (at tt vc_error_pct falls below
its 20 % limit at 25 and 15 ps) and the figure needs a definition that is stable to the time step
first, for example the change averaged over pairs of cycles, or a larger step of the reference.

The deck now saves only the vectors that the bench reads (ref_buf, phase15, vc and the supply
current). This leaves the step control alone: the ff run kept its 8,136 time points, 2,120 of them
rejected, and its 49,421 iterations, and both figures stayed the same (c_agreement_ff against
a_agreement_ff).

## Pairs of cycles and a 20 ps cap

The bench now compares vc in means over pairs of cycles and scales the model's band to the line in
the core (doc/model.md). The pairs take out the loop's period-2 ripple
(loop-period-two-ripple.md), but not the grid's own error. With the same deck at tt, halving the
cap from 40 to 20 ps still moved the figure by 13 points:

| cap | vc_error_pct | bandwidth_fraction | time points (rejected) | loop analysis | bench CPU | run |
|---|---|---|---|---|---|---|
| 40 ps | 18.58 | 0.0220 | 7,692 (1,676) | 325 s | 8.4 min | h_agr_tt (commit a8c41f8) |
| 20 ps | 5.32 | 0.0244 | 9,345 (0) | 424 s | 10.1 min | h_agr_tt_s20 (a8c41f8, AGREEMENT_MAX_STEP_PS=20) |
| 10 ps | 7.92 | 0.0214 | 17,680 (0) | 627 s | 13.7 min | k_agr_tt_s10 (83c3370, AGREEMENT_MAX_STEP_PS=10) |

At 40 ps the transistors' vc overshot its settled change (-17.7 mV at cycles 69 and 70, then back
to -16.3 mV), and the locked error before the step wandered between -2 and -6 ps. At 20 ps the
response rises without overshoot to -16.1 mV, and the locked error alternates cleanly between about -8
and -4 ps, the period-2 ripple of the circuit. The line in the core read 2084.3 and 1996.6 ps at
40 ps against 2078.2 and 1994.3 ps at 20 ps, so the table's scale moved by 0.3 % only. The rest of the
change is in the loop's dynamics, most likely because with a 40 ps step the pump's pulses of about 180 ps are covered by
four or five points, and the charge that each puts into vc is not resolved.

The bench's cap is therefore a hundredth of the period (20 ps at 500 MHz). Halving it again to
10 ps moved vc_error_pct by 2.6 points (5.3 to 7.9 %), the transistors' settled change by 6 %
(-16.1 to -15.1 mV) and the line in the core at the preset by 0.1 % (2078.2 to 2076.4 ps). At
10 ps the locked error alternates between -7.0 and -3.1 ps, the same ripple as at 20 ps.

