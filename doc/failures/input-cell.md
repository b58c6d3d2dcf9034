# Input cell with a second latch

skew_gain reads the leg skew at t4 from 20 ps injected at clk/clkb, so it passes through cell 0,
while the range rows read t0 to t16, the spacing rows start at phase0 (the buffer of t1) and the
loop locks t16 to t0 through ref_buf. We gave cell 0 alone a much stronger leg coupling: an input
cell made of delay_cell and a second cross-coupled pair on its outputs, 4.5/0.15 um lvt NMOS and
9/0.35 um lvt PMOS (three times the cell's latch) on 6 tail units of its own on vbn and vbp.

It met skew_gain and kept the range rows, but it took spacing_corners at ff from 2.70 ps to
8.75 ps, past the 8 ps limit, so it was taken out again.

| run (schematic) | skew_gain | range_500mhz | range_250mhz | band_overlap |
|---|---|---|---|---|
| z_line_tt, z_line_ss, z_line_ff (plain cell 0) | 3.68, 3.71, 4.15 ps | 1.371, 1.896, 0.987 ns | 11.19, 11.19, 9.73 ns | 78.9, 78.9, 78.1 % |
| s2_line_tt, s2_line_ss, s2_line_ff (input cell) | 1.06, 1.06, 1.22 ps | 1.376, 1.902, 0.990 ns | 11.30, 11.41, 9.66 ns | 79.4, 78.1, 78.9 % |
| s3_line_tt, s3_line_ss, s3_line_ff (input cell and the small dummy of dummy-cell-tails.md) | 1.03, 1.09, 1.31 ps | 1.374, 1.899, 0.988 ns | 11.43, 11.52, 9.76 ns | 79.1, 78.0, 79.2 % |

In scratch copies of the line bench's skew run that save the inner taps (tt, runs s_base_tt and
s_r1_tt), the injected skew left -17.9, +13.1, -8.3 and -3.7 ps at t0, t1, t2 and t4 with the
plain cell 0 and -6.9, +3.3, -2.3 and -1.1 ps with the input cell, on rising edges. The second
latch drew 106 uA more on the line_bias pin at a 2 ns clock (3.778 against 3.672 mA, pw_in_tt and
pw_base_tt).

The spacing bench's nominal runs (`--samples 0`) show the cost:

| corner | plain cell 0 | input cell |
|---|---|---|
| tt | 1.28 ps, step 2 (b0_spacing_tt) | 1.54 ps, step 9 (s2_spacing_tt), 1.37 ps with the small dummy (d3_spacing_tt) |
| ff | 2.70 ps (z_spacing_ff) | 8.75 ps, step 0 (s3_spacing_ff, with the small dummy) |

At ff the steps from phase0 on read -8.75, +5.72, -2.47, +4.82 and -0.36 ps, an alternating
error that dies out along the line. The small dummy of dummy-cell-tails.md on the plain line
gave 2.20 ps there (d4_spacing_ff), so the error comes from cell 0. A cell passes a leg skew on inverted at about 0.7 and adds its
own, so the taps of a long line settle on one leg skew, and a cell's delay depends on the skew
at its input. The input cell hands t0 to cell 1 with a skew far from that settled value, and the
taps swing about it for several cells. We have not measured the taps' skew in dll_core at ff to
confirm this. A second latch that leaves t0 at the settled skew (for example through the ratio of
its NMOS to its PMOS) might keep both rows, but it has not been tried.

## Operating point at ff

Most sizes of the second latch also moved the line bench's first operating point at ff (band 0,
vc 0.4 V) onto the false point of line-ff-bias-start.md and line-ff-op-trimmed-bias.md: dynamic
gmin stepping fails, true gmin stepping stops with vddl at 0.60 V, vbn near 0 and clk at 0.93 V
and reports success, and the line_bias pin draws 0.29 A there. The transient does not recover
from it. The first size we tried (a4, a latch of 6/0.15 and 12/0.35 um on 16-unit tails) left
vddl at 1.69 V with vbn starved, so no tap switched after t1 (scratch run s_a4_ff), although it
gave 0.22 ps at t4 at tt and 0.24 ps at ss (s_a4_tt, s_a4_ss).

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

The size above converged in the scratch deck and in the line bench (s2_line_ff, s3_line_ff).
