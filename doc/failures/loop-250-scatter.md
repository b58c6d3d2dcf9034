# Cycle-to-cycle scatter at 250 MHz was numerical

The first loop at tt and 250 MHz settled 15 to 35 ps early and its error scattered by about 15 ps
from cycle to cycle at constant vc. That bench limited the time step to T/50, 80 ps at 250 MHz,
against line edges of several hundred picoseconds that the edge crossings are interpolated on.

With the detector and pump of this branch, a scratch copy of the loop bench at tt and 250 MHz
(band 5, code 26, step cap T/50) still jumped by 10 to 25 ps between locked cycles at constant
vc, with a mean 9.4 ps early. The loop bench at 20 ps, a quarter of that step, and at 25 ps moves
by a few picoseconds a cycle and its mean is 2.9 ps, so the scatter came from the step and not
from the circuit. The bench now caps the step at 25 ps at every reference. What remains at 250 MHz is a slow swing of the error, which is in loop-limit-cycle-lag.md.
