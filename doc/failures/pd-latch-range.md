# Dead zone beyond -600 ps and an assist that added nothing

The pulse generator had an assist that gave the side chosen by the sampler (late) extra charge
for errors beyond about three gate delays, and its reset latch was held by delayed copies of
ref and ph so that the assist stayed off in the tail of the cycle. A scratch sweep at tt and
500 MHz (a scratch deck, the wide bench run through a scratch configuration, errors
from -900 to +900 ps) showed two faults:

- The charge was linear at 0.037 fC/ps from -500 to +500 ps with no change of slope, so the
  assist never added anything. Its window lies inside the main pulse of the same side, which
  already runs from the earlier edge to the reset.
- The charge fell to -0.04 fC at -700 ps and 0.6 fC at +900 ps. The delayed hold cleared the
  latch too late for the next earlier edge, so whole cycles were missed. The band search can
  start the loop at D = 0.67 T, an error of -667 ps at 500 MHz, so this was inside the start
  range.

The assist and the delayed copies are removed, and the latch is now held by ref and ph as the
input buffers give them. The range is then half a period less about three gate delays on both
sides. The late input of pulse_gen is left unconnected inside the cell.
