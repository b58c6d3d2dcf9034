# Line bench at ff: the operating point with the trimmed bias

These line_bias changes stay on the branch pwr and are not in the design, so the power row is still missed (signoff/pending).

The line bench takes its operating point in band 0 at vc 0.4 V, and at ff that point has only
converged by dynamic gmin stepping, with a 10 Gohm shunt on every node (failures/line-ff-bias-start.md).
After the bias trim it failed again. On 028db5e (everything halved) the ff run stopped in its post
(p1_line_ff): dynamic gmin stepping failed, and true gmin stepping ended on a point with vddl at
0.61 V, vbn at 2 mV, both legs of t0 near 0.2 V and the band and pdn inverters of the bench at
0.70 V, which is no solution of the circuit.

Scratch operating points of the same deck (ffb_* from p3_line_ff's run.sp, ff, band 0, vc 0.4 V,
with the bench's own ngspice start-up file) showed that the outcome turns on small changes that
leave the bias's DC state at band 0 where it was. Scratch runs without that start-up file gave
other outcomes and were no guide.

| line_bias (vbn side half, ipump side a quarter) | Newton start |
|---|---|
| the old bias, for comparison | converged |
| vbp branch at 6 units (9cbcefa) | false point |
| the same with vddl, vbn and vbp in the nodeset | false point |
| the same with the line bench's old pump stand-in | false point |
| vbp branch at 8 units | false point |
| vbp branch at 5 units | converged |
| band 7 on 16 and 14 cascode units in place of 11 and 10 | false point |
| band 2's ipump cascode at 34 units in place of 33 | false point |
| band 3's ipump cascode at 25 units in place of 24 | converged |
| band 6's ipump cascode at 13 units in place of 12 | converged |

With gmin stepping turned off (`gminsteps=0`), or with 50 gmin steps, the operating point went
through source stepping, which failed, to the transient operating point, and that ran for over
ten minutes without an answer (scratch ffb_g0 and ffb_g50, and the bench run p2_line_ff on
d4310a6, stopped after 15 CPU minutes in band 0).

The bias now rounds band 3's ipump cascode up to 25 units (24.5 exact), which converged. This is
not a fix: any change to a block in the line bench's deck can move the start again, and the other
benches at ff (loop, spacing, supply, drift, model) have not been checked for the same point on
this bias.
