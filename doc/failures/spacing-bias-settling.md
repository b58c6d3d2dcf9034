# Spacing bench: the search outran the line bias

The spacing and supply benches hold vc from a source and look for the vc at which the line delay
is one period. The first search took a secant step after each read, one cycle after the vc change.
At tt it read 2.311 ns at 0.731 V and then 2.333 ns at 0.839 V, so the delay seemed to rise with
vc and the search stopped on a wrong slope. A second version extrapolated each step's response
from three reads and oscillated with a period of about 12 cycles without settling (tt, 24 reads).

A scratch run at tt with vc stepped from 0.73 to 0.83 V showed why. The delay starts to move one
cycle after the step and is still 5 ps a cycle away from its end 18 ns later, because vbn and vbp
carry the gates of 17 x 14 tail units behind diodes that run at 2/7 of a tail (vbp settles with
about 8 ns). After the operating point the delay also creeps by about 40 ps over the first 15 ns:
the switching line pulls vddl down by 140 mV, which kicks the follower gate's 80 ns filter, and
vbp drifts by a few millivolts as the tails start to switch. Holding the follower gate at its
operating point for the first 6 ns took the 80 ns part away but left the vbp creep.

The search now reads the delay of every cycle and moves vc only when the delay has nearly stopped
(3 ps a cycle, or ten reads). It ends at a cycle that moves by 10 ps or less and either crosses
one period or lies within 15 ps of it. The spacing is taken between two cycles that straddle one
period, or from the last cycle scaled by T/D.

The first mismatch run with that rule (tt, seed 1) failed after 24 reads. The delay answers a move
one cycle late, so the read right after a move looked still and the search moved again, ran 80 ps
past one period and then crossed it at 14 ps a cycle, too fast to count. The search now waits four
reads after a move before it may move again.

In the 20-sample run on the repaired line (tt), sample 4 started 218 ps long and ran out of its 24
reads: the first move, sized with a slope guess of 1.25 D per volt, overshot to 1.89 ns, and the
later ones closed in slowly. The guess is now 2 D per volt and the search has 32 reads, and that
sample's deck then ended after 13 reads.

Each corner has a starting band and vc taken from its nominal run, so a nominal run ends within a
few reads, about 12 ns after the start. A mismatch sample can move the line delay by 80 ps at the
same vc (seed 1 at tt), which points at the bias block's own mismatch, since that shifts every tail
alike. Such a sample needs one or two moves: the first three samples of the first line at tt ended
after 12, 2 and 19 reads. The slow bias is the line's, and it also sets a pole
near the loop bandwidth (see line-bias-settling.md).

In this round the search was cut to fit the CI budget (doc/corners.md). It now reads first at
about 5 ns and moves a mismatch sample at once, aiming past the creep that the nominal run of the
corner showed. Sample 2 at tt then showed how slowly the bias follows a move of 32 mV: the delay
read 2086, 2076, 2034, 2008, 1994 and 1992 ps in the six cycles after it, so it barely moved for
two cycles and settled about 10 ns on. Samples still need one or two moves, because the line's
slope at one period differs from the nominal one by up to about 20 % from sample to sample (tt,
samples 1 and 2: -2.3 and -3.3 ns/V against -2.75 ns/V at the nominal point).


The first 20-sample run with this search (tt) lost sample 4 again. Its delay rose by about 65 ps
after the first read, where the nominal run rises by 15 ps, so the first move was too small, and
the slope measured from that move against the guessed creep came out at -1.41 ns/V. The next move
then overshot to 1.91 ns, the true slope of -3.5 ns/V fell outside the bounds around the wrong one,
and the search swung between 1.91 and 2.14 ns until it ran out of its 32 reads. A move's slope is
now measured only between two reads and bounded around the start's slope, and until one has been
measured the start's slope is scaled with the square of the delay. Sample 4 then ended after 20
reads, in 3.5 CPU minutes.
