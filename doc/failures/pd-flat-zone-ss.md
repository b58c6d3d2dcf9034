# Flat step on the early side at ss

pd_no_flat_zone reads 0.240 at ss with the resized sampler (b_pdcp_ss; 0.215 before, z_pdcp_ss)
against 0.25. The smallest step of the low current's curve is 0.033 fC between -6 and -4 ps,
and the mean change over -20 to +20 ps is 0.137 fC because it carries the sampler's step of
1.76 fC, so the row needs 0.034 fC. The steps far from zero are about 0.05 fC.

## What was measured

Scratch decks of the bench's circuit at ss (build/scratch/pd, vc 0.9 V, 98 uA of ipump,
schematic) read the charge over the same third cycle.

| error | bench (b_pdcp_ss) | scratch, bench tolerances | scratch, reltol 1e-4 and 0.25 ps steps | scratch, late held at 0 V |
|---|---|---|---|---|
| -12 ps | -0.7145 fC | -0.7101 fC | | -0.7104 fC |
| -10 ps | -0.6614 fC | -0.6628 fC | | -0.6627 fC |
| -8 ps | -0.6117 fC | -0.6113 fC | -0.6134 fC | -0.6116 fC |
| -6 ps | -0.5612 fC | -0.5687 fC | -0.5640 fC | -0.5684 fC |
| -4 ps | -0.5283 fC | -0.5379 fC | -0.5276 fC | -0.5264 fC |
| -3 ps | | -0.4933 fC | -0.4952 fC | |
| -2 ps | -0.4841 fC | -0.4968 fC | -0.4876 fC | -0.4769 fC |

Runs of one circuit at the bench's tolerances differ by up to 0.01 fC at the same point (-0.5379
and -0.5293 fC at -4 ps in two scratch runs that only saved other vectors), and 1 ps steps are
not even monotonic there (-0.4933 fC at -3 ps, -0.4968 fC at -2 ps). So part of the flat step is
the scatter of the bench's charge read. With tighter tolerances the steps from -8 to -4 ps are
still 0.049 and 0.036 fC, and from -8 to -2 ps the slope is about 0.041 fC a step, against 0.05 fC
from -20 to -8 ps. With the sampler's output replaced by a source at 0 V the steps from -8 to -2
ps read 0.043, 0.042 and 0.050 fC, a slope of 0.045 fC a step, inside the same scatter.

At the gate level the switch windows stay linear (waveforms at -8, -4 and -2 ps): the up window
less the dn window is -10.45, -6.22 and -4.11 ps. Both pulses end 1.6 ps later at -4 ps than at
-8 ps, since the later-edge detection (nor2 and nand2 on refi and phi) slows as the two edges
close in. The main up and down charges cancel that shift, but the extra charge flows on one side
only, and its window grows from 178.2 ps at -8 ps to 179.2 ps at -4 ps and 179.8 ps at -2 ps.
At 5.5 uA of extra down current that is about 0.003 fC a step, a third of the 0.009 fC by which
the slope near zero falls short. The rest comes from the pump's side of the switches and has not
been traced further. The sampler did not cause it: its
output stays within 3 mV of ground through the pulses at all three errors.

Not fixed. A tighter solver on the bench's charge transients would take out the scatter, but the
bench is already over its time (pdcp_time on signoff/pending).
