# Delay line

The line is seventeen complementary current-starved differential cells on vddl. Cell 0 takes
clk/clkb from the receiver and gives t0, the edge that the replica phase buffer sees. Cells 1 to 16
are the counted stages, so the line delay D runs from t0 to t16. A dummy cell hangs on t16, which
gives every tap the same load: the next cell's input pairs and common-mode resistors, one phase
buffer input and about 45 um of wire (7 fF a side). The bias rails vbn and vbp carry 60 fF of wire
each.

## Cell

Each cell has an NMOS pair (lvt, 6/0.15 um) over an NMOS tail on vbn and a PMOS pair (lvt,
12/0.35 um) under a PMOS tail on vbp, with the two pairs' drains tied, so each output is pulled
up by one tail and down by the other. The tails are 14 units (NMOS 5/0.25 um, PMOS 7/0.35 um), a
1.75:1 copy of the bias diodes.

The output of a complementary cell only moves once the opposite pair has turned off, so each pair
has to carry the full tail current with its input just past the middle of the swing. That, and
not the tail, sets the fastest the line can go, and the first cut (3/0.15 and 6/0.35 um pairs)
left starving at band 0 currents near 1.0 V (failures/line-flat-top.md). The pairs are now twice
as wide. A wider pair adds its own gate to every tap, so this only pays while the fixed load
(phase buffer input, wire, junctions) is a large part of the tap, which it still is.

Following section 2.3 of "A 16-phase 20 to 110 MHz low-jitter DLL with a sensitive open-loop phase
detector", the common mode of the previous stage is sensed at this cell's inputs through two
50 kohm res_high_po resistors, and the midpoint drives two small trim devices (0.42/4 um) in
parallel with the tails. They add about 1 uA, so the crossing level is held mainly by the matched
tail copies. A complementary cell inverts its input common mode, which is why both halves must be
equally strong: with the standard PMOS the chain latched at alternate rails (see
failures/line-weak-pfet.md).

The 6/0.15 um NMOS pair has 0.9 um2 of gate, three times the 2/4 um pair at twice the minimum
length of the spacing budget, so the cell's share of the spacing sigma is below the budget's
1.0 ps by the kit's area law. Flicker noise is higher than at 0.3 um.

## Bias

line_bias turns vc into the tail bias of the cells (vbn, vbp), makes the cells' rail vddl and
gives the pump its reference current ipump. Its ports are unchanged.

| part | content |
|---|---|
| vddl | native nfet_03v3_nvt follower, 80 x 10/0.7 um, gate on a 25 kohm / 1.6 Mohm res_high_po divider (0.985 vdd) with 9.6 pF, 20 pF of MIM on vddl |
| vc to current | lvt NMOS 6.8/2 um with vc on the gate, plus a floor device 3.36/1.6 um on a 0.4 vdd tap of the same divider, into XMP0, a 32-unit lvt PMOS diode (1.0/0.5 um units) on vddl |
| band bank | 8 legs of 286, 180, 129, 95, 75, 58, 48 and 37 units on vddl, one a band, each split by two lvt PMOS cascodes (0.42/1 um units) 4 to 7 between vbn and ipump |
| band switches | lvt NMOS between the cascodes and vbn or ipump, 1 and 1.75 um a vbn unit, driven from a NAND4 decoder by inverters on vsw, a 5 kohm / 5 pF rail from vdd |
| cascode bias | pcas from half the reference current through a copy of XMP0 and a 256-unit cascode diode, sunk through an NMOS mirror |
| vbn | NMOS diode, 8 units of 5/0.25 um (8/14 of a tail) |
| vbp | NMOS copy of vbn into an lvt PMOS diode on vddl, 8 units of 7/0.35 um |
| ipump | 7/4 of the vbn diode current, one cell tail |
| pdn | the decoder turns every switch off, XMOFFN pulls vbn to vss and XMOFFP pulls vbp to vddl |

The band currents are 84, 53, 38, 28, 22, 17, 14 and 11 units of vbn current, as before. A leg
carries 3.4 XMP0 units a vbn unit, because 7/11 of it goes to ipump and the rest sets the band
current, which the old legs took partly from channel-length modulation. No tail current is set by
a resistor, and the divider only sets gate voltages.

### Rows

The rows that the bias moves, from `signoff sim signoff/dll.toml BENCH --corner C --out
build/signoff/NAME` on the schematic. The runs named c7 ran on 030126c, c8 on 00fd81a, which
moved the switch drivers from vf onto their own rail, and c9 on 00985b0, which runs the cascode
bias branch at half the reference current (see Settling). Neither change moves the legs' DC
operating point, from which the drift bench's tables are taken.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| supply_jitter | 16 ps or less | 13.9 ps (sup_tt_c9) | 12.8 ps (sup_ss_c9) | 9.1 ps (sup_ff_c9) |
| drift_low, lowest lock vc | 0.4 V or more | 0.791 V (drift_tt_c9) | 0.659 V (drift_ss_c9) | 0.784 V (drift_ff_c9) |
| drift_high, highest lock vc | 1.4 V or less | 0.851 V | 0.876 V | 0.876 V |
| range_500mhz | 2.0 ns or less | 1.190 ns (line_tt_c9) | 1.764 ns (line_ss_c9) | not measured (line_ff_c9) |
| range_250mhz | 4.0 ns or more | 11.65 ns | 13.55 ns | not measured |
| band_overlap | 10 % or more | 74.9 % | 73.5 % | not measured |

The ff line bench fails in its post on 030126c, 00fd81a and 00985b0. On the last, band 0 passes
and every band swings fully within its run, but bands 1 to 7 start from an operating point with
ipump at 7.0 uA and the taps balanced, so meas.line refuses band 1 (line_ff_c9). The first
operating point of the same deck is normal (vddl 1.58 V, vbn 0.73 V, ipump 148 uA, scratch run
under signoff's ngspice settings). This is open (failures/line-ff-bias-start.md).

At the 27 C lock points the line drifts as follows (delay at the 27 C lock vc, from the tables
of the c7 drift runs, whose lock points lie within 2 mV of the c9 runs'). The ss 250 MHz point, band 2 at 0.71 V, is outside the 0.12 %/C budget on the cold
side: there XMVI is near its threshold and its current falls steeply at -40 C.

| corner | point | 27 to 125 C | 27 to -40 C |
|---|---|---|---|
| tt | 500 MHz, band 1 at 0.812 V | +0.051 %/C | -0.019 %/C |
| tt | 250 MHz, band 5 at 0.791 V | +0.031 %/C | -0.047 %/C |
| ss | 500 MHz, band 0 at 0.844 V | +0.007 %/C | -0.101 %/C |
| ss | 250 MHz, band 2 at 0.709 V | -0.115 %/C | -0.448 %/C |
| ff | 500 MHz, band 2 at 0.807 V | +0.095 %/C | +0.087 %/C |
| ff | 250 MHz, band 7 at 0.841 V | +0.028 %/C | +0.055 %/C |

### Supply tone

The reference and the legs sit on vddl, not on vdd. On vdd every PMOS drain on vbn had its junction
to an n-well on the toned rail, and every gate that follows vdd coupled into vbn through its
overlap. At low frequency the converter's drain on pref added channel-length modulation. Cascoding
the legs on vdd did not help, because the cascode gates then carry the tone into vbn. The whole
story, with the runs, is in failures/supply-follower-tone.md. In short:

| figure (tt) | old bias | now |
|---|---|---|
| line_bias pin alone, supply bench | 29.4 ps | 7.6 ps (sup_bias_c9) |
| no tone, same bench | 4.3 ps | 4.41 ps (sup_none_c9) |
| vbn per volt on vdd at 62.5 MHz, vddl held still (AC, scratch) | 48.8 mV/V | 0.21 mV/V |
| vbn per volt on vddl at 62.5 MHz (AC, scratch) | 1.7 mV/V | 12.3 mV/V |

The AC figures are line_bias alone with the line held still, band 1, vc 0.84 V and 2 mA on vddl
(schematic).

The follower keeps its gate 25 mV below vdd. At ss and 125 C with 2.8 mA it has 0.33 V across it
against a vdsat of 0.18 V (scratch operating point), so it is saturated, and a lower gate would
take headroom from the bias on vddl. The AC run above still gives 104 mV/V on vddl at tt, and the
earlier AC runs of the follower alone gave:

| corner | vddl, 2 mA load | attenuation of a 62.5 MHz tone on vdd, 2 mA | 3 mA |
|---|---|---|---|
| tt 1.8 V 27 C | 1.45 V | 10.0x | 9.7x |
| ss 1.71 V 125 C | 1.40 V | 10.0x | 9.5x |
| ff 1.89 V -40 C | 1.52 V | 9.9x | 9.8x |

### Temperature

The band switches used to be lvt PMOS devices on the legs' drains. An off switch sat at vgs = 0
with 1.3 V across it, and at ff and 125 C (lvt threshold about 40 mV) the seven off legs leaked
51.6 uA into vbn against the 16.5 uA of band 7's own leg at vc 0.4 V, which made band 7 2.4 times
faster than at 27 C (failures/drift-ff-hot.md). The NMOS switches are off at vgs = -0.5 V or lower.
Band 7's vbn current at ff and vc 0.4 V now moves from 11.33 uA at 27 C to 11.66 uA at 125 C
(scratch operating point, schematic).

The cascodes hold each leg's drain near XMP0's, which also matters with temperature. With its drain
at vbn, band 7's old leg ran 1.46 (27 C) to 1.63 (125 C) times its ratio to XMP0 at ff and 0.4 V,
from drain-induced barrier lowering in weak inversion.

### ipump

ipump is split from the selected leg by the same cascodes that feed vbn, so its ratio to the vbn
diode current is the cascodes' 7 to 4, one cell tail (14 units against the diode's 8), as long as
the cascodes and switches keep their headroom. The table gives ipump over 7/4 of the diode current
(scratch operating points of line_bias with the pump's own 6 x 16/2 um diode on ipump and 2 mA on
vddl, schematic).

| corner | band | vc 0.5 V | vc 0.8 V | vc 1.0 V | vc 1.2 V |
|---|---|---|---|---|---|
| tt 1.8 V 27 C | 0 | 1.000 | 0.954 | 0.778 | 0.669 |
| tt 1.8 V 27 C | 7 | 1.005 | 1.004 | 1.004 | 0.992 |
| ss 1.71 V 125 C | 0 | 1.000 | 0.970 | 0.824 | 0.695 |
| ss 1.71 V 125 C | 7 | 1.004 | 1.003 | 1.002 | 0.996 |
| ff 1.89 V -40 C | 0 | 0.999 | 0.951 | 0.771 | 0.669 |
| ff 1.89 V -40 C | 7 | 1.005 | 1.004 | 1.001 | 0.984 |

At the 500 MHz lock points of band 0 and 1 (0.81 to 0.90 V) the ratio is 0.95 to 0.99, and in
band 7 it holds within 1.6 % over the whole range.

The old copy (an NMOS on vbn into a PMOS mirror on vdd) gave 1.4 to 1.65 times the tail at the
lock points and up to 5 times at the slow end of band 7. The new ipump is therefore about 0.7 of the
old one at the 500 MHz lock points: 238 uA at tt, band 1 and 0.8 V against 347 uA at 0.786 V,
and 294 uA at ss, band 0 and 0.8 V against 407 uA at 0.823 V (old figures from the loop-gain table
below). The pump's ratio must be set again from it. Above about 0.9 V
band 0's cascodes run out of headroom on vddl against the pump's diode (near 0.85 V at 500 uA),
and ipump falls behind the tail.

### Settling

The switch drivers first ran on vf. In the line bench's operating point at ff that state had the
band inputs between the rails, the drivers pulled vf through its 25 kohm to ground, vddl followed
and the line did not run in any band (line_ff_c7). They now have a 5 kohm / 5 pF rail of their
own, which still cuts the tone on the switch gates about tenfold (2.3 %/V of tail current per
volt on vdd at 62.5 MHz, AC run as above, against 18.6 %/V with the drivers on vdd). The ff line
bench still starts bands 1 to 7 from a poor operating point (Rows above).

pcas carries the gates of every leg's cascodes, about 1200 um2 of gate. With an eighth of the
reference current it took hundreds of nanoseconds to come back when it started high, so the
cascode bias branch now runs at half the reference current. The line bench, which steps vc every
two periods, reads band 0 at ss and 0.9 V as 2.38 ns (line_ss_c9, 2.40 ns on 030126c), where a
scratch run of the whole line held at 0.9 V from its operating point settles to 1.95 ns
(030126c, ss, 125 C, band 0, 4 ns clock). The old bias read 1.90 ns on the bench. We have not
found which node is still moving two periods after the step, and the range rows keep their
margin.

## Root cause of the flat curves

Both causes are in failures/line-flat-top.md with the runs that showed them. In short, the
converter's switch limited the current above 1.2 V, and the cells' pairs could not carry the band
0 tail currents, so the tails dropped out of saturation. The table gives the sampled operating
point of cell 8 at the peak of its tail currents (scratch transient of the whole line, tt, band 0,
schematic). A tail is starving while its drain voltage stays above its vdsat.

| cells | vc | ipump | NMOS tail vds / vdsat | PMOS tail vsd / vdsat | D |
|---|---|---|---|---|---|
| first cut | 1.0 V | 443 uA | 0.14 / 0.13 V | 0.21 / 0.29 V | 1.665 ns |
| first cut | 1.4 V | 652 uA | 0.10 / 0.16 V | 0.15 / 0.35 V | 1.486 ns |
| now | 1.0 V | 736 uA | 0.20 / 0.12 V | 0.24 / 0.26 V | 1.31 ns |

In band 0 the PMOS tail still touches its vdsat at 1.0 V at tt, where ipump is twice its value at
the 500 MHz lock point, so the top of band 0 is not starving in the strict sense. It keeps most of
its gain, as the slope below shows.

A second way to see it is the delay against the inverse of ipump. In a starving line
D = a + Q/I, where Q is the charge that the sixteen stages move. At ss and band 0 (scratch runs,
vc 1.0, 1.2 and 1.4 V) the first cut gave a slope Q of about 220 ns uA at the top of the range
against 380 ns uA in band 7, while the present cells give 410 ns uA at band 0 as well, so the
line is still starving there. The fixed part a is about 1.0 ns at ss.

## Measured curves

The curves below predate the bias on vddl. Its range figures are under Bias, Rows, and its
curves are in line_curves.csv of the runs named there.

The line bench (benches/line.sp with meas.line, schematic) gave these delays in ns, from the runs
`signoff sim signoff/dll.toml line --corner C`, one corner at a time. tt and ss ran on commit
523f963. The ff column comes from commit 835233c, whose converter and leg switches were narrower
(16/0.35 um), without device bypass. That only changes band 0 and band 1 above 1.2 V, where the
wider switches give more current. The ff run of the final deck failed (see Open points). The plot
doc/plots/tuning_corners.png shows the same three runs.

| band | tt 0.4 V | tt 0.9 V | tt 1.4 V | ss 0.4 V | ss 0.9 V | ss 1.4 V | ff 0.4 V | ff 0.9 V | ff 1.4 V |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 2.98 | 1.43 | 1.10 | 3.57 | 1.90 | 1.51 | 2.35 | 1.07 | 0.80 |
| 1 | 4.14 | 1.69 | 1.17 | 4.64 | 2.22 | 1.61 | 3.23 | 1.29 | 0.86 |
| 2 | 5.11 | 1.96 | 1.27 | 5.58 | 2.54 | 1.74 | 4.05 | 1.53 | 0.95 |
| 3 | 6.14 | 2.28 | 1.39 | 6.52 | 2.93 | 1.89 | 4.97 | 1.83 | 1.05 |
| 4 | 7.07 | 2.61 | 1.52 | 7.39 | 3.31 | 2.04 | 5.78 | 2.14 | 1.15 |
| 5 | 8.06 | 3.13 | 1.68 | 8.34 | 3.84 | 2.25 | 6.74 | 2.54 | 1.29 |
| 6 | 9.02 | 3.57 | 1.82 | 9.11 | 4.32 | 2.43 | 7.52 | 2.89 | 1.42 |
| 7 | 10.36 | 4.21 | 2.03 | 10.04 | 5.02 | 2.70 | 8.54 | 3.38 | 1.62 |

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| min_delay_ns (range_500mhz) | 1.096 | 1.509 | 0.798 | 2.0 or less |
| max_delay_ns (range_250mhz) | 10.36 | 10.04 | 8.54 | 4.0 or more |
| band_overlap_pct | 76.2 | 77.8 | 77.4 | 10 or more |
| tuning_ratio_min | 2.72 | 2.36 | 2.95 | 2.0 or more (budget) |
| band_step_max at 0.9 V | 1.198 | 1.170 | 1.204 | 1.25 or less (budget) |

The slope Q = -dD/d(1/ipump) tells whether a band still starves. On the tt run it is 385 ns uA
between 0.9 and 1.4 V in band 0 and 551 ns uA in band 7. On the first cut the same figure at
ss fell to about 220 ns uA at the top of band 0.

## Band plan and k27

The 27 C record and the figures of this section predate the bias on vddl (they ran on 523f963)
and have not been rerun.

The legs are 84, 53, 38, 28, 22, 17, 14 and 11 units. The current steps are largest at the fast
end (1.58 from band 0 to band 1) because there the fixed part a takes a larger share of the
delay, so the delay steps come out between 1.15 and 1.23 everywhere. Band 0 is sized for the ss
27 C budget and band 7 for the ff 27 C budget.

The 27 C record is `make line-k27` (benches/line_k27.toml, 0.1 V steps, schematic). Its first run
gave the ff27 curves but failed in the post at ss27 (failures/line-bench-balanced-start.md). The
ss27 corner was rerun alone after the fix, and meas.k27 and the plot doc/plots/tuning_27c.png
were made from the two runs with the commands of the make target. CPU: 28.6 min at ff27 and
24.5 min at ss27.

| figure | value | budget |
|---|---|---|
| k27 (worst band at 0.73 V) | 1.79 | |
| k27 of band 0 | 1.65 | |
| band span at 0.73 V, worse of ss27 and ff27 | 3.11 | 1.6 k27 = 2.86 |
| band 0 at ss27, 0.73 V | 2.42 ns | 2.5 ns or less |
| band 7 at ff27, 0.73 V | 4.56 ns | 4.0 ns or more |
| largest adjacent step at ss27, 0.73 V | 1.23 | 1.25 or less |

At 0.73 V the ss27 bands read 2.42, 2.90, 3.35, 3.94, 4.62, 5.67, 6.72 and 8.15 ns, and the ff27
bands 1.47, 1.86, 2.24, 2.67, 3.08, 3.57, 3.97 and 4.56 ns.

The drift at fixed vc and band, from these 27 C curves and the corner runs above (ss 27 to
125 C, ff 27 to -40 C), is small near the lock points but not at the ends of the range. At
0.9 V it lies between -0.02 and +0.16 %/C, at 1.4 V between +0.03 and +0.18 %/C (ff, cold), and
at 0.4 V it reaches -0.39 %/C, where the floor device sets the current. The budget is 0.12 %/C.
Note that the ff corner run had no device bypass and the ff27 run had it, which can move these
figures by a few hundredths of a percent per degree.

## Loop gain at the lock points

This section was measured with the old ipump copy, 1.4 to 1.65 times the tail, and has not been
rerun on the bias on vddl, whose ipump is one tail.

The loop gain per cycle is beta = |K_line| I_cp / C_loop, with I_cp = ipump / 4 (the pump at a
quarter of ipump, no boost) and C_loop = 2 pF. Since D = a + Q/I in a starving line and I_cp
follows the tail current, beta at a lock point is about (1/4) Q (dI/dvc)/I / C_loop: the relative
slope of the vc-to-current law sets its spread and the pump ratio its level.

The lock points follow the band search at each corner: the first band whose delay at 0.73 V is
past T, with band 0 kept when it is past T already. For every lock point three operating-point
started runs of the whole line (scratch, schematic, 15 ns clock, three edges, the bench's solver
settings) at vc near the lock gave D and ipump, and a quadratic fit gave the lock vc and
K_line = dD/dvc there.

| corner | fref | band | lock vc | D | K_line | ipump | (dI/dvc)/I | beta, I_cp = ipump/4 |
|---|---|---|---|---|---|---|---|---|
| tt | 500 MHz | 1 | 0.786 V | 2.00 ns | -3.58 ns/V | 347 uA | 2.47 /V | 0.156 |
| tt | 250 MHz | 5 | 0.794 V | 4.00 ns | -10.1 ns/V | 163 uA | 2.57 /V | 0.206 |
| ss | 500 MHz | 0 | 0.823 V | 2.00 ns | -2.14 ns/V | 407 uA | 2.11 /V | 0.109 |
| ss | 250 MHz | 4 | 0.769 V | 4.00 ns | -7.43 ns/V | 151 uA | 2.01 /V | 0.140 |
| ff | 500 MHz | 2 | 0.771 V | 2.00 ns | -5.30 ns/V | 378 uA | 2.47 /V | 0.251 |
| ff | 250 MHz | 6 | 0.770 V | 4.00 ns | -10.3 ns/V | 191 uA | 2.67 /V | 0.244 |
| ff | 250 MHz, drift from 27 C | 7 | 0.834 V | 4.00 ns | -10.0 ns/V | 191 uA | 2.55 /V | 0.238 |

The relative slope of ipump stays between 2.0 and 2.7 /V at every lock point, a spread of 1.33.
beta itself spreads by 2.3x, from 0.109 at ss 500 MHz to 0.251 at ff 500 MHz, because the
charge per unit of ipump, |K_line| I / ((dI/dvc)/I), is not the same at every corner: 500 and
640 ns uA at tt, 410 and 560 at ss, 810 and 730 at ff. ipump follows the tail current less well
at ff and -40 C. A pump at about a sixth of ipump (0.69 of the present quarter) would put every
row but the ff ones inside 0.07 to 0.15. With the ff rows the spread is 2.3x against the 2.14x
of the window.

At ss the band chosen at 27 C for 500 MHz is band 0 as well, so the ss 500 MHz row is also the
hot end of the drift from a 27 C lock. At ff 27 C the search for 250 MHz keeps band 7 (band 6
reads 3.97 ns at 0.73 V in the 27 C record, just short of T), and the line is slower at -40 C
than at 27 C for a fixed vc, so the cold end of the drift is band 7 at 4.0 ns at ff, the last row.

## Power

This was measured on the old bias and has not been repeated on the bias on vddl. The ipump copy
is gone and the legs now carry 3.4 XMP0 units a vbn unit from vddl, which is drawn through the
follower from vdd.

At tt with a 500 MHz clock, band 1 and vc 0.815 V (near the 500 MHz lock point), the vdd pin of
line_bias draws 2.60 mA, 4.69 mW, of which 0.67 mW is the ipump copy that the pump sinks (scratch
run of the whole line, schematic). That is above the 4.0 mW of the power budget. The first cut drew
2.88 mW at its own 500 MHz point, and the difference is the wider pairs and tails, which add about
half again to the charge that every edge moves.

## Bench

The bench (benches/line.sp, figures by meas.line) drives clk/clkb through clkbuf_4 gates from
50 ohm sources and loads every tap with a phase buffer whose output carries 20 fF and a clkbuf_4.
For each band it steps vc over 0.4, 0.9 and 1.4 V (the `vcstep` parameter, 0.5 V by default),
two clock periods a step, and the clock period is matched to the band's slowest delay
(9 ns x 1.14^band by default, set by `pfirst` and `pratio`). meas.line takes the last of the two
edges on each step, pairs input and output edges in order and refuses a record that loses an
edge. The 27 C record of `make line-k27` uses 0.1 V steps and 12 ns x 1.14^band.

The first edge after each step is only there to let the bias settle. At ss in band 0 it reads
2.51 ns on the 0.9 V step against 1.90 ns for the second edge. A scratch run of the whole line at
ss with a 0.9 to 1.4 V step and a 12 ns clock settled to 0.1 % by the second edge.

The bench runs trap with device bypass, trtol=2, reltol=2e-3, vntol=1e-4 and abstol=1e-9. Against
a run with 2 ps steps and reltol=1e-4 (scratch, tt, vc 1.0 V) the line delay was 0.5 % long in
band 0 (1.309 against 1.302 ns) and 0.6 % short in band 7 (3.445 against 3.466 ns). At the
bottom of the range bypass costs more accuracy: at ss, band 7 and vc 0.4 V a scratch run with it
gave 10.39 ns on the second edge against 10.66 ns without it (2.5 %), and in that run the delay
still grew by 3 % from the second to the third edge, because the bias is still moving under the
switching at such low currents. The range rows have margins far larger than that.

CPU time of the bench (user time of `signoff sim`, with the machine shared by five designers):

| corner | CPU |
|---|---|
| tt | 7.0 min |
| ss | 6.7 min |
| ff | 12.1 min (final deck, post failed), 19.8 min (835233c, no bypass) |

The phase buffers take most of it. A scratch run of band 0 without them took a tenth of the
CPU. At ff (-40 C) the buffers need about 8 Newton iterations a time step against 4.5 at tt and
ff27 (ngspice rusage of the same scratch run), which is why ff costs about twice as much.
Neither dropping a cross-coupled pair nor the power-down switches of the buffer (scratch
variants) changed that count, and looser vntol and abstol did not either.

## Open points

- The ff run of the final deck (bypass, reset and nodeset, on 523f963) failed in its post: the
  operating point of band 3 at vc 0.4 V lands on the balanced state of the chain (t0 12 mV apart,
  t16 0 V apart at time zero) even after a reset and with the nodeset, and meas.line refuses the
  record (failures/line-bench-balanced-start.md). The bench needs a defined line state before the
  first measured edge, for example a clock that starts high and falls first.
- CPU at ff is over the 8 minutes a corner that the bench is allowed, because of the phase
  buffers' Newton iterations at -40 C.
- The bias still settles slowly below about 0.7 V in the slow bands (failures/line-bias-settling.md).
- ipump is one tail up to about 0.9 V, and falls to 0.67 to 0.82 of it in band 0 above 1.0 V.
- Band 0 at ss reads 2.38 ns on the line bench at 0.9 V against 1.95 ns settled (see Settling).
- The 27 C record and the loop-gain table have not been rerun on the bias on vddl.
- The vddl attenuation comes from an AC run of line_bias alone, not from the supply bench.
- The pdn path, the band switches' change-over and the common-mode trim have not been exercised
  by any run.
