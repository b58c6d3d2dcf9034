# Model agreement at ff after the phase buffer was resized

With the phase buffer sized for the mismatch of its rising edge (spacing-mismatch-tail.md), the
CI run of 9d06455 read model_agreement at 16.34, 9.96 and 28.62 % at tt, ss and ff, against 11.6,
11.3 and 19.9 % in the CI run of 2f58860. The row allows 20 %.

## What was measured

- The agreement bench at ff on the earlier buffer (scratch old_agr_ff, tree of a362d7f) read
  19.87 %. Every model parameter that the bench prints (detector, pump, bias, DAC, loop
  capacitance) is the same in both runs to the last digit, and the line table differs by 0.2 %,
  the tap load of the lvt input nfets.
- In both runs the transistor loop is still drifting when the step comes. The bench's settling
  check allows 5 ps between the mean errors of the two windows of 16 cycles before the step, and
  the runs read +4.8 then +1.8 ps (earlier buffer) and +7.4 then +3.5 ps (present buffer).
- Both loops carry a locked ring of 15 to 20 cycles with about 1.5 mV of vc on an 11 mV step. The
  present record has the transistors' vc 1.6 mV behind the model in the first pair of cycles
  and 3.1 mV ahead at cycles 73 and 74, where the two rings are out of phase.
- The model alone, released at cycles 4 to 12 in place of 8 and compared with the same transistor
  record (scratch agr_phase, the bench's own response and comparison code), reads 21 to 34 %
  against the present record and 11 to 20 % against the earlier buffer's.

So at ff the figure turns on where each loop's ring stands at the step, and on a transistor loop
that has not finished settling. The present buffer moved the transistor loop's ring, and the
model's does not follow it.

## Attempt

The buffer with the cross-coupled nfets of x and y at 0.42/0.15 um weights the legs 0.59 and
0.44, as the earlier buffer did (0.57 and 0.44), so that ref_buf and phase15 sit as before on
taps of different leg skew. Its spacing met both rows (2.69 to 5.48 ps and 2.74 to 5.85 ps, run
w1_mc), but the agreement bench at ff gave no figure, because the transistor loop had not settled
(+8.3 then +2.7 ps, run w1_agr_ff). It is not in the design.

## Open

The row stands on signoff/pending at ff. A settled transistor loop needs more cycles before the
step, which the bench's CPU budget does not hold at present, and a comparison that does not turn on
the ring's phase needs either a transistor run without the step or a model started from the
transistors' state at the step. Neither has been built.
