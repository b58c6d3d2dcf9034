# Detector deck: the pulse gains depend on the time step

The detector deck integrates the current into the held vc over each cycle from the samples that
ngspice writes, with the time step capped at 10 ps. Scratch reruns of the deck of the model bench
run at tt (model_tt1, commit 3411c3b) with other caps gave these fits:

| cap | PULSE_UP_GAIN_HIGH | PULSE_DN_GAIN_HIGH | PULSE_UP_GAIN_LOW | OFFSET_CHARGE_HIGH_FC | CPU |
|---|---|---|---|---|---|
| 5 ps | 2.250 | 1.713 | 2.137 | -8.87 | 109 s |
| 10 ps (the bench) | 2.353 | 1.792 | 2.272 | -9.19 | 72 s wall in the bench |
| 20 ps | 3.137 | 1.987 | 3.013 | -24.09 | 38 s |

The sampler threshold and t0 move by under 2 ps. The gains at 10 ps are 5 to 6 % above those at
5 ps, so the model's pulse charge, and with it its loop gain, is a few percent high at every
corner. The cause is that the current into vc comes in spikes of a few ps at each switch edge,
which a sampled record at a coarse step misses or counts twice.

This is open. Integrating the charge inside ngspice (a zero-volt source into a capacitor, or the
integral function over each cycle) would take the step out of the figure. We kept 10 ps, because 5
ps costs 40 s more CPU at tt in a bench that is already over its budget.
