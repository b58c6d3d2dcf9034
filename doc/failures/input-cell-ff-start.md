# Input cell: the line bench's operating point at ff

The input cell adds a second latch on t0p/t0n with its own tails. Most sizes of that latch moved
the line bench's first operating point at ff (band 0, vc 0.4 V) onto the false point of
failures/line-ff-bias-start.md and failures/line-ff-op-trimmed-bias.md: dynamic gmin stepping
fails, true gmin stepping stops with vddl at 0.60 V, vbn near 0 and clk at 0.93 V and reports
success, and the line_bias pin draws 0.29 A there. The transient does not recover from it. In the
first size we tried (a4, a latch of 6/0.15 and 12/0.35 um on 16-unit tails) vddl rose to 1.69 V
and stayed there with vbn starved, so no tap switched after t1 and the skew runs had no edges to
read (scratch run s_a4_ff). The same latch gave 0.22 ps at t4 at tt and 0.24 ps at ss
(s_a4_tt, s_a4_ss).

We scanned the second latch with scratch operating points of the bench's deck (op_*.sp, build/scratch,
the bench's nodeset and shunt, signoff's ngspice settings, runs o_NAME_ff). W is the second
latch's NMOS width at 0.15 um, with a PMOS of twice the width at 0.35 um, and units are its tail
units on vbn and on vbp.

| W (um) | units | operating point at ff |
|---|---|---|
| 1.5 | 4 | false point |
| 3 | 6 | converged |
| 3 | 8 | false point (also at tt, skew run s_b2_tt) |
| 3 | 10, 12 | false point |
| 3.75 | 6, 8, 10 | false point |
| 4.5 | 6 | converged |
| 4.5 | 7, 8, 10, 12 | false point |
| 4.5 | 16 | converged |
| 5.25 | 6 | converged |
| 5.25 | 12 | false point |
| 6 | 6, 8, 10, 12, 16 | false point |
| 6 | 7 | converged |
| 6.75 | 12 | false point |
| 7.5 | 6, 8, 10, 12 | false point |
| 9 | 6, 10, 12 | converged |
| 9 | 8 | false point |
| 12 | 8 | false point |

There is no trend in size or current, so the outcome is a matter of the solver's path, as it
was for the trimmed bias. A node set on vddl (1.5 V) sent even the present line to the false
point, and 2000 Newton iterations in place of 100 did not converge either. Without gmin stepping
(`gminsteps=0`) the run went to source stepping and the transient operating point and gave no
answer within four minutes.

The cell keeps the 4.5/0.15 um latch on 6 units, which converged in the scratch deck and in the
line bench itself (s2_line_ff), and whose tails leave the input pairs twice the latch's current.
Any other change to a block in the line bench's deck can still move this point, and the loop,
spacing, supply, drift and model benches at ff have not been run on the input cell.
