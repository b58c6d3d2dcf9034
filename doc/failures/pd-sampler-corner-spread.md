# Sampler decision point spread over the corners

pd_sign read 2 at ss because the detector sampler turned at -3.25 ps there (phase[15] had to run ahead of
ref_buf by that much to be read as early), while it turned at -0.25 ps at tt and +1.75 ps at ff.
With 2 ps steps in the detector bench the decision point has to lie inside plus and minus 2 ps at
every corner, so the 5 ps spread left no room for a plain shift.

## Cause

All figures here come from scratch decks built from the detector bench's circuit (sources, tap
buffers, loads, pulse generator and pump as in benches/pdcp.sp, vc held at 0.9 V, 98 uA of
ipump), on the schematic. The decision point was found by bisection on the error over the bench's
third cycle (build/scratch/pd/dp.py), to 0.25 ps.

The tap paths are not the cause. reftap and phtap rise 150.6 ps after their sources at ss (110.9
ps at tt, 90.5 ps at ff), and the two tap delays agree within 0.1 ps at every error from -6 to
+2 ps, so the sampler's input loads match and its kickback does not move either 50 % point.

Inside the sampler the decision is a race between two long paths that start on the same slow tap
edge (about 110 ps from 10 to 90 % at ss). On the clock side ckn falls 63 ps after reftap's 50 %
point at ss and ckb 43 ps later, through the pass gate, so ckb cuts XMm3 about 106 ps after the
edge (74 ps at tt, 55 ps at ff). On the data side a rising d first has to discharge mb, which XMm3
had precharged to about 1.1 V, before m moves at all. In a waveform at ss and -3.5 ps (read as
early) m starts to fall 25 ps after the 50 % point of d, is still near 0.65 V when ckb crosses
mid-rail, and then hangs near the keeper's threshold for about 100 ps before the keeper pulls it
down. Taking the decision point as the data path's length less the clock path's, the data path is
about 109, 75 and 53 ps at ss, tt and ff. It therefore scales 1.46 and 0.71 times its tt length
at ss and ff, against 1.43 and 0.74 for the clock path, and those 3 % are the 5 ps of spread.

## Attempts

| variant | tt | ss | ff | result |
|---|---|---|---|---|
| before (pass gate 0.6 um, keeper inverter 0.42 um) | -0.25 ps | -3.25 ps | +1.75 ps | ss misses |
| ckn pulled down through a two-nfet stack like the master's (2.52 um top device, gate at vdd) | +19.75 ps | +25.25 ps | +16.75 ps | the stack adds delay that grows more at ss, spread +8.5 ps |
| the same with a 5.04 or 10.08 um top device | +30.75, +41.75 ps | +38.25, +55.75 ps | +25.25, +37.25 ps | its diffusion on ckn only adds more |
| data device next to m, clock device at the rail (both stacks swapped) | +55.75 ps | +55.75 ps | +43.25 ps | data path far faster, spread +12.5 ps |
| minimum pass gate (0.42 um) | +1.6 ps | +1.4 ps | +2.6 ps | spread down to 1.25 ps, ff misses |
| minimum pass gate, XMm3 1.68 um | +0.9 ps | -0.4 ps | +1.9 ps | spread 2.3 ps, ff at the edge |
| slave input 0.42 um, pass gate 0.6 um | +0.4 ps | -2.6 ps | +2.1 ps | ss and ff miss |
| minimum pass gate, slave input 1.68 um | +1.1 ps | +0.6 ps | +2.1 ps | ff misses |
| minimum pass gate, keeper inverter 0.84/0.84 um | -0.1 ps | -1.4 ps | +0.6 ps | inside, ss margin 0.6 ps |
| minimum pass gate, keeper inverter 0.70/0.70 um | +0.9 ps | +0.1 ps | +1.6 ps | inside, ff margin 0.4 ps |
| minimum pass gate, keeper inverter 0.84/0.63 um | +2.1 ps | +2.1 ps | +2.4 ps | misses |
| minimum pass gate, keeper inverter 0.78/0.78 um (kept) | +0.4 ps | -0.6 ps | +1.1 ps | inside, margins 1.4 ps (ss) and 0.9 ps (ff) |

The figures are the middle of each 0.25 ps bracket. The narrower pass gate is the lever on the
spread: it delays ckb by a part that scales like the data path, because a minimum nfet passing a
falling edge loses more at 1.71 V and 125 C than at 1.89 V and -40 C. The keeper inverter then
moves all three corners together. A larger nfet in it lowers the level that m must reach to be
read as early and a larger gate adds load on m, so the decision point moves negative by about 2 ps
between 0.42 and 0.84 um.
