# Model loop a whole cycle slower than the circuit

The first model took each edge's line delay from vc at the moment the edge entered the line. In
the model bench at tt (run model_tt3), the relock at 264 MHz with a -40 C step settled into a limit
cycle of -15 to +10 ps with a period of about 13 cycles, so it never stayed within 15 ps.

The pump acts at the ref_buf edge, a few hundred ps after the edge that the same reference edge
launches into the line. That edge then crosses nearly the whole line with the new vc, but the
model gave it the old one, so every correction reached the output a cycle late. With the sampler's
steered current acting as a fixed step each cycle, that delay turned into the limit cycle.

Each edge now takes its delay from vc at the middle of its flight. The tt run that followed
(model_tt4) relocked in 36 cycles at worst, and a run of loop_bench at band 0 and 500 MHz without
boost then held within -0.8 to +1.6 ps.
