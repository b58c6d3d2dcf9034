# Pulse generator with t0 near 100 ps at ss

The aim was a t0 of about 100 ps at ss, twice the 53 ps transition time that the design review
assumed, with switch drivers that reach full swing within it. It was not reached. The pulse
generator that was taken has t0 of about 225 ps at ss, 170 ps at tt and 133 ps at ff (the vc
switch windows at zero error), which is about what the old one had, but every switch gate now
swings fully and the pulses follow the error one for one.

All figures below come from a scratch deck (build/scratch/pg.py) with the detector bench's
clock drivers and tap loads, the sampler, the pulse generator and the pump, vc held at 0.9 V and
100 uA of ipump (16.8 uA of pump current) unless said otherwise. Widths are the vdd/2 crossings
of upb (low) and dn (high) in the third cycle. The width gain is the change of the up width less
the dn width over the change of the error, between -30 and +30 ps.

## What sets the linearity

The old reset latch drove the nand3 inputs straight from the a21oi. Its output fell in about
100 ps at ss, and each nand3 ended its pulse at its own point on that ramp. The side whose input
edge came last ended 7 ps early and the other 10 ps late at +30 ps of error, so the later side's
pulse shrank with the error and the width gain was 1.84 at ss. A second cause is the nor2 that
detects the later edge, which is 6 to 19 ps faster when one input is 30 ps ahead than when both
fall together.

| variant | t0 at ss (up, dn) | width gain at ss |
|---|---|---|
| nand3_2 and inv_4 drivers, a21oi into the nand3 | 146, 135 ps | 1.84 |
| the same with an a21oi_2 | 166, 152 ps | 1.37 |
| inv_2 input buffers, reset buffered by two inverters into nand3_2 | 239, 224 ps | 1.13 |
| as above with two more inverters in each data path | 133, 119 ps | 1.41 |
| as above with nand3_4 and inv_2 after it | 155, 141 ps | 1.11 |
| the same with a nor2_2 for the later-edge gate | 120, 108 ps | 1.20 |

## Why the short variants were dropped

The 135 ps variant (nand3_4, data paths two inverters longer) had a width gain of 1.1 at ss and
ff, but at ss its pulses had no flat top. upx rose from 0.1 to 1.64 V over 140 ps and fell again
at once, because the nand3 falls through three series nfets and its inv_2 drives an inv_4. Two
things then failed in the pump:

- The down switch took its current only near the top of the dn pulse. In idle the dummy switch,
  its gate at vdd, holds sd at 0.71 V at ss, so the vc switch has to reach about the same gate
  voltage to take the current over. The down pulse delivered 1.09 fC against the 2.29 fC that
  16.7 uA gives over its 137 ps width, and the up pulse 1.53 fC against 2.21 fC. The pump's own
  offset came out at +0.42 fC, 25 ps of pump current.
- The window that gates the extra legs (both pulses on) did not survive the gates behind it, so
  the extra legs delivered no charge at all.

Lengthening t0 to the 225 ps of the variant that was taken gives the pulses a flat top at ss, and
the extra charge then appears as a step of 0.6 fC at the sampler's threshold.

## The down switch

With t0 at 225 ps, standard-vt 1 um down switches still left an offset of +0.33 fC at ss (20 ps of
pump current), while lvt switches of 1, 2 and 4 um gave +20, +14 and +2 ps at ss. At ff the 4 um
lvt switch gave -45 ps and at tt -29 ps, because its channel charge is large against the pump
current. The 1 um lvt switch, which was taken, gives +20, +9 and -5 ps at ss, tt and ff at 16.8
uA, and with 25 uA (151 uA of ipump, the lowest lock point) +11, +2 and -9 ps. The 6 ps budget is
not met at ss or ff, so the extra charge was made larger instead (a quarter of the pump current
while both pulses are on, about 23 to 36 ps of pump current at 25 uA).

The remaining offset is switch charge that does not scale with the pump current. Smaller
switches would cut it, but the up switch needs its width for the headroom in band 0 at the top
of vc, and a smaller down switch brings back the steering near vdd at ss.
