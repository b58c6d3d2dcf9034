# Delay line

The line is seventeen complementary current-starved differential cells on vddl. Cell 0 takes
clk/clkb from the receiver and gives t0, the edge that the replica phase buffer sees. Cells 1 to 16
are the counted stages, so the line delay D runs from t0 to t16. A dummy cell hangs on t16, which
gives every tap the same load: the next cell's input pair and common-mode resistors, one phase
buffer input and about 45 um of wire (7 fF a side). The bias rails vbn and vbp carry 60 fF of wire
each.

## Cell

Each cell has an NMOS pair (lvt, 3/0.15 um) over an NMOS tail on vbn and a PMOS pair (lvt, 6/0.35
um) under a PMOS tail on vbp, with the two pairs' drains tied, so each output is pulled up by one
tail and down by the other. The tails are 14 units (NMOS 2.5/0.25 um, PMOS 3.5/0.35 um), a 3.5:1 copy of the bias diodes. They
are kept short because their gates load vbn and vbp, and with 5/0.5 um units the bias settled in
more than 40 ns at low currents (failures/line-bias-settling.md).

Following section 2.3 of "A 16-phase 20 to 110 MHz low-jitter DLL with a sensitive open-loop phase
detector", the common mode of the previous stage is sensed at this cell's inputs through two
50 kohm res_high_po resistors, and the midpoint drives two small trim devices (0.42/4 um) in
parallel with the tails. They add about 1 uA, so the crossing level is held mainly by the matched
tail copies. A complementary cell inverts its input common mode, which is why both halves must be
equally strong: with the standard PMOS the chain latched at alternate rails (see
failures/line-weak-pfet.md).

The pairs are wider and shorter than the 2/4 um at twice the minimum length that the plan started
from. At twice the minimum length the line could not reach 2 ns at the slow corner, because about
1.2 ns of the line delay does not scale with the tail current (failures/line-unstarved-delay.md).
The 3/0.15 um NMOS has 0.45 um2 of gate against 0.3 um2 for 2 um at minimum length, so the
mismatch budget is no worse than the plan's small-geometry estimate, but flicker noise is higher
than at 0.3 um.

## Bias

| part | content |
|---|---|
| vddl | native nfet_03v3_nvt follower, 40 x 10/0.7 um, gate on a 25/400 kohm res_high_po divider with 3.2 pF, 20 pF of MIM on vddl |
| vc to current | lvt NMOS 3.4/2 um with vc on the gate, plus a floor device 1.68/1.6 um on a 0.4 vdd tap of the same divider |
| band bank | 32-unit lvt PMOS diode (0.5/0.5 um units), 8 decoded legs of 52, 39, 31, 25, 20, 16, 13 and 11 units, one switched on by a NAND4 decoder |
| vbn | NMOS diode at 2/7 of a tail |
| vbp | NMOS copy of vbn into an lvt PMOS diode on vddl, 2/7 of a tail |
| ipump | NMOS copy into an lvt PMOS diode on vdd and a 3.5x PMOS output, one tail current |
| pdn | the decoder turns every leg off, vbn is opened from its diode and pulled to vss, vbp is pulled to vddl |

The floor sets the delay at the bottom of the vc range. Without it the lvt device is in weak
inversion below about 0.5 V and band 7 would run past any usable bench period. No tail current is
set by a resistor; the divider only sets gate voltages.

The follower's gate sits about 0.1 V below vdd so that the native device stays saturated. With the
gate on the filtered vdd itself it ran in triode and passed the tone through (failures/
line-follower-triode.md).

| corner | vddl, 1.2 mA load | attenuation of a 62.5 MHz tone on vdd |
|---|---|---|
| tt 1.8 V 27 C | 1.38 V | 9.7x |
| ss 1.71 V 125 C | 1.33 V | 10.5x |
| ff 1.89 V -40 C | 1.45 V | 9.0x |

These come from an AC run of line_bias alone with a DC load on vddl, not from the supply bench.

## Band bank

The legs are geometric, 1.18 to 1.26 apart in current and 4.36 from band 0 to band 7. The plan's
rule is to use decoded geometric legs when k27 exceeds 1.72, and the measured k27 is about 1.95, so
a binary bank was never an option. The delay steps are smaller than the current steps because part
of the delay does not scale with the tail current, which also shrinks the delay span to about 2.2
(1.10 to 1.15 per step at tt and vc 0.73 V).

## Measured curves

The line bench (benches/line.sp with meas.line) gives these figures from the schematic. The
plot doc/plots/tuning_corners.png shows the curves of the same runs.

LINE_TABLE

The single-edge runs below came earlier, from a scratch deck with the line bench's sources and
loads (one rising edge per setting, vc held, bias settled from the operating point), on band 0 with
48 units.

| corner | band 0, vc 0.4 V | band 0, vc 0.73 V | band 0, vc 1.4 V | band 7, vc 0.4 V | band 7, vc 0.73 V | band 7, vc 1.4 V |
|---|---|---|---|---|---|---|
| tt 1.8 V 27 C | 3.80 ns | 2.33 ns | 1.48 ns | 9.12 ns | 5.35 ns | 2.34 ns |
| ss 1.71 V 125 C | | 2.93 ns | 2.00 ns | | | |
| ff 1.89 V -40 C | | | | 6.68 ns | | |

At tt the bands at vc 0.73 V are 2.33, 2.57, 2.88, 3.25, 3.71, 4.26, 4.83 and 5.35 ns. The tuning
ratio over 0.4 to 1.4 V is 2.57 in band 0 and 3.89 in band 7.

| figure | value | budget |
|---|---|---|
| k27, band 0 at 0.73 V (band 7 at 0.73 V) | 1.96 (2.20) | sets the span |
| band span at 0.73 V, ss27 and ff27 | 2.55 and 2.27 | 1.6 k27 = 3.14 |
| band 0 at ss27, 0.73 V | 3.43 ns | 2.5 ns or less |
| band 7 at ff27, 0.73 V | 3.97 ns | 4.0 ns or more |
| drift, ss 27 to 125 C, band 0, 0.73 V | -0.126 %/C | 0.12 %/C |
| drift, ss 27 to 125 C, band 0, 1.4 V | -0.089 %/C | 0.12 %/C |

The 27 C figures come from `make line-k27` (the line bench at ss 1.71 V and ff 1.89 V, 27 C,
with band 0 at 48 units). At ss27 the bench's post failed: band 6 rose by 0.6 ps from 1.3 to
1.4 V on its flat top, and meas.line refuses a curve that does not fall. Its steps near 0.7 V were
also not settled within the two periods of a step (the bias pole, failures/line-bias-settling.md).
The ratios above were therefore taken from the raw band files of that run with the same edge
pairing in a scratch script, and meas.k27 has not printed a k27 record yet. The drift figures come
from the earlier single-edge runs.

Lock points at tt, with the band that the search keeps:

| reference | band | vc | K_line = dD/dvc | ipump |
|---|---|---|---|---|
| 500 MHz, D = 2 ns | 0 (band 0 reads past T at code 26, the search starts from code 50) | 0.83 V | -2.5 ns/V | 290 uA |
| 250 MHz, D = 4 ns | 5 | 0.76 V | -9.1 ns/V | 110 uA |

The product K_line times ipump is 0.73 ns mA/V at 500 MHz and 1.0 ns mA/V at 250 MHz, so the loop
gain differs by about 1.4x between the two ends.

Power at tt with a 500 MHz input, band 0 and vc 0.833 V, is 2.88 mW from the vdd pin of line_bias
(which feeds the line through vddl), of which 0.52 mW is the ipump copy that the pump sinks. vddl
sits at 1.38 V under that load.

## Bench

The bench drives clk/clkb through clkbuf_4 gates from 50 ohm sources, loads every tap with a
phase buffer whose output carries 20 fF and a clkbuf_4, and steps vc from 0.4 to 1.4 V in 0.1 V
steps of two 24 ns periods, band by band. It runs trap with trtol=1 and reltol=1e-3, which stayed
within 0.3 % of a 5 ps fixed-step run on the line delay. It still takes about 3 minutes of CPU for
each band at tt, so about 25 minutes a corner, six times the plan's 4 minutes, because every tap
carries a full phase buffer and clkbuf_4 (about 600 of the deck's 900 transistors).

## Open points

- The 27 C coverage budgets and the span are missed (failures/line-k27-span.md), and the k27
  record of `make line-k27` fails at ss27 as described above.
- The bias settles slowly at low currents, which also limits the loop gain at 250 MHz.
- The pdn path and the common-mode trim have not been exercised by any run.
