# Phase spacing alternates between odd and even steps

The spacing bench misses the specification's 8 ps at every corner, and the errors alternate in
sign from one step to the next and grow along the line. The errors cancel in pairs, so the line's
total delay is right while the phases in between are not.

| line | corner | band, vc | step 0 | step 1 | step 13 | step 14 | worst |
|---|---|---|---|---|---|---|---|
| first line (main) | tt | 0, 0.857 V | +15.3 ps | -12.5 ps | -18.4 ps | +13.7 ps | 19.5 ps |
| first line (main) | ff | 2, 0.814 V | +13.9 ps | -13.0 ps | -44.2 ps | +39.4 ps | 44.2 ps |
| repaired line (523f963) | tt | 1, 0.841 V | +5.6 ps | -5.2 ps | -37.8 ps | +31.5 ps | 37.8 ps |
| repaired line (523f963) | ss | 0, 0.904 V | +2.5 ps | -3.1 ps | -11.7 ps | +14.1 ps | 14.1 ps |
| repaired line (523f963) | ff | 2, 0.809 V | -6.9 ps | +4.0 ps | +14.4 ps | -7.5 ps | 14.4 ps |
| repaired line and phase buffer (7f5d884) | tt | 1, 0.8434 V | +5.3 ps | -5.9 ps | -36.1 ps | +32.7 ps | 36.1 ps |
| repaired line and phase buffer (7f5d884) | ss | 0, 0.9027 V | +2.7 ps | -3.5 ps | -11.7 ps | +14.5 ps | 14.5 ps |
| repaired line and phase buffer (7f5d884) | ff | 2, 0.8105 V | -5.0 ps | +1.4 ps | +8.9 ps | -0.8 ps | 8.9 ps |

All rows are `signoff sim signoff/dll.toml spacing --corner C --samples 0` with dll_core after the
tap buffers went in. The first ff row used the earlier search, and the last three rows this
round's cheaper bench (doc/corners.md). Between the second and third groups of rows the phase
buffer lost its bare dummy node (pbuf-dummy-node.md) and the receiver's filter went from 71 to
108 pF. The ff figure fell from 14.4 to 8.9 ps, just above the specification's 8 ps, and the tt and
ss figures hardly moved (37.8 to 36.1 ps and 14.1 to 14.5 ps), though those runs also differ in vc
and in the bench. We have not run the two changes apart.

The line's own taps show the same pattern, so it does not come from the phase buffers. A scratch
run of the spacing deck with the first line at tt (vc 0.85 V, band 0) that saved the taps gave
differential crossing steps of 138.5, 119.8, 134.9 and 118.0 ps from t0 to t4. The common mode of
the taps alternated between about 0.63 and 0.69 V, and the skew between the rising and falling legs
of a tap grew from about 30 ps at t0 to about 80 ps at t16, with its sign alternating from tap to
tap. Each complementary cell inverts its input common mode, and an error that grows from tap to tap
means that the common-mode trim (two 0.42/4 um devices, about 1 uA) does not pull the odd and even
taps back to one crossing level. The wider pairs of the repaired line made it grow faster at tt.

Before the tap buffers, phase[15] also carried the detector, the pulse generator and a trim
sampler, which added a 28 ps step from phase[14] to phase[15] at tt (F5). That step is gone.

Attempts so far:

| change | run | worst error |
|---|---|---|
| tap buffers between the phases and the detector (F5) | spacing bench at tt, first line | 28 ps step at phase[15] gone, 19.5 ps left |
| wider cell pairs (the line repair, F1) | spacing bench, 523f963 | tt 37.8 ps, ss 14.1 ps, ff 14.4 ps |
| phase buffer without its bare dummy node, receiver filter at 108 pF | spacing bench, 7f5d884 | tt 36.1 ps, ss 14.5 ps, ff 8.9 ps |
| coupled cell: latch on its own tails, level sensed at the outputs (doc/delay_line.md) | spacing bench, runs cell_spacing_tt, _ss, _ff | tt 1.24 ps, ss 0.89 ps, ff 3.08 ps |

The first three did not touch the cause. The coupled cell did: its latch makes the two legs of a
cell switch together, so the leg skew no longer grows along the line, and spacing_corners is met
at every corner. spacing_mismatch is still open (doc/delay_line.md).
