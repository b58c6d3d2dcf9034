# Dummy on small tails

The dummy cell on t16 gives t16 the input load of a next cell, and it ran on the full 20-unit
tails with its latch and level trim although its outputs drive only 2 fF. We tried a dummy of the
cell's input pairs alone (6/0.15 um lvt NMOS, 12/0.35 um lvt PMOS) on a few tail units, with no
latch and no trim. Cell 16's own resistors and trim still close its level loop on t16. It was
dropped: 4 units leave t16 alone but send the line bench's operating point at ff to the false
point, and 2 units move t16.

| dummy | step 14 (phase14 to phase15), spacing bench at tt | line bench at ff |
|---|---|---|
| delay_cell | 0.83 ps (b0_spacing_tt) | met (z_line_ff) |
| 4 units | +0.04 ps against the full dummy, with the input cell of input-cell.md in both (0.391 ps in s2_spacing_tt, 0.428 ps in d3_spacing_tt) | no figure: false operating point, vddl 0.61 V (d4_line_ff) |
| 2 units | -2.63 ps (d5_spacing_tt) | range and overlap rows met (d5_line_ff) |

The 4-unit dummy saved 57 uA on the line_bias pin at a 2 ns clock (3.721 against 3.778 mA in
scratch copies of the line bench's skew run, band 1, vc 0.9 V, tt, pw_dm_tt and pw_in_tt, both
with the input cell), about 0.10 mW. In the same runs the mean levels of t14, t15 and t16 were
685.0, 684.2 and 685.4 mV against 684.2, 683.4 and 683.5 mV, so cell 16's trim still held t16
with the other taps. The spacing bench at ff with it on the plain line gave 2.20 ps
(d4_spacing_ff, 2.70 ps in z_spacing_ff).

The false point is the one of line-ff-bias-start.md. Scratch operating points of the line
bench's deck at ff with the dummy on 2, 3, 4, 5, 6 and 8 units (runs od_N_ff) converged only for
2 units, and the 4-unit point matched d4_line_ff (vddl 0.607 V). On 2 units the dummy's outputs
swing too slowly for the Miller charge that t16 sees to stay that of a real cell, and the last
step came out 3.5 ps shorter.

A dummy on 4 units can come back once the line bench's operating point at ff no longer turns
on small changes to its blocks.
