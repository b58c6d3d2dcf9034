# Coupling the two legs of the delay cell

The old cell passed a skew between its legs on to the next cell inverted and slightly larger.
The table below gives the line as a whole (band 1 at tt, vc 0.85 V, 2 ns clock, phase buffers on
every tap), with err the worst buffered step from t2 to t16 against their mean and skew t4 the
change of the leg skew at t4 when clkb's source is 20 ps late. A skew that goes from -23 ps at
t0 to +25, -30, +26 and -31 ps at t4 is a gain of about -1.1 a cell, and the level trim, which
senses the inputs and trims the same cell, makes it no smaller.

All runs are scratch decks of the line and line_bias on the schematic (build/scratch, made by
mk.py from one cell file each, runs `<name>_tt` and `<name>s_tt` with the skew), one process at
a time. ibias is the mean current of the line_bias pin over the last two clock periods.

| cell | D | err rise / fall | skew t4 | ibias |
|---|---|---|---|---|
| old cell (base) | 1.80 ns | 31.8 / 44.3 ps | -31.3 ps | 2.71 mA |
| trim of 2 tail units, no latch (d1) | 1.93 ns | 37.1 / 47.9 ps | | 3.76 mA |
| 16 PMOS tail units, no latch (d2) | 1.79 ns | 32.8 / 44.1 ps | | 2.75 mA |
| latch on the input pairs' tails, 0.42/0.15 and 0.84/0.35 um (c1) | 2.23 ns | 24.0 / 30.0 ps | | 2.98 mA |
| latch on the input pairs' tails, 1/0.15 and 2/0.35 um, trim of 2 units (a1) | 2.75 ns | 5.8 / 7.8 ps | -13.6 ps | 4.11 mA |
| latch on the input pairs' tails, 1.5/0.15 and 3/0.35 um, trim of 1/4 unit (e2) | 2.97 ns | 3.2 / 4.7 ps | -8.5 ps | 3.54 mA |
| 20 fF MIM from each input to the same-phase output, no latch (g1) | 2.80 ns | 15.2 / 15.2 ps | -8.0 ps | 3.12 mA |
| 40 fF MIM, no latch (g2) | 3.39 ns | 32.7 / 33.2 ps | -2.8 ps | 3.36 mA |
| latch 1.5/0.15 and 3/0.35 um on its own 4-unit tails, 14-unit tails (f1) | 2.86 ns | 3.9 / 4.6 ps | -2.3 ps | 3.68 mA |
| latch 1.5/0.15 and 3/0.35 um on its own 4-unit tails, 20-unit tails (k2) | 2.13 ns | 3.9 / 4.7 ps | -4.6 ps | 3.63 mA |
| latch 2/0.15 and 4/0.35 um on its own 6-unit tails, 20-unit tails (k3) | 2.38 ns | 2.6 / 2.8 ps | -1.4 ps | 3.88 mA |

A latch on the input pairs' tails holds the old state with its gate at a rail while the input
pair takes over with its gate near mid swing, so it takes a large share of the starved tail
current at the start of every edge. The cell slowed by half before the skew gain fell to about
0.85 a cell. On tails of its own the latch can take no more than its own units, and the same
slowdown bought a gain near 0.6. The trim does nothing for the skew, because the mean level of
the outputs moves by only about 10 mV for 30 ps of skew (cell 5 of a1: sensed level 0.699 V
against 0.709 V for vddl/2).

k3 meets the skew target but is too slow at the top of band 0: at ss, vc 1.4 V and band 0 the
line reads 2.01 ns (k3b_ss), and 1.94 ns with 24-unit tails (k4b_ss), against the 2.0 ns of
range_500mhz. k2 reads 1.87 ns there (k2b_ss). k2 became the cell, and it misses skew_gain
(line bench, doc/delay_line.md). A second latch in the input cell alone, outside the counted
span, met skew_gain at 1.06, 1.06 and 1.22 ps with the range rows kept (s2_line_tt, s2_line_ss,
s2_line_ff), but took spacing_corners at ff to 8.75 ps (s3_spacing_ff), so it is not in the
design either (input-cell.md).

Every coupled cell costs current. At the same line delay (1.96 ns, band 1, tt, 500 MHz clock)
the line_bias pin draws 3.84 mA with k2 against 2.51 mA with the old cell (pw_new_tt at
vc 0.92 V and pw_base_tt at vc 0.78 V), and ipump is 468 uA against 323 uA. In cell 5 of k2 the
main tails average 123 uA, the latch tails 20 uA and the two trim units 4 and 6 uA
(pm_tt, 0 V sources in series with each tail). Without the trim units the pin draws 3.65 mA with
the same err and skew (v1_tt).
