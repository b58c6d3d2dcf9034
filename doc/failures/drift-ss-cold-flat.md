# Drift bench at ss: flat band 0 at -40 C

On the merged line (coupled cell, bias on vddl with the start-up branch) the drift bench at ss
stopped in its table of the corner temperatures: model.line_table refused band 0 at -40 C because
its delay does not fall with vc (run z_drift_ss). The short line read 0.488 ns at 0.4 V and
0.487 ns at 0.5 V, then 0.373, 0.260 and 0.132 ns up to 0.9 V. At 1.71 V and -40 C the converter
XMVI is still below threshold at 0.5 V, so the floor device alone sets the current there.

The lock points themselves are far from this region (band 0 locks at 500 MHz near 1.14 V at ss),
but the table tool needs a falling delay over the whole range to search it. Not repaired yet: the
floor current, or a table that starts where the delay starts to fall, are the two ways out. The
drift rows at ss stay on signoff/pending.

## What the point files show

The figures above do not come from the run's own point files. Read again with model.line_table's
line_delay, the z_drift_ss points of band 0 at -40 C give 7.340 and 7.067 ns at 0.4 and 0.5 V and
fall steeply up to 1.0 V (1.757 ns). The band goes flat at the top instead: 1.705, 1.704, 1.703
and 1.703 ns at 1.15, 1.176, 1.336 and 1.4 V, the last one 0.06 ps longer than the one before,
and that step is what the table tool refused.

An operating-point sweep of line_bias with the whole line held still (scratch biasop_b0.sp, ss,
1.71 V, band 0, schematic) shows why. At -40 C XMVI keeps rising from 161 to 305 uA between 1.05
and 1.4 V, but the vbn diode current only goes from 555 to 616 uA and ipump from 461 to 478 uA.
The vbn diode sits at 0.87 V at that current and vddl at 1.31 V, which leaves 0.43 V for the leg,
its cascode and the band switch. At 1.4 V the leg has 0.105 V across it against a vdsat of
0.317 V and the cascode 0.121 V against 0.450 V (scratch legop.sp), so both are in triode. At 27
and 125 C the vbn current still grows by 44 % and 69 % over the same span.

The lock points are well away from it. The same table gives band 0 at 500 MHz at 0.889, 0.891
and 0.989 V and band 2 at 250 MHz at 0.799, 0.754 and 0.706 V at -40, 27 and 125 C. At 0.89 V
and -40 C XMVI carries 88 uA at 0.36 V of overdrive and the floor device 8.8 uA, and the band 0
segment from 0.82 to 0.9 V falls by 345 ps.

## Fix

meas.drift now checks the slope only on the segment that holds each crossing and on its two
neighbours, and the drift bench writes its corner-temperature table with `--any-slope`. The
drift bench then gave 0.706 and 0.989 V at ss (a_drift_ss), and 0.758 / 0.790 V at tt and
0.804 / 0.962 V at ff (a_drift_tt, a_drift_ff), the same as before at those corners.
