# Line delay of isolated edges against a running line

The line table, like the line bench, times one edge from a settled operating point. A scratch
deck of the whole line at tt, band 0 and vc 0.9 V, clocked continuously at 562 MHz for 45 ns, gave
1.881 ns once settled (after about 25 ns) against 1.782 ns for an isolated edge. vddl fell from
1.456 to 1.371 V under the switching current, and vbp followed it.

The model therefore puts the lock vc at the top of the reference range lower than the transistor
loop does, where the line's gain is higher. This is still open: a table taken on a running line
would need a continuous clock at each point and about 25 ns to settle, over ten times the CPU of
the isolated edges. The agreement bench measures what the difference costs.
