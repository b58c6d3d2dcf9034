# Agreement bench: the transistor loop is too fast at tt and ss and rings at ff

The agreement bench's transistor loop (benches/loop.sp on every block, preset to the model's lock
code at 500 MHz and released without boost) gives a bandwidth from its step response of 0.070 of
the reference at tt and at ss (agree_tt2 and agree_ss1), against the specification's 0.05. The
model's own step response gives 0.084 and 0.073 on the same measurements, and its linear
bandwidth without boost is 0.113 to 0.133 over the bands (model bench), so the model agrees that
the unboosted loop is too fast for the row with today's pump current
(doc/failures/model-boosted-bandwidth.md).

At ff (agree_ff1 at commit 97d66cc and agree_ff2 at 888aa83, the same figures) the transistor loop
in band 2 holds a limit cycle of about -47 to +25 ps with a period of about 11 cycles from cycle
25 to the end of the run, and the 50 ps step is lost in it. The first run stopped with an error
when the rise could not be read, which took vc_error_pct down with it. The bench now prints
vc_error_pct and leaves bandwidth_fraction out with the reason on its log, so the row fails as not
measured instead of crashing the bench.

Open. The limit cycle and the bandwidth belong to the loop's pump and detector, and the model
reproduces neither the limit cycle nor the 30 mV higher lock point at ff.

## With the model's band scaled to the line in the core

Once the model's band was scaled to the line as the core runs it (doc/model.md), both loops lock
within 6 mV of each other at every corner, and the 30 mV higher lock point at ff is explained. With
the 40 ps cap vc_error_pct still came to 18.6, 30.9 and 30.0 % at tt, ss and ff (h_agr_tt,
h_agr_ss and h_agr_ff on commit a8c41f8). There the transistors at ss overshot their settled change
by 5 mV at cycles 63 and 64 and moved vc 1.26 times as far as the model in the first six cycles
after the step, and at ff they rang with a period of about 11 cycles.

Both went with the grid. With a 20 ps cap the same decks gave 5.3, 14.2 and 14.3 % (h_agr_tt_s20,
k_agr_ss and k_agr_ff), neither loop overshoots, and the transistors' step bandwidth is 0.024, 0.036
and 0.037 of the reference against the model's 0.021, 0.027 and 0.040. The row is met at every
corner, and what is left is the ss transistors' faster rise (4.3 mV ahead of the model at cycles 63
and 64) and settled changes 8 and 12 % apart at ss and ff.

Closed: met at tt, ss and ff with the 20 ps cap.
