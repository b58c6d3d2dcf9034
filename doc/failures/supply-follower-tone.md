# Supply tone: vddl follower at the edge of saturation

The supply bench misses the specification's 16 ps of deterministic jitter at every corner on the
repaired line (35.1, 28.1 and 38.0 ps at tt, ss and ff, doc/corners.md). Before the line repair
the same bench gave 15.3 ps at tt.

`make supply-rails SUPPLY_CORNERS=tt` on the repaired line (523f963) put the tone on the line_bias
pin alone and gave 29.9 ps, most of the 34.9 ps that all four pins gave in the same job. The same
runs with this round's bench on the line of 7f5d884 gave 29.4 ps on the line_bias pin, 10.5 ps on
the phase buffers, and 4.4 and 4.6 ps on the receiver and the other blocks, against 4.3 ps with no
tone at all (doc/corners.md).

The likely cause is the native follower (XMF) that makes vddl. A probe run of the spacing deck at
tt (band 1, vc 0.8434 V, 14 ns) put its gate at 1.762 V and vddl at 1.452 V once the line was
switching, so vds is about 0.35 V against a vgs of about 0.31 V. With the native threshold near
zero that is the edge of saturation, where the drain passes the tone to vddl. The first line kept
the gate about 0.1 V below vdd for this reason (line-follower-triode.md). Note that the AC run of
line_bias alone in doc/delay_line.md gives 10x attenuation at tt with a steady 2 mA load and vddl
at the same 1.45 V, which the 29.4 ps does not square with. We have not yet found out why, nor
separated the follower's share from the cells' own sensitivity to vddl.

Attempts so far:

| attempt | run | result |
|---|---|---|
| receiver supply filter 7 pF, then 36, 71 and 108 pF | rx bench at tt (rx-supply-tone.md) | receiver share from 12.5 to 1.31 ps, row unchanged |
| tone on one rail at a time | `make supply-rails` at tt, first line, 523f963 and 7f5d884 | line_bias pin 12.0, 29.9 and 29.4 ps |
| follower gate 0.1 V below vdd, longer follower, 20 pF on vddl | AC run of line_bias alone on the first line (line-follower-triode.md) | 9.7x attenuation at tt, supply row 15.3 ps |

This is open. The fix belongs to line_bias, which is frozen in this round: a lower follower gate
brings the follower back into saturation but takes headroom from the cells, so the line's range
rows must be rerun with it.
