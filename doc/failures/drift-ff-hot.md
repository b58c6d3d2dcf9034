# Drift at ff: band 7 too fast when hot

The drift bench at ff (`signoff sim signoff/dll.toml drift --corner ff`, the repaired line of
523f963, line table from model.line_table on its short line) gave no figure. The band search at
27 C kept band 7 for 250 MHz (band 6 read short of 4 ns at code 26) and band 2 for 500 MHz.
At 125 C band 7 reached only 2.80 ns at 0.4 V, so 4 ns would have needed a vc below the control
range.

| band 7 at ff 1.89 V | -40 C | 27 C | 125 C |
|---|---|---|---|
| vc 0.4 V | 8.17 ns | 6.73 ns | 2.80 ns |
| vc 0.5 V | 7.93 ns | 6.40 ns | 2.71 ns |

On the line of 7f5d884 with the line table tool of 3411c3b the bench gave figures that failed the
row: band 7 reached only 2.801 ns at 0.4 V and 125 C, that point was given as 0 V, and drift_low
read 0 V.

## Cause

Operating points of line_bias at ff, band 7 and vc 0.4 V (scratch deck with the whole line held
still, schematic) gave each leg's current at 27 and 125 C:

| current | 27 C | 125 C |
|---|---|---|
| selected leg 7 (XMLEG7) | 14.3 uA | 16.5 uA |
| legs 0 to 6, switched off, in all | 2.5 uA | 51.6 uA |
| vbn diode (XMN0) | 16.9 uA | 68.1 uA |
| floor device (XMFL) | 28.1 uA | 27.7 uA |
| converter (XMVI) | 0.56 uA | 1.82 uA |

The floor and the converter hardly moved. The current came from the seven switched-off legs: their
lvt band switches (32/0.35 um, gate at vdd, source at the leg's drain near vdd) sat at vgs = 0
with 1.3 V across them, and at ff and 125 C the lvt PMOS threshold is about 40 mV, so each leaked
5 to 10 uA into vbn. That quadrupled the tail current at the slow end of band 7. A 32/0.35 um lvt
device at vgs = 0 leaks 13.6 uA at ff and 125 C against 8 pA for the standard pfet_01v8 (scratch
deck).

## Repair

The band switches are now NMOS devices between each leg's cascodes and vbn (and ipump). An off
switch has its gate at 0 and its source at vbn, so it sits at vgs = -0.5 V or lower. The same
operating point now gives a vbn diode current of 9.21 uA at 27 C and 9.65 uA at 125 C (+5 %,
line_bias of efdabc8).
The drift bench at ff (`signoff sim signoff/dll.toml drift --corner ff --out
build/signoff/drift_ff_c6`, line_bias of efdabc8) keeps band 6 for 250 MHz and band 2 for
500 MHz, and the lock vc runs from 0.815 to 0.947 V (drift_low and drift_high met). At the 27 C
lock points the line drifts 0.008 and 0.105 %/C from 27 to 125 C, and 0.041 and 0.108 %/C from
27 to -40 C (bands 6 and 2, from that run's tables). This is fixed.
