# Boost counts of the present line and a run too short at ss and 250 MHz

The loop bench drives cp_boost for as many reference cycles as dll_ctrl keeps it high in the
model's cold start at the same corner and reference. We read those counts again on the present
line with a probe on cp_boost and cp_en in the model bench's top, compiled against the tables that
the model bench built at each corner in the CI run of dda9746 (build/scratch/boost, cold starts at
50 % duty over 800 cycles, every start locked):

| corner | 500 MHz | 250 MHz | on the old line |
|---|---|---|---|
| tt | 40 | 40 | 48, 40 |
| ss | 64 | 40 | 56, 48 |
| ff | 32 | 40 | 24, 32 |

At ss and 500 MHz boost runs the whole eight clk_div cycles that ACQUIRE allows.

With these counts the run after the release was boost and 24 cycles, which is 64 cycles at every
250 MHz point. The ss point at 250 MHz then held 19 cycles (build/signoff/k_loop_ss250), against
26 in the CI run with 48 cycles of boost and 72 in all. The two runs are the same to the printed
0.001 ps up to cycle 39. The pull-in overshoots to -32.1 ps at cycle 33, as before, and boost ends
at cycle 40 with the error at -21.4 ps. Without boost the error comes back a little faster than
with it (-4.5 ps at cycle 50 against -8.4 ps in the CI run), which again points at the line's lag
behind vc rather than the pump current (loop-ss250-slow-tail.md). It is inside 15 ps from cycle 45
on, five cycles after boost ends, so 24 cycles after boost leave 19 held.

The run now goes on for 30 cycles after boost, which gives 70 cycles at 250 MHz and 70, 94 and 62
at tt, ss and ff at 500 MHz. The ff point at 250 MHz ran on that bench (build/signoff/k_loop_ff250)
and holds 46 of 70 cycles, the error being inside 15 ps from cycle 24.
