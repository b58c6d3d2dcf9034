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
