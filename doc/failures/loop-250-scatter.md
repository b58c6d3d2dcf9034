# Cycle-to-cycle scatter at 250 MHz was numerical

The first loop at tt and 250 MHz settled 15 to 35 ps early and its error scattered by about 15 ps
from cycle to cycle at constant vc. That bench limited the time step to T/50, 80 ps at 250 MHz,
against line edges of several hundred picoseconds that the edge crossings are interpolated on.

The loop bench now caps the step at 25 ps at every reference. At a quarter of the old step the
locked error at tt and 250 MHz moves smoothly from cycle to cycle and the mean offset is a few
picoseconds (doc/loop.md gives the runs), so the scatter came from the step and not from the
circuit. What remains at 250 MHz is a slow swing of the error, which is in loop-limit-cycle-lag.md.
