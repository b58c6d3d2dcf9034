# A reference phase step leaves a delay-locked loop no settled change

The agreement and bandwidth runs first moved the reference edges by 50 ps. In the model at band
0 and 500 MHz the 360-degree edge was 47 ps early for one cycle and back within 1 ps the next,
and vc returned to its value before the step. The step passes down the line with the reference,
so the loop has nothing to correct after the edge that was in flight, and the "settled change"
that the agreement row divides by is zero.

Both benches now lengthen the reference period by 50 ps instead, which leaves a 50 ps error every
cycle until vc has moved the line by 50 ps. This is our reading of the specification's phase
step and is said so in doc/model.md.
