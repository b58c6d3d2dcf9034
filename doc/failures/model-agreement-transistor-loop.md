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
