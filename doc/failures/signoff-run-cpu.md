# Sign-off run over its CPU budget

CI aims at 45 minutes and 180 CPU minutes (240 at most) for `.ci/run` on 8 cores. The CI run of
ae3bceb took 77 minutes, and its bench runs add up to 420 minutes. The spacing bench's samples,
the model and agreement benches' repeated block decks and the loop bench's band search were cut
(README, CPU of each bench). What was tried and not taken:

| change | run | effect | taken |
|---|---|---|---|
| loop deck at ff with `gminsteps=0 srcsteps=0`, so that the operating point goes straight to the transient operating point | scratch deck build/scratch/opff/op_skip.sp, from z_loop_ff_500e6 | the transient operating point then fails with "timestep too small", because it starts from where source stepping left the nodes | no |
| loop deck at ff with the spacing deck's .ic on the divider and .nodeset on the taps (clk low) | scratch deck build/scratch/opff/op_nodeset.sp, then c_loop_ff_500e6 | dynamic gmin stepping converges (49 s of analysis against 243 s), and the 500 MHz point took 9.4 CPU minutes against 12.0 in the CI run, but on another operating point (the divider and pulse generator state differ by the full supply), and the loop then started 270.0 ps late against 256.3 ps and held 32 cycles against 37 (z_loop_ff_500e6) | no |
| agreement bench with the pump deck on the step's band alone and without boost (5 sweeps in place of 72) | not run | the model's pump table holds all 8 bands and 9 kinds, and tables.render refuses a partial one, so the bench would need a table format that marks a band as not measured | no |
| spacing search that moves on the settled delay predicted from three reads (Aitken) | reasoned on the CI samples' search logs | the ratio of successive changes is 0.75 to 1.2 just after a move, so the prediction is off by up to 100 ps; a fixed ratio of 0.6 from the sixth read is off by 10 to 40 ps | fixed ratio taken |

The operating point of the whole loop at ff costs about 4 minutes of the ff loop runs (243 s of
analysis time outside the transient in z_loop_ff_500e6, 171 s in z_loop_ff_250e6), where dynamic
gmin, true gmin and source stepping all fail before the transient operating point succeeds. A hint
that speeds it up must lead to the same operating point, or the loop's figures at ff move with it.
