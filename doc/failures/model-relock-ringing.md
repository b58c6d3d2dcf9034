# Relock takes 52 to 70 cycles

The model bench on the repaired line (`signoff sim signoff/dll.toml model`, model_tt1 at commit
3411c3b, model_ss1 and model_ff1 at 97d66cc) gives relock_cycles of 68 at tt, 70 at ss and 52 at
ff, against the specification's 40. Every cold start and relock run does lock in the end.

At tt the worst cases are the 251 MHz relock with a -40 C step and the 479 MHz relock with a
-40 C step. Rerun from the same build, the 251 MHz case at release phase 0 holds its 302 ps error
for 10 cycles after leaving standby (the pump waits for dll_ctrl's first decision) and then rings:
242, 40, -156, -191, -84, +47, +90, +27, -60, -91 ps and on, with a swing that falls by only about
a half every half period until cycle 53. The loop is too fast for its lags. With boost, the error
falls by beta = 0.90 of itself each cycle at 251 MHz (0.69 at 479 MHz), and the line sees vc
through the bias lags of 2.1 and 1.4 ns, 0.53 and 0.35 of a cycle at 251 MHz.

Three model-only trials at tt, with the pump table of model_tt1 scaled in a scratch copy of the
tables (every other parameter as measured):

| pump, boosted pump | relock_cycles | cold_start_cycles | bandwidth boosted, plain |
|---|---|---|---|
| as measured | 68 | 268 | 0.260, 0.130 |
| 0.5, 0.5 | 76 | 241 | 0.163, 0.049 |
| 0.3, 0.3 | 84 | 239 | 0.085, 0.024 |
| 0.3, 0.15 | 85 | 251 | 0.031, 0.024 |

A weaker pump ends the ringing (251 MHz at 0.3 and 0.15 relocks in 30 cycles with no overshoot)
but at 479 MHz the error then creeps from 132 ps to a static 23 ps and never gets within 15 ps.
Scaling the detector's offset charge with the pump as well made every 479 and 500 MHz run settle
18 ps early, because dll_analog takes the pulse gains and offset charge by the pulse current
between the two detector ramps, and a scaled pump leaves that range. These trials only say that
the pump's size alone does not bring relock under 40 cycles. A real change needs the pump and the
boost rule of dll_ctrl together, measured on transistors.

Fixed by the pump. With the pump at a sixth of ipump, its up side matched to the down side at
high vc (cp-headroom.md, third attempt) and the model's third detector ramp at the top of band 0,
relock is 28, 31 and 28 cycles at tt, ss and ff (signoff sim runs r_model_tt, r_model_ss and
r_model_ff on commit 2166b69's tree). The boost rule of dll_ctrl was not changed.
