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

## Cause and fix

A 10 mV gate source on one device at a time, in scratch decks of one buffer and of a short line
driven by saved taps of the nominal tt lock point (build/scratch/sens), gave each device's
delay in ps/mV. Times the kit's Vt sigma for its size, the buffer's rising delay came to 3.19 ps
by root sum of squares, and thirty mismatched buffers on the same ideal taps gave a sigma of
3.38 ps. Two causes stood out:

- The buffer's small standard nfets. The kit scales a standard nfet's Vt offset by a factor of
  3 to 4 below 1 um, so XM8 (0.6/0.15 um, 35 mV) gave 2.4 ps and XMx4 (0.42/0.15 um, 55 mV)
  1.2 ps. With XM6, XM8, XM10 and XM12 lvt at the same size and XMx2 and XMx4 lvt at
  0.42/0.25 um, the sum is 1.90 ps and the thirty buffers give 2.03 ps, at 128.5 against
  129.3 uW each.
- The cell tails written with m=20. The kit draws one offset for each instance and ignores m,
  so the twenty fingers of XMTN shared a 4.0 mV sigma and gave 1.05 ps of the cell's 1.50 ps
  step sigma, with XMTP another 0.47 ps. Written with nf=20 the drawn device averages to 0.8 and
  1.6 mV, and the cell's step sigma is 0.98 ps. In a scratch operating point of thirty
  mismatched transistors of each kind, 5/0.25 um with m=20 gave a current sigma of 4.5 %, one
  5/0.25 um finger 4.8 % and one 100/0.25 um device 1.0 %.

After both changes the twenty samples give 3.23 to 7.73 ps (m3b_spacing_mc), so the row is met,
with the tables in delay_line.md (Mismatch sources). The input devices of the buffer and of the
cell and the buffer's output pfet now set most of what is left, and each of them only improves
with area that loads the taps or b.

Further samples on seeds 21 to 60 later found steps beyond 8 ps, and the buffer was sized again
(spacing-mismatch-tail.md).
