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
| loop deck at ff with `gminsteps=0` alone, so that source stepping starts at once | scratch `op` of the ff 250 MHz deck of the CI run of dda9746 (build/scratch/optest), then k_loop_ff250 and m_loop_ff500 | in dda9746 source stepping converges after both gmin steppings fail, and skipping them leaves every node the same to the last bit; the operating point took 21.0 and 36.6 s against 46.0 and 61.7 s at 250 and 500 MHz, and the time points up to the release are the same to the last bit | yes |
| supply deck at ff with `noopiter gminsteps=0`, so that source stepping, which fails, leaves the nodes where the transient operating point starts as before | scratch deck build/scratch/supop from the CI run of dda9746 | the first 59 time points of a 25 ps transient are the same to the last bit, in 69 s against 228 s of CPU, and the whole bench at ff took 3.4 against 3.8 CPU minutes with the same supply.txt to the last byte (m_supply_ff, b_supply_ff); with `srcsteps=0` as well the transient operating point started from other nodes and ended on another point (116 nodes apart by more than 1 mV, clk_div by the full supply) | the first |
| spacing search that moves on the settled delay predicted from three reads (Aitken) | reasoned on the CI samples' search logs | the ratio of successive changes is 0.75 to 1.2 just after a move, so the prediction is off by up to 100 ps; a fixed ratio of 0.6 from the sixth read is off by 10 to 40 ps | fixed ratio taken |

The operating point of the whole loop at ff costs about 4 minutes of the ff loop runs (243 s of
analysis time outside the transient in z_loop_ff_500e6, 171 s in z_loop_ff_250e6), where dynamic
gmin, true gmin and source stepping all fail before the transient operating point succeeds. A hint
that speeds it up must end on the same operating point, or the loop's figures at ff move with it.
On the tree of dda9746 source stepping converges on the loop deck at ff, after both gmin
steppings fail, so the loop bench now skips gmin stepping at ff and reaches the same point in
about half the time (loop-250-cpu.md).
