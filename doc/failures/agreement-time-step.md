# Agreement figures move with the time step

The agreement bench caps the transistor loop's time step at T/50, 40 ps at 500 MHz. That run
rejects a fifth to a quarter of its time points (1,324 of 6,162 at tt, 2,120 of 8,136 at ff), so
we tried the loop bench's 25 ps cap to save CPU. The CPU fell as expected, but both figures moved
far more than the step should allow:

| corner | step cap | vc_error_pct | bandwidth_fraction | time points (rejected) | iterations | run |
|---|---|---|---|---|---|---|
| tt | 40 ps | 26.25 | 0.0365 | 6,162 (1,324) | 31,681 | build/signoff/lc_agr_tt |
| tt | 25 ps | 9.09 | 0.0282 | 6,222 (1) | 31,575 | build/signoff/lc_agr_tt_s25 |
| ff | 40 ps | 32.71 | 0.0620 | 8,136 (2,120) | 46,906 | build/signoff/lc_agr_ff2 |
| ff | 25 ps | 46.85 | 0.0775 | 6,264 (26) | 36,771 | build/signoff/lc_agr_ff_s25 |

With the 40 ps cap the locked error at tt alternates by 4 to 9 ps from one cycle to the next
(-12.9, -5.6, -12.1, -3.0 ps before the step), and after the step vc moves faster than with the
25 ps cap (-5.08 against -4.51 mV three cycles after the step, -13.96 against -11.04 mV eight
cycles after it) and overshoots its settled change, which the 25 ps run does not. This is
the numerical scatter that the loop bench showed at 250 MHz with a T/50 step
(loop-250-scatter.md), here at 500 MHz. The model is the same in both runs, so the whole change
comes from the transistor loop.

The bench keeps the 40 ps cap, because a new cap moves both rows (at tt vc_error_pct would drop
below its 20 % limit) and needs a run at a smaller cap to show which figures have converged.

Open.
