# Pump offset larger than the extra charge at ff

With the sampler steering the extra charge, the loop settles where the sampler turns only while
the extra charge is larger than the pump's own offset. Scratch runs of the detector bench's
circuit at two errors, -10 and +10 ps (500 MHz, vc held at 0.9 V, 40 uA of ipump, so 10.2 uA of
pump current), give the offset as the mean of the two charges:

| corner | offset | as pump current for |
|---|---|---|
| tt | +0.116 fC | 11 ps |
| ss | -0.015 fC | -1.5 ps |
| ff | +0.318 fC | 31 ps |

Positive is toward up. About 12 ps of the ff figure is the up switch's wider pulse (upb is low for
142 ps, dn high for 130 ps). The rest is charge injection and the switches' thresholds against
their gate edges, which depend on vc as well (the static up/down mismatch is +3.5 % at 0.5 V and
-2.1 % at 1.3 V). Doubling the down switches to 2 um made the ff offset worse (+0.46 fC), so it is
not a plain balance of channel charge.

With an extra current of 0.9 % (18 ps a cycle at 500 MHz) the ff detector bench turned at -4 ps,
the pump's zero, with two wrong-sign steps (build/loop/pdcp_ff_d). 1.2 % gave none (pdcp_ff_c),
but the locked error then swings at 250 MHz (loop-limit-cycle-lag.md), so the extra current is
now 0.45 % and the pump's offset sets the detector's zero at tt and ff. Still open: the switch
drivers need a structure whose up and down pulses match over the corners, and then a small extra
charge will be enough everywhere.
