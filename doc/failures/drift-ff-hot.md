# Drift at ff: band 7 too fast when hot

The drift bench at ff (`signoff sim signoff/dll.toml drift --corner ff`, the repaired line of
523f963, line table from model.line_table on its short line) gives no figure. The band search at
27 C keeps band 7 for 250 MHz (band 6 reads short of 4 ns at code 26) and band 2 for 500 MHz.
At 125 C band 7 reaches only 2.80 ns at 0.4 V, so 4 ns would need a vc below the control range.

| band 7 at ff 1.89 V | -40 C | 27 C | 125 C |
|---|---|---|---|
| vc 0.4 V | 8.17 ns | 6.73 ns | 2.80 ns |
| vc 0.5 V | 7.93 ns | 6.40 ns | 2.71 ns |

The delay at the bottom of the range falls by more than half from 27 to 125 C. At 0.4 V the lvt
converter (XMVI) is near or below its threshold, where its current rises steeply with temperature,
and the floor device sets the rest. The tt run shows the same direction on a smaller scale (lock vc
0.781 V at 27 C and 0.613 V at 125 C on band 5 at 250 MHz).

The bench now gives figures that fail the row in place of no figure. On the line of 7f5d884 with
the line table tool of 3411c3b (`signoff sim signoff/dll.toml drift --corner ff`, 3.2 CPU minutes)
the search again keeps bands 7 and 2, band 7 reaches only 2.801 ns at 0.4 V and 125 C, and that
point is given as 0 V, so drift_low reads 0 V and fails. The log names the point and the delay.
The other five points lie from 0.573 to 0.811 V.

This is open and belongs to the line bias, which is frozen in this round. The table comes from the
model's short line, not from a run of all sixteen cells.
