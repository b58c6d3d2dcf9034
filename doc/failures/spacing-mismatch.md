# Spacing with mismatch after the coupled cell

With the coupled cell the nominal spacing is 1.24, 0.89 and 3.08 ps at tt, ss and ff (runs
cell_spacing_tt, cell_spacing_ss, cell_spacing_ff), but mismatch samples at tt still miss the
specification's 8 ps. Run cell_spacing_mc, stopped after thirteen samples, gave 11.9, 6.4, 11.6,
17.4, 14.9, 14.4, 12.8, 15.7, 9.1, 14.3, 10.3 and 5.7 ps for samples 1 to 7 and 9 to 13. Sample 8
failed its operating point (doc/delay_line.md) and read 12.6 ps in a scratch copy with a nodeset.
The errors sit on single steps, not in the odd and even pattern of the old cell.

Sample 4 was rerun from its own deck and seed with the taps saved (build/scratch/mc4), and its
buffered steps came out within 0.1 ps of the sign-off run. Against the differential crossings of
t1 to t16, the phase buffers' delays spread from 211.7 to 232.8 ps (sigma 5.4 ps), while the
line's own steps have a sigma of 3.3 ps and a worst of 7.1 ps. The worst buffered steps, -16.7
and +17.7 ps, are both buffer delay steps on line steps below 1 ps.

So the phase buffer's mismatch is the first thing to reduce, and the line's 3.3 ps is the
second. Which devices of the cell set the line's share has not been measured. Candidates are
the latch (1.5/0.15 um NMOS, 0.23 um2 of gate, whose offset turns into leg skew) and the input
pairs. Twenty samples of fifteen steps need a sigma near 2.5 ps a step in all to stay inside
8 ps.
