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
within 5 mV of each other at every corner, and vc_error_pct came to 18.6, 30.9 and 30.0 % at tt, ss
and ff (h_agr_tt, h_agr_ss and h_agr_ff on commit a8c41f8). The higher lock point at ff is
explained and gone. What is left is dynamic and belongs to the pump and detector representation:

| corner | transistors | model |
|---|---|---|
| ss, step bandwidth | 0.049 | 0.026 |
| ss, vc change at cycles 57 and 58 | -18.6 mV | -14.7 mV |
| ss, deepest pair against the settled change | -30.8 against -25.6 mV | no overshoot |
| ff, vc change at cycles 61 and 62, then 67 and 68 | -12.6, then -9.0 mV | -10.7, then -12.3 mV |

At ss the transistors move vc about 1.26 times as far as the model in the first six cycles after
the step, while the error is near -50 ps. Read from the transistors' vc record (the change from one
cycle to the next times LOOP_CAP_FF, 5138 fF), their charge a cycle falls from -2.6 fC at -7 ps to
about -19 fC at -50 ps, about 0.38 fC per ps. The model's down side at that current gives about
0.30 fC per ps (RAMP_HIGH_UA 88 uA times PULSE_DN_GAIN_HIGH 3.35, from the same run). The
pulse gains were fitted over -30 to +30 ps only, so the pump's charge at larger errors is not
measured. At ff the transistor loop
rings with a period of about 11 cycles before and after the step, and the model settles without
it. A detector ramp out to -60 ps at the ss lock point would show whether the pulse gain grows past
the fitted range.

Open.

