# Delay line

The line is seventeen complementary current-starved differential cells on vddl. Cell 0 takes
clk/clkb from the receiver and gives t0, the edge that the replica phase buffer sees. Cells 1 to 16
are the counted stages, so the line delay D runs from t0 to t16. A dummy cell hangs on t16, which
gives every tap the same load: the next cell's input pairs, the driving cell's latch and level
resistors, one phase buffer input and about 45 um of wire (7 fF a side). The bias rails vbn and vbp carry 60 fF of wire
each.

## Cell

Each cell is a pair of starved inverters, one a leg, with a weak latch between the legs and a
level trim. The NMOS pair (lvt, 6/0.15 um) sits over an NMOS tail on vbn and the PMOS pair (lvt,
12/0.35 um) under a PMOS tail on vbp, with the two pairs' drains tied, so each output is pulled up
by one tail and down by the other.

| part | devices | why |
|---|---|---|
| input pairs | nfet_01v8_lvt 6/0.15 um, pfet_01v8_lvt 12/0.35 um | carry the band 0 tail current with the input just past mid swing |
| tails | 20 units on vbn (5/0.25 um) and on vbp (7/0.35 um), 2.5x the bias diodes, each written as one device with nf=20 | buy back the speed that the latch takes at the top of band 0 |
| latch | nfet_01v8_lvt 1.5/0.15 um and pfet_01v8_lvt 3/0.35 um, cross-coupled on the outputs | a quarter of the input pairs' W/L, so it has no stuck state |
| latch tails | 4 units on vbn and on vbp, nf=4 | bound the current with which the latch holds the old state |
| level sense | two 50 kohm res_high_po from outp and outn to cm | the level of the cell's own outputs, where the next cell takes them |
| reference | two 300 kohm res_high_po from vddl to vss | vddl/2 |
| level trim | a quarter unit on vbn and on vbp, each steered by a pair (4/0.5 um nfet, 8/0.5 um pfet) between cm and the reference | a fixed share of the tail that follows band and vc and stops with pdn |

The output of a complementary cell only moves once the opposite pair has turned off, so each pair
has to carry the full tail current with its input just past the middle of the swing. That, and
not the tail, sets the fastest the line can go (failures/line-flat-top.md).

### Leg coupling

In a complementary cell, outn is driven by inp alone and outp by inn alone, so a skew between the
legs at the input reaches the output inverted. Without coupling it even grew slightly, by about
1.1 a cell, and the clock buffers and each cell's own rise and fall difference kept feeding it.
On the old cell the skew between the legs of a tap grew from 30 ps at t0 to 80 ps at t16 with
alternating sign, and the taps' crossing level alternated between 0.63 and 0.69 V. The phase
steps alternated with them, up to 36 ps from T/16 at tt.

The latch makes the two legs switch together: once one output starts to move, the latch device
that it drives pulls the other output the same way. It sits on tails of its own (4 units), not on
the input pairs' tails. On shared tails the latch device that holds the old state has its gate at
a rail while the input pair takes over with its gate near mid swing, so it took a large share of
the starved current at the start of every edge, and the line slowed by half before the skew gain
fell to 0.85 a cell. On its own tails it can take no more than its own units
(failures/cell-leg-coupling.md gives the attempts). The skew gain of the cell is now about 0.7 a
cell, so a 20 ps skew injected at clk/clkb leaves 3.8 ps at t4 at tt. The leg skew of the taps
no longer alternates but settles within a few cells to about -20 ps, the same on every tap, so
the steps stay even (scratch run pw_new_tt: -51, -3, -33, -26 and -22 ps at t0, t1, t2, t4 and
t8).

### Level trim

Following section 2.3 of "A 16-phase 20 to 110 MHz low-jitter DLL with a sensitive open-loop
phase detector", the level of a cell's outputs, sensed by the resistor pair where the next cell
takes them, trims the tails of the cell that drives them. In the netlist the resistor pair and
the trim belong to the driving cell, so cell 16 closes its own loop on t16 and the dummy only
gives t16 the same input load as the other taps. A quarter unit on vbn is steered by an NMOS
pair: the side on cm draws from the PMOS tail node, the side on the reference goes to vddl. A quarter unit on vbp is steered by a PMOS
pair: the side on cm feeds the NMOS tail node, the side on the reference goes to vss. A level
above vddl/2 therefore takes current from the pull-up and leaves more of the pull-down, which
pulls the level back toward vddl/2. The trim is a fixed share of the tail (about 1/80 a side), so
it follows band and vc and turns off with pdn, when vbn goes to vss and vbp to vddl.

A DC sweep of one cell with both outputs forced to the same level confirms the sign (scratch deck
sign_tt, tt, band 1, vc 0.9 V, schematic, reference at 0.757 V):

| level | taken from the pull-up tail | fed into the pull-down tail |
|---|---|---|
| 0.60 V | 0.09 uA | 5.66 uA |
| 0.75 V | 1.75 uA | 2.60 uA |
| 0.90 V | 4.02 uA | 0.38 uA |

The trim does little for the spacing. The mean level of a tap moves by only about 10 mV for 30 ps
of leg skew, and a trim of a few units costs DC current at every cell. Without the trim the
scratch line gave the same spacing and skew and drew 0.19 mA less at the 500 MHz point
(failures/cell-leg-coupling.md).

The 6/0.15 um NMOS pair has 0.9 um2 of gate, three times the 2/4 um pair at twice the minimum
length of the spacing budget, which by the kit's area law was to keep the cell's share of the
spacing sigma below the budget's 1.0 ps. The chain deck gives the cell 1.07 ps of step sigma
(see Mismatch sources). Flicker noise is higher than at 0.3 um.

## Bias

line_bias turns vc into the tail bias of the cells (vbn, vbp), makes the cells' rail vddl and
gives the pump its reference current ipump. Its ports are unchanged.

| part | content |
|---|---|
| vddl | native nfet_03v3_nvt follower, 80 x 10/0.7 um, gate on a 25 kohm / 1.6 Mohm res_high_po divider (0.985 vdd) with 9.6 pF, 20 pF of MIM on vddl |
| vc to current | lvt NMOS 6.8/2 um with vc on the gate, plus a floor device 3.36/1.6 um on a 0.4 vdd tap of the same divider, into XMP0, a 32-unit lvt PMOS diode (1.0/0.5 um units) on vddl |
| band bank | 8 legs of 164, 99, 68, 50, 39, 30, 25 and 20 units on vddl, one a band, each split by two lvt PMOS cascodes (0.42/0.5 um units, 2 and 0.875 a vbn unit, the latter rounded to whole units) 16 to 7 between vbn and ipump |
| band switches | lvt NMOS between the cascodes and vbn or ipump, 1 and 0.44 um a vbn unit, driven from a NAND4 decoder by inverters on vsw, a 5 kohm / 5 pF rail from vdd |
| leg gates | each leg's gate reaches pref through an lvt NMOS 8/0.15 um and an lvt PMOS 8/0.35 um switch, closed for the selected band, and an off leg's gate is held at vddl by a 0.42/0.35 um PMOS |
| cascode bias | pcas from half the reference current through a copy of XMP0 and a 128-unit cascode diode, sunk through an NMOS mirror |
| start-up | XMSU (2/0.5 um) pulls pcas down while vbn is below about 0.3 V, sensed by an lvt NMOS 8/1 um against a 0.42/8 um PMOS load |
| vbn | NMOS diode, 8 units of 5/0.25 um (8/14 of a tail) |
| vbp | NMOS copy of vbn into an lvt PMOS diode on vddl, 8 units of 7/0.35 um |
| ipump | 7/16 of the vbn diode current, a quarter of a cell tail, into the pump's one-unit diode |
| pdn | the decoder turns every switch off, XMOFFN pulls vbn to vss and XMOFFP pulls vbp to vddl |

The band currents are 84, 53, 38, 28, 22, 17, 14 and 11 units of vbn current, as before. A leg
carries about 1.78 XMP0 units a vbn unit, because 7/23 of it goes to ipump and the rest sets the
band current. Bands 0 and 1 carry about 10 and 5 % more, for the reason given under ipump. No tail
current is set by a resistor, and the divider only sets gate voltages.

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
| range_500mhz | 2.0 ns or less | 1.377 ns (line_tt_d) | 1.924 ns (line_ss_d) | 0.987 ns (line_ff_d) |
| range_250mhz | 4.0 ns or more | 11.34 ns | 11.16 ns | 9.79 ns |
| band_overlap | 10 % or more | 77.1 % | 74.3 % | 77.1 % |

The runs named d ran on 3c0313d, which adds the start-up branch and the 0.42/0.5 um cascodes
(see Settling) and takes every operating point of the line bench in band 0 (see Bench). The
other rows of the table have not been rerun on it. The same runs give a leg skew at t4 of 4.62,
4.26 and 4.37 ps, band_step_max of 1.257, 1.274 and 1.247 and a power-down current of 359, 293
and 478 uA at tt, ss and ff. The spacing bench on the same commit gives 1.22 ps at tt (band 0 at
0.774 V, spacing_tt_d) and 0.96 ps at ss (band 0 at 1.219 V, spacing_ss_d) and 2.88 ps at ff (band 2 at 0.860 V,
spacing_ff_d).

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

On the present line (coupled cell, bias with the start-up branch) the ss 250 MHz point sits at
0.754 V in band 2 (a_drift_ss), and short-line runs at that vc (scratch budget.sp, schematic) give
3.900 ns at 27 C, 4.590 ns at -40 C and 3.620 ns at 125 C, or -0.264 and -0.073 %/C. The cold
figure has three parts of similar size. The vbn diode current falls from 64.4 to 58.9 uA, mostly
in the floor device XMFL (11.2 to 8.9 uA), which is worth about 5 %. vddl falls by 43 mV, from
1.415 to 1.372 V, because the native follower's threshold rises, which is worth about 5.5 %
(4.137 ns at -40 C with vddl held at 1.415 V and the vbn current matched, against 4.366 ns on
the follower). The cells at the same vddl and current are 7.1 % slower (4.137 against 3.862 ns).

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

### Leg gates

With every leg's gate on pref, the reference diode XMP0 (32 units) carried 908 units of leg gate,
and pref followed a vc step with a lag of about 3.5 ns at tt. The model bench fits the delay after
a step from 0.8 to 0.85 V in band 0 with two lags, and they came out at 4.3 and 4.2 ns (run
i2_model_tt, against 1.7 and 1.7 ns on the old bias), which put relock at 55 cycles. Now only the
selected leg's gate is switched onto pref. In a scratch copy of the model bench's bias step (tt,
band 0, schematic) pref reached 59 % of its step 2 ns after the step and 91 % after 6 ns, against
31 % and 72 % before, and the model bench's fit gave lags of 5.0 and 2.6 ns with relock at 49
cycles (run l_model_tt). What is left is vbn, whose diode of 8 units now drives 24 units of tail
gate in each of 18 cells, and pcas.

### ipump

ipump is split from the selected leg by the same cascodes that feed vbn, so its ratio to the vbn
diode current is set by the cascodes, as long as they and the switches keep their headroom. Before
the ipump side went to a quarter (next section) the ratio was 7 to 4, one cell tail (14 units
against the diode's 8). The table gives that ipump over 7/4 of the diode current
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
of the old copy). The pump's ratio must be set again from it. Above about 0.9 V
band 0's cascodes run out of headroom on vddl against the pump's diode (near 0.85 V at 500 uA),
and ipump falls behind the tail.

### ipump at a quarter

The pump used to sink ipump in a four-unit diode and mirror one unit into each of its sources, so
three quarters of ipump, about 212 uA at the tt 500 MHz lock point, only fed that diode. The ipump
side of every leg (cascode and switch) is now a quarter of what it was and the pump's diode XMn0 is
one unit, so the pump's sources run at the same current from a quarter of the leg current. The
ipump node sits at the same voltage, and the ipump cascodes run at the same current density with
the same headroom.

The legs could not simply follow the nominal split. At the top of each band the old ipump cascodes
lost headroom and passed their shortfall on to vbn, which gave band 0 about 13 % of its tail at
1.4 V. With a quarter of the ipump side that share is gone. Band 0 on 149 leg units (the nominal
split) kept the tail at low vc but lost 3 % of it at 0.8 V and 11 % at 1.4 V at tt, and 11 % at
1.4 V at ss, where band 0's top sets range_500mhz. Band 0 therefore has 164 units and band 1 99,
and the other bands follow the nominal split. The table gives the new bias over the old one (DC
sweeps of line_bias with the pump's diode and one pump unit as a probe, kit process corners at
1.8 V and 27 C, scratch dc, schematic).

| process | band | tail, vc 0.4 / 0.8 / 1.0 / 1.4 V | pump current, same points |
|---|---|---|---|
| tt | 0 | 1.089 / 1.059 / 0.971 / 0.940 | 1.081 / 1.055 / 0.989 / 0.970 |
| tt | 1 | 1.048 / 1.035 / 0.985 / 0.944 | 1.043 / 1.032 / 0.994 / 0.962 |
| tt | 2 | 1.010 / 1.003 / 0.973 / 0.938 | 1.003 / 0.997 / 0.977 / 0.950 |
| tt | 6 | 1.003 / 1.001 / 0.995 / 0.979 | 0.984 / 0.982 / 0.978 / 0.966 |
| tt | 7 | 1.014 / 1.012 / 1.009 / 0.999 | 1.065 / 1.064 / 1.059 / 1.041 |
| ss | 0 | 1.092 / 1.046 / 0.961 / 0.946 | 1.085 / 1.045 / 0.977 / 0.983 |
| ss | 2 | 1.011 / 1.001 / 0.966 / 0.951 | 1.004 / 0.997 / 0.970 / 0.961 |
| ff | 0 | 1.084 / 1.064 / 0.993 / 0.939 | 1.077 / 1.057 / 1.007 / 0.964 |
| ff | 6 | 1.002 / 1.000 / 0.997 / 0.976 | 0.983 / 0.981 / 0.978 / 0.964 |

Band 7's pump current is 6 % high because its ipump cascode is rounded from 9.6 to 10 units. So
band 0 now runs up to 9 % faster at the bottom of its range and up to 6 % slower at the top. The
line bench gives these rows on it (schematic):

| row | tt | ss | ff |
|---|---|---|---|
| range_500mhz | 1.371 ns (1.371) | 1.892 ns (1.896) | 0.986 ns (0.987) |
| range_250mhz | 11.07 ns (11.19) | 11.12 ns (11.19) | 9.70 ns (9.73) |
| band_overlap | 78.4 % (78.9) | 79.8 % (78.9) | 76.8 % (78.1) |
| skew_gain | 3.86 ps (3.68) | 3.55 ps (3.71) | 4.37 ps (4.15) |

The runs are q1_line_tt, q1_line_ss and q1_line_ff, with the figures of z_line_tt, z_line_ss and
z_line_ff in brackets. The ff run took its operating point in every band. The drift, spacing,
supply and agreement benches first ran on this bias, with the pump's 1.8x boost, in the CI run of
19142d1, whose figures are in the README.

A transient of line_bias and the whole pump at tt (vbn and vbp loaded with 2 pF each in place of the
cells, vc stepped 0.8 to 0.9 V in band 1, then band 1 to band 0, then 0.9 to 0.8 V, the extra legs
pulsed every other 2 ns; scratch settle) gave these pump currents, and the time to settle within
2 % of each step:

| | old bias, down / up | new bias, down / up |
|---|---|---|
| band 1, 0.8 V | 58.7 / 58.0 uA | 60.6 / 59.8 uA |
| band 0, 0.8 V | 90.2 / 89.0 uA | 95.1 / 93.8 uA |
| settling after the vc step up | 7.9 / 13.3 ns | 8.1 / 13.2 ns |
| settling after the band switch | 12.3 / 16.8 ns | 9.6 / 14.2 ns |
| settling after the vc step down | 9.8 / 13.7 ns | 8.4 / 12.4 ns |

The extra legs stay at 0.233 of the main sources on both (22.15 uA against 95.1 uA in band 0 at
0.8 V). The ipump node has a quarter of the diode's gate but the same mirror gates, so it settles
no slower than before.

The loop bench on this bias holds 39, 33 and 35 cycles at 500 MHz at tt, ss and ff and 28, 26 and
25 cycles at 250 MHz (q1_loop runs, schematic), against 26, 35, 37, 30, 26 and 27 before (z_loop
runs). At ff and 250 MHz the trimmed bias of failures/bias-trim-slow-bands.md held only 16
cycles, because its halved vbn diode settled slowly in the slow bands. Here the vbn diode and the
vbp branch are unchanged.

### Settling

The switch drivers first ran on vf. In the line bench's operating point at ff that state had the
band inputs between the rails, the drivers pulled vf through its 25 kohm to ground, vddl followed
and the line did not run in any band (line_ff_c7). They now have a 5 kohm / 5 pF rail of their
own, which still cuts the tone on the switch gates about tenfold (2.3 %/V of tail current per
volt on vdd at 62.5 MHz, AC run as above, against 18.6 %/V with the drivers on vdd). The ff line
bench still starts bands 1 to 7 from a poor operating point (Rows above).

pcas carries the gates of every leg's cascodes. When vc rises, prefc falls and XMCB's drop grows,
so pcas has to move down by more than pref (0.35 V for a step from 0.4 to 0.9 V at ss), and only
XMNS pulls it down, at half the reference current. With the 0.42/1 um cascodes (about 1200 um2 of
gate) pcas was the node still moving two periods after a step. A scratch run of the bench's
staircase at ss in band 0 (0.4, 0.9 and 1.4 V, 9 ns clock, scratch run stair) read 2.90 and
2.09 ns on the second edges of the 0.9 and 1.4 V steps, while the same line held at 1.4 V settles
to 1.88 ns. The table gives the same staircase with the cascode bias changed (schematic, ss).

| variant | 0.9 V step | 1.4 V step |
|---|---|---|
| 0.42/1 um cascodes, half the reference current (v0) | 2.899 ns | 2.090 ns |
| the same at the full reference current (v1) | 2.851 ns | 1.988 ns |
| 0.42/0.5 um cascodes, half as many units (v2) | 2.776 ns | 1.925 ns |
| both (v3) | 2.636 ns | 1.912 ns |

v2 is the bias now. It quarters the gate on pcas and costs no current. The 0.9 V step is still far
from settled (2.03 ns held), which the range rows do not read.

A fast rise of vddl also couples pcas up through the cascode gates, and with no current in the
copy XMPC and XMCB leave pcas near vddl, so every cascode is off and no band current flows. In a
power-up of line_bias and the line at ff (vdd ramped over 200 ns, band 1, vc 0.4 V, scratch run
pu) pcas sat at 1.44 V with vddl at 1.46 V 540 ns into the run, and vbn was still 0.16 V with no
ipump at 700 ns. The start-up branch holds pcas low while vbn is starved: in the same run with it
(pu2) pcas stays between 0.06 and 0.2 V, st falls once vbn passes about 0.65 V (that run had a 4/1 um regular NMOS as the sensor, the
bias now has an lvt 8/1 um one, which has not been run through a power-up), and the line runs
from 610 ns. The reference current arrives late in both runs because the floor device waits on vf,
whose filter has a 240 ns time constant. In normal operation st stays below 15 mV (operating
points at ff and -40 C in band 0, ss and 125 C in bands 0 and 7, vc 0.4 V). In power-down vbn is
at vss, so XMSU holds pcas low, and XMPC and XMCB then conduct as two diodes across vddl: the
power-down current of the line_bias pin rose from 260 to 360 uA at tt and from 208 to 293 uA at
ss (line_tt_b and line_ss_b against the merged tree). Gating st with pdn removed that, but then
the line bench's operating point of band 0 at ff no longer converged (line_ff_c), so it is open.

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

The line bench (benches/line.sp with meas.line, schematic) gives these delays in ns with the
coupled cell, from the runs `signoff sim signoff/dll.toml line --corner C --out
build/signoff/cell_line_C`, one corner at a time, on the deck and cell of this commit.
The curves below predate the bias on vddl. Its range figures are under Bias, Rows, and its
curves are in line_curves.csv of the runs named there.

The line bench (benches/line.sp with meas.line, schematic) gave these delays in ns, from the runs
`signoff sim signoff/dll.toml line --corner C`, one corner at a time. tt and ss ran on commit
523f963. The ff column comes from commit 835233c, whose converter and leg switches were narrower
(16/0.35 um), without device bypass. That only changes band 0 and band 1 above 1.2 V, where the
wider switches give more current. The ff run of the final deck failed (see Open points).

| band | tt 0.4 V | tt 0.9 V | tt 1.4 V | ss 0.4 V | ss 0.9 V | ss 1.4 V | ff 0.4 V | ff 0.9 V | ff 1.4 V |
|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.40 | 1.70 | 1.33 | 3.98 | 2.27 | 1.82 | 2.55 | 1.20 | 0.91 |
| 1 | 4.50 | 2.03 | 1.40 | 4.98 | 2.68 | 1.92 | 3.47 | 1.52 | 1.02 |
| 2 | 5.50 | 2.36 | 1.50 | 5.94 | 3.08 | 2.04 | 4.20 | 1.73 | 1.06 |
| 3 | 6.63 | 2.76 | 1.64 | 6.95 | 3.53 | 2.20 | 5.01 | 2.05 | 1.17 |
| 4 | 7.67 | 3.16 | 1.78 | 7.90 | 3.98 | 2.37 | 5.73 | 2.37 | 1.29 |
| 5 | 8.93 | 3.67 | 1.97 | 9.02 | 4.60 | 2.60 | 6.61 | 2.77 | 1.45 |
| 6 | 9.96 | 4.17 | 2.14 | 9.85 | 5.08 | 2.80 | 7.34 | 3.13 | 1.60 |
| 7 | 11.39 | 4.91 | 2.39 | 10.95 | 5.90 | 3.11 | 8.44 | 3.69 | 1.81 |

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| min_delay_ns (range_500mhz) | 1.328 | 1.825 | 0.911 | 2.0 or less |
| max_delay_ns (range_250mhz) | 11.39 | 10.95 | 8.44 | 4.0 or more |
| band_overlap_pct | 77.7 | 78.3 | 76.5 | 10 or more |
| tuning_ratio_min | 2.56 | 2.18 | 2.80 | 2.0 or more (budget) |
| band_step_max at 0.9 V | 1.196 | 1.182 | 1.268 | 1.25 or less (budget) |
| leg_skew_in_ps | 19.2 | 20.4 | 19.5 | within 5 of 20, or refused |
| leg_skew_t4_ps (skew_gain) | 3.84 | 3.56 | 4.83 | 2 or less |
| pdn_current_ua | 154 | 130 | 198 |  |

The line is slower than with the old cell at the same vc (band 0 at 1.4 V read 1.10, 1.51 and
0.80 ns at tt, ss and ff), so range_500mhz has less margin at ss, 1.82 ns against 2.0 ns.
band_step_max at ff is now above its 1.25 budget, between bands 0 and 1, and the loop's lock
points move up in vc: the spacing bench finds one period at band 0 and 0.781 V at tt and at
band 0 and 1.141 V at ss (runs cell_spacing_tt and cell_spacing_ss).
The fine curves of the present line are under Fine curves below.

The slope Q = -dD/d(1/ipump) below was measured on the old cell.

### Fine curves

`make tuning` runs the line bench with eleven control voltages a band, 0.1 V apart, at tt, ss and
ff (benches/line_fine.toml, schematic). We ran the corners one at a time, `signoff sim
benches/line_fine.toml line --corner C --out build/signoff/line_fine_C`, on the line before the
lvt phase buffer and the cell tails written with nf (75234dd, which move the range rows by less
than 1 %, see Mismatch sources). tt and ff pass as line_fine_tt and line_fine_ff. The first ss run
(line_fine_ss) refused band 7 (see below), and the ss rerun with 12 ns x 1.14^band periods passes
as line_fine_ss2. doc/plots/tuning_corners.png is drawn from the three runs' line_curves.csv with
the target's plot command.

| figure | tt | ss | ff |
|---|---|---|---|
| min_delay_ns | 1.361 | 1.872 | 0.980 |
| max_delay_ns | 13.35 | 15.79 | 10.61 |
| band_overlap_pct | 66.0 | 64.2 | 67.5 |
| tuning_ratio_min | 2.56 | 2.26 | 2.69 |
| band_step_max | 1.205 | 1.177 | 1.229 |
| leg_skew_t4_ps | 3.86 | 3.55 | 4.37 |
| CPU | 16.5 min | 27.6 min (line_fine_ss), about 23 min wall beside seven other runs (line_fine_ss2) | 28.3 min |

Each band's run takes its operating point in band 0, and in the slow bands the bias then needs
more than 200 ns at 0.4 V to settle. The fine runs hold the first step for extra periods (hold
of 6 at tt and ff and 12 at ss, failures/line-fine-first-step.md), so their 0.4 V points are
settled. The main line bench has no hold, and its band 7 at 0.4 V reads short, 11.07 ns at tt in
the CI run of 19142d1 against 13.35 ns here, which errs on the safe side for range_250mhz.

At ss band 7 then settles at 16.1 ns at 0.4 V. That is longer than 0.7 of its 22.5 ns period
(9 ns x 1.14^7), so the edge before the 0.5 V step is still in flight when vc moves, the step
keeps one flat edge and the post refuses the band. Bands 0 to 6 of the same run pass meas.line's
checks one by one, and the loop-gain table below reads bands 0 and 2 from them. The ss corner
now takes the 12 ns x 1.14^band periods of the 27 C record (line_fine_ss2).

Every other step holds two periods as in the main bench. Above about 0.85 V the second edge
agrees with the operating-point-started line tables of the model bench in the CI run of 19142d1
within 2 % (band 0 at tt and 0.9 V, 1.556 against 1.564 ns). Lower down in the slow bands the
bias is still moving, and the curve reads the delay of a lower vc: band 7 at tt reads 11.39 ns at
0.6 V against 10.23 ns in the table, and band 2 4.91 against 4.52 ns.

## Phase spacing

The spacing bench (doc/corners.md) holds dll_core at one period of line delay and reads the
fifteen adjacent steps of the buffered phases against T/16, on the rising phase edges only. Each
step is the delay of one cell plus the difference of two phase buffers' delays, so under mismatch
its error is a cell's delay error plus two buffers' errors. The nominal runs of the present line
and buffer (`signoff sim signoff/dll.toml spacing --corner tt,ss,ff --samples 0`, run p2_nom,
schematic) give these worst steps:

| corner | band, vc at one period | spacing_corners | search reads | CPU |
|---|---|---|---|---|
| tt | 0, 0.760 V | 0.93 ps | 6 | 0.9 min |
| ss | 0, 1.141 V | 3.63 ps | 5 | 0.8 min |
| ff | 2, 0.859 V | 2.78 ps | 6 | 2.5 min |

At ss the first steps ring (-3.63, +2.07, -1.52, +0.54 ps). The line's leg skew there starts at
29 ps on t0 and swings 21.7 ps between t1 and t2 before it settles near 10 ps, because a cell
passes on about 0.7 of its input's skew (skew_gain), and the line's differential crossings step by
about -0.13 ps per ps of change in leg skew. A buffer that weights the two legs equally passes
that on. See Leg weighting below.

### Mismatch sources

The kit's mismatch model moves only Vt, with a sigma of A/sqrt(W L) for each instance. A is
3.36 mV um for nfet_01v8, 5.46 for nfet_01v8_lvt, 5.86 for pfet_01v8 and 10.89 for pfet_01v8_lvt.
The standard nfet's offset is then scaled by a W and L factor that is 1.7 at 3/0.15 um and 3 to 4
below 1 um, so a small standard nfet mismatches two to four times as much as an lvt one of the same
size. The draw is made once for each instance and scaled by the instance's own W and L, never by
m, so a kit device with m=20 gets the sigma of one finger shared by all twenty. The cells' tails
are therefore written with nf, and the line_bias and pump devices written with m= carry the same
pessimism.

We measured each device's share in scratch decks (build/scratch/sens, schematic, nominal tt
models). The taps t3 to t6 and vbn, vbp and vddl were saved from a 16 ns run of the spacing deck
held at the nominal tt lock point (band 0, vc 0.758 V). The buffer deck drives one buffer for each
device from the saved t5, with its 20 fF wire, clkbuf_4 and clkbuf_2 load, and puts a 10 mV source
in series with one gate in each copy (Vt up for either type). The chain deck drives five cells and
their buffers from the saved t3 with the bias held, shifts one device of the second cell or of its
buffer, and reads the change of every buffered step. A shifted cell device also moves the next
two steps by up to a third as much, through the shape of its output, so the chain's shares are the
root sum of squares over the steps that a device moves. The ps column is that times the kit's Vt
sigma for the device's size.

Phase buffer, rising edge (devices below those listed add less than 0.1 ps each):

| device | type, W/L (um) | ps/mV | sigma (mV) | ps |
|---|---|---|---|---|
| XM4, input pfet on inn | pfet_01v8 3/0.15 | +0.081 | 8.7 | 0.70 |
| XM1, input nfet on inp | nfet_01v8_lvt 3/0.15 | +0.084 | 8.1 | 0.68 |
| XM8, restoring nfet on y | nfet_01v8_lvt 1.8/0.15 | +0.046 | 10.5 | 0.49 |
| XM13, output pfet | pfet_01v8 4.4/0.15 | +0.055 | 7.2 | 0.39 |
| XMx4, cross-coupled nfet on y | nfet_01v8_lvt 0.42/0.25 | -0.016 | 16.8 | 0.27 |
| XM11, latch pfet on b | pfet_01v8 1/0.15 | -0.007 | 15.1 | 0.10 |
| all 30, root sum of squares | | | | 1.21 |

The rising phase edge runs from inp rising and inn falling through XM1 and XM4 to x and y, through
XM8 to b and through XM13 to the output. The devices of the falling edge (XM2, XM3, XM7, XM14) move
the rising edge by less than 0.01 ps/mV. Sixty buffers with mismatch on the same saved taps give
a rising delay sigma of 0.90 and 1.04 ps (seeds 11 and 12) against the root sum's 1.21 ps, where
the earlier buffer gave 1.88 and 1.75 ps against 1.91 ps. The buffer's input devices now set most
of it. Their sigma only falls with area, which loads the taps: the input devices of a buffer are
about an eighth of a tap's gate area, and range_500mhz at ss has 6 % to spare.

Delay cell, buffered step (all other devices add less than 0.1 ps each):

| device | type, W/L (um) | sigma (mV) | ps |
|---|---|---|---|
| XMN1, nmos input on inp | nfet_01v8_lvt 6/0.15 | 5.8 | 0.71 |
| XMP2, pmos input on inn | pfet_01v8_lvt 12/0.35 | 5.3 | 0.58 |
| XMTN, nmos tail | nfet_01v8 100/0.25, nf=20 | 0.8 | 0.35 |
| XMTP, pmos tail | pfet_01v8_lvt 140/0.35, nf=20 | 1.6 | 0.29 |
| XMXP2, latch pmos | pfet_01v8_lvt 3/0.35 | 10.6 | 0.24 |
| XMXN1, latch nmos | nfet_01v8_lvt 1.5/0.15 | 11.5 | 0.22 |
| all 20, root sum of squares | | | 1.07 |

A step then has sqrt(1.07^2 + 2 x 1.21^2) = 1.97 ps of sigma. Forty five-cell chains with every
device mismatched (seeds 11 and 12, build/scratch/sens) spread their interior steps by 1.93 and
2.13 ps rms, and the same chains with the earlier buffer by 2.89 ps (seed 11).

### Leg weighting

The buffer's x and y inverters each follow one leg, and the two cross-coupled pairs pull x and y,
then a and b, together, so the output edge averages the legs. Delaying one leg of the saved t5 by
10 ps moves the rising phase edge by 4.93 ps for inp and 5.20 ps for inn. Weights of 0.37 and 0.62,
which the cross-coupled nfets at 0.5 um length gave, turned the leg-skew ringing at the start of
the line into a step0 of -5.54 ps at ss, and the weak latch made step0 about 2 ps short on average
over the mismatch samples (by 2.4 ps over seeds 1 to 20 and 1.1 ps over seeds 21 to 60, run
p1_spacing), which put the worst of them there. The cross-coupled nfets therefore
stay at 0.25 um.

### Results

| row | figure | run |
|---|---|---|
| spacing_mismatch, 20 samples at tt (seeds 1 to 20) | 2.17 to 5.70 ps | p3_mc |
| spacing_mismatch_more, 10 samples at tt (seeds 21 to 30) | 2.21 to 6.21 ps | p3_mc |
| 40 further samples at tt (seeds 21 to 60, make spacing-more) | 1.70 to 6.65 ps | p3_mc |
| steps of the 20 and of the 40 samples | 1.93 and 1.99 ps rms | p3_mc |
| spacing_corners | 0.93, 3.63, 2.78 ps at tt, ss, ff | p2_nom |
| range_500mhz, range_250mhz, skew_gain at ss | 1.876 ns, 10.91 ns, 3.51 ps | p3_line_ss |
| supply_jitter at ss | 11.89 ps | p3_supply_ss |
| loop at tt, 500 MHz | 51 cycles held, 2.85 ps static error, duty 50.75 to 50.85 %, 10.77 mW | p3_loop_tt |

The spacing runs are `signoff sim signoff/dll.toml spacing spacing_more --corner tt --samples 40`
(p3_mc) on the schematic. With 8 ps at about four sigma of a step, the 900 steps of the sixty
samples are expected to stay within it, and the 300-sample record (make spacing-300) has not been
run. The CI run of 9d06455 gave the same spacing figures (with twenty further samples, seeds 21
to 40, at 2.21 to 6.21 ps) and read model_agreement at ff at 28.6 %, which stands on
signoff/pending (failures/agreement-ff-ring.md). Its other figures are in the README.

Each buffer draws 157 uW from vdd in the buffer deck against 129 uW before, because XM13 and its
dummy on a are twice as wide and the restoring inverters are wider (1.8 um pfets and nfets in place
of 1.2 and 0.6 um), so the loop at tt and 500 MHz draws 0.49 mW more.

The sixty samples took 0.7 to 2.4 CPU minutes each, 1.23 on average, with eight runs at once. The
nominal ff point reaches the transient operating point, since the deck sets only the phase
buffers' a and b latches; a scratch copy that also set x and y found its operating point at once
on the earlier buffer but sent the bench's own ff run to the transient operating point, and we
have not found why the two differ.

## Band plan and k27

The 27 C record has been rerun on the line before the lvt phase buffer and the cell tails written
with nf (75234dd), one corner at a time: ff27 as line_k27_ff27 (20.1 CPU minutes) and ss27 as
line_k27_ss27 (`signoff sim benches/line_k27.toml line --corner ss27 --out
build/signoff/line_k27_ss27`, about 22 minutes wall beside seven other runs), both schematic.
doc/plots/tuning_27c.png and the figures below come from the two runs with the commands of the make
target.

| band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| ss27 at 0.73 V (ns) | 2.64 | 3.41 | 4.27 | 5.17 | 6.06 | 7.35 | 8.23 | 9.98 |
| ff27 at 0.73 V (ns) | 1.65 | 2.15 | 2.69 | 3.26 | 3.79 | 4.45 | 4.94 | 5.69 |

| figure | value | budget |
|---|---|---|
| k27 (worst band at 0.73 V) | 1.75 | |
| k27 of band 0 | 1.60 | |
| band span at 0.73 V, worse of ss27 and ff27 | 3.45 | 1.6 k27 = 2.80 |
| band 0 at ss27, 0.73 V | **2.64 ns** | 2.5 ns or less |
| band 7 at ff27, 0.73 V | 5.69 ns | 4.0 ns or more |
| largest adjacent step at ss27, 0.73 V | **1.29** (band 0 to 1) | 1.25 or less |

Two budgets of the band plan now miss at ss27. Band 0 is 9 % slower than the old record's 2.42 ns,
and its step to band 1 is 1.29. The same slow band 0 is why the loop at ss and 500 MHz locks on
band 0's flat top at 1.166 V, where beta is a tenth of the 0.07 aimed at (Loop gain at the lock
points). Band 7 at ff27 reads 5.69 ns against the 4.56 ns of the old record, with room to spare.
Note that 0.73 V lies where a step of the fine staircase has not quite settled by its second
edge (see Fine curves), which reads the slow bands a little slow.

The legs are 84, 53, 38, 28, 22, 17, 14 and 11 units. The current steps are largest at the fast
end (1.58 from band 0 to band 1) because there the fixed part a takes a larger share of the
delay, so the delay steps come out between 1.15 and 1.23 everywhere. Band 0 is sized for the ss
27 C budget and band 7 for the ff 27 C budget.

The old 27 C record, before the bias on vddl (523f963), gave the figures below. Its first run
failed in the post at ss27 (failures/line-bench-balanced-start.md), and ss27 was rerun alone after
the fix. CPU: 28.6 min at ff27 and 24.5 min at ss27.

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

The loop gain a cycle is beta = |K_line| I_cp / C_loop. We take each lock point from the loop
bench of the CI run of 19142d1, with the band that the search kept there and vc averaged over the
last ten reference periods. K_line is the slope of that band's fine tuning curve at that vc (runs
line_fine_tt, line_fine_ss and line_fine_ff, schematic, see Fine curves; at ss from the band
records, because the post refused band 7). I_cp is the mean of the pump's static up and down currents in normal mode at the same band and vc, and C_loop is the loop
capacitance on vc. Both come from the model bench of the same CI run (its pump tables and
LOOP_CAP_FF), so the pump is the present one, with the ipump side of line_bias at 7/16 of the vbn
diode current and the pump's one-unit diode. `python3 -m meas.beta` makes the table
(doc/measurement.md).

| corner | fref | band | lock vc | D on the curve | K_line | I_cp | C_loop | beta |
|---|---|---|---|---|---|---|---|---|
| tt | 500 MHz | 0 | 0.762 V | 1.908 ns | -3.81 ns/V | 103.7 uA | 4615 fF | 0.0857 |
| tt | 250 MHz | 4 | 0.799 V | 3.781 ns | -10.70 ns/V | 30.3 uA | 4615 fF | 0.0704 |
| ss | 500 MHz | 0 | 1.166 V | 1.906 ns | -0.24 ns/V | 156.3 uA | 5145 fF | 0.0074 |
| ss | 250 MHz | 2 | 0.731 V | 3.977 ns | -10.07 ns/V | 32.7 uA | 5145 fF | 0.0640 |
| ff | 500 MHz | 2 | 0.855 V | 1.880 ns | -4.23 ns/V | 84.0 uA | 4110 fF | 0.0865 |
| ff | 250 MHz | 6 | 0.837 V | 3.695 ns | -10.60 ns/V | 29.6 uA | 4110 fF | 0.0765 |

The band and lock vc come from the loop runs (spec/loop/C_fref_F of the CI run), D and K_line from
line_fine_C, and I_cp and C_loop from the model runs (spec/model/C of the CI run).

beta lies between 0.0074 and 0.0865, a spread of 11.7. The ss 500 MHz point is far outside 0.07
to 0.15. There the search keeps band 0, and the loop locks at 1.166 V on the flat top of the curve, where K_line is only
-0.24 ns/V, so beta is 0.0074, about a tenth of the window's lower end. The ss 250 MHz point reads
0.0640, 9 % below it, and tt 250 MHz sits at its lower end. Without the ss 500 MHz point the
other five spread by 1.35, from 0.064 to 0.087.

The loop's line is slower than the bench's, because of the receiver's edges, the running line
and the divider's load on clk (line_receiver_drive, model_line_running and divider_clock_load on
the pending list), so every lock point sits where the fine curve reads 1.88 to 1.91 ns for a 2 ns
period and 3.70 to 3.98 ns for 4 ns. In band 0 at ss the fine curve passes 2.0 ns near 0.99 V,
but the loop needs the bench's 1.91 ns, which band 0 only reaches on its flat top.

Two effects that the table leaves out move beta by up to about a fifth. The pulsed pump current
differs from the static one by 0.92 to 1.12 (the model's pulse gains at its three ramps, mean of up and
down, same runs). The fine curves hold each step for two periods, and below about 0.85 V the bias
has not settled by the second edge, so they read steeper than curves of settled points. The
operating-point-started line tables of the same model runs give K_line of -3.39, -9.15, -0.30,
-7.85, -4.04 and -9.45 ns/V at the six points in the order of the table, which makes beta 0.076, 0.060, 0.0093,
0.050, 0.083 and 0.068.

The old table (old ipump copy, I_cp = ipump/4, 2 pF assumed) gave 0.109 to 0.251. The measured
loop capacitance is 4.1 to 5.1 pF, which sets most of the change in level.

## Power

The loop bench at tt and 500 MHz draws 10.32 mW with the ipump side at a quarter (run
q1_loop_tt_500e6, schematic) against 10.67 mW before (z_loop_tt_500e6), so the power row still
misses its 10 mW by 0.32 mW. Power by block, at the end of this section, gives the split at that
point. With the lvt phase buffer and the cell tails written with nf it draws 10.28 mW
(m3_loop_tt_500e6), and the split has not been measured on that change. A transient of line_bias
and the pump alone (scratch settle) drew 225 uA less from vdd in band 0 at 0.8 V with the quarter
ipump side, 1.097 against 1.322 mA.

The bench holds the DAC at its start code after the release, code 29 at tt. A DC operating point
of the DAC alone at tt (scratch dac) gives 360 uW at code 29, 335 uW at code 26 and 0.01 uW at code
0. dll_ctrl enters TRACK when boost ends and starts its first SAR conversion on the next clk_div
edge. A conversion shows trial codes for 7 of every 16 clk_div cycles, 56 reference cycles, so the
last 30 cycles of the bench, where the power is read, fall inside the first one. There the logic
would show codes 32, 16 and 24 on the way to 29 (129, 160 and 233 uW), and it would strobe the
comparator in each cycle of the conversion, which the bench does not do. Averaged over whole 16-cycle SAR
periods the ladder draws about 0.11 mW (seven cycles at codes 32, 16, 24, 28, 30, 29 and 29, 256 uW
on average), so the IP in steady TRACK draws about 0.25 mW less than the bench reads, near
10.07 mW plus the comparator's strobes. Matching the bench to the logic would need the SAR's
trial codes and strobes and a run past a whole SAR period, more than twice the present length, so
the bench is unchanged and its figure stands.

The coupled cell costs current. At tt with a 500 MHz clock on band 1 and the same line delay
(1.96 ns), the line_bias pin draws 3.84 mA (6.9 mW) with the coupled cell at vc 0.92 V against
2.51 mA (4.5 mW) with the old cell at vc 0.78 V (scratch runs pw_new_tt and pw_base_tt of the
whole line, schematic). In cell 5 the main tails average 123 uA, the latch tails 20 uA and the
two trim units 4 and 6 uA. ipump at that point is 468 uA against 323 uA. The old cell's pin drew
4.69 mW at its 500 MHz point, above the 4.0 mW budget. The loop bench at tt and 500 MHz
(`signoff sim signoff/dll.toml loop --corner tt --at fref=500e6 --out
build/signoff/cell_loop_tt500`, schematic) gives 11.08 mW with the coupled cell against 9.20 mW
in the last CI run, so the power row misses its 10 mW. The same run locks on band 0 and holds
20 cycles within 15 ps (29 before), with a static phase error of 8.5 ps (4.1 ps before) and a
start error of 165.7 ps.

In power-down the line_bias pin draws 154 uA at tt and 130 uA at ss (pdn_current_ua, band 1 at
vc 0.9 V). The cells' vddl/2 dividers take about 41 uA of it (seventeen 600 kohm pairs on
1.45 V). The rest is line_bias, whose vc converter and dividers stay on with pdn.
This was measured on the old bias and has not been repeated on the bias on vddl. The ipump copy
is gone and the legs now carry 3.4 XMP0 units a vbn unit from vddl, which is drawn through the
follower from vdd.

At tt with a 500 MHz clock, band 1 and vc 0.815 V (near the 500 MHz lock point), the vdd pin of
line_bias draws 2.60 mA, 4.69 mW, of which 0.67 mW is the ipump copy that the pump sinks (scratch
run of the whole line, schematic). That is above the 4.0 mW of the power budget. The first cut drew
2.88 mW at its own 500 MHz point, and the difference is the wider pairs and tails, which add about
half again to the charge that every edge moves.

### Power by block

The split comes from a scratch copy of the loop bench's deck (scratch power_split_tt, schematic),
built from the run folder of split_loop_tt_500e6: tt, 500 MHz, band 0, code 29 and 10.3155 mW,
the same as the CI run of 19142d1. The copy puts a zero-volt source on the vdd pin of every block,
on the vddl pin of each of the 18 cells, on every branch of line_bias and on the branches of
cell 8. Each figure is the mean over the bench's own window, the last 20 reference periods (111.2
to 151.2 ns, vc 0.763 V, vddl 1.424 V). Power is the current times 1.8 V, since the follower
passes all of vddl's current from vdd. The copy gives 10.3155 mW, and the blocks add up to it
within 0.001 %.

| block | current | power | share |
|---|---|---|---|
| line_bias pin (18 cells on vddl and the bias) | 3342.5 uA | 6.017 mW | 58.3 % |
| 16 phase buffers | 1160.9 uA | 2.090 mW | 20.3 % |
| replica buffer on ref_buf | 73.3 uA | 0.132 mW | 1.3 % |
| pump | 311.8 uA | 0.561 mW | 5.4 % |
| DAC at code 29 | 200.2 uA | 0.360 mW | 3.5 % |
| receiver | 187.3 uA | 0.337 mW | 3.3 % |
| pulse generator | 162.5 uA | 0.293 mW | 2.8 % |
| tap loads (17 clkbuf_2, the ref_buf load replica, two clkbuf_1) | 158.5 uA | 0.285 mW | 2.8 % |
| samplers (detector 25.2 uA, two coarse 42.8 uA) | 68.0 uA | 0.122 mW | 1.2 % |
| comparator, monitor, divider | 27.3, 26.3, 12.1 uA | 0.118 mW | 1.1 % |
| total | 5730.8 uA | 10.316 mW | |

Inside the line_bias pin, the branches split as follows. The leg's two parts are measured at the
vbn diode's drain and at the pump's ipump pin.

| branch | devices | current | power |
|---|---|---|---|
| the 18 cells on vddl | delay_line | 2708.1 uA | 4.875 mW |
| leg of band 0 | XMLEG0 | 289.1 uA | 0.520 mW |
| of which to the vbn diode | XMCAS0, XMN0 | 208.2 uA | 0.375 mW |
| of which to ipump | XMCAP0, the pump's XMn0 | 80.7 uA | 0.145 mW |
| vbp branch | XMNP, XMPD | 216.2 uA | 0.389 mW |
| cascode bias copy | XMPM and XMND 33.0 uA, XMPC and XMCB 31.9 uA | 65.0 uA | 0.117 mW |
| reference, the vc converter | XMP0 into XMVI 43.6 uA and XMFL 18.3 uA | 61.8 uA | 0.111 mW |
| start-up | XMSL | 1.4 uA | 0.003 mW |
| rail filter divider | XRF, XRFA, XRFB | 1.0 uA | 0.002 mW |
| band decoder and switch drivers | | 0.0 uA | 0.000 mW |

ipump is 0.39 of the diode's current here against the 7/16 of the sizing. A second copy of the
deck that also saves node voltages (loop_probe in the same scratch folder, 10.3155 mW) has ipump at
0.831 V against 0.748 V on vbn, so with both cascodes' sources on leg0 at 1.060 V and their gates
on pcas at 0.436 V, XMCAP0 has 0.224 V across it against 0.308 V for XMCAS0 and passes less than
its width ratio. Since vddl sits at 1.424 V, 1.26 mW of the pin is dropped across the follower XMF.

The cells dominate with 4.87 mW, 47 % of the loop. A loaded cell draws 154.5 uA (153.9 to
155.2 uA over cells 1 to 16, 152.6 uA in the input cell). In cell 8 the main tail XMTP carries
126.2 uA, the latch tail 18.1 uA, the trim units 5.7 uA (XMUP) and 2.5 uA (XMSNB) and the vddl/2
divider 2.2 uA. The dummy cell draws only 83.6 uA, with 65.5 uA in its main tail, because its
outputs carry 2 fF of wire and nothing else. Its tail current follows the charge that it moves on
its outputs, and its tail nodes sit closer to the rails than a loaded cell's (tailp averages
1.398 V against 1.363 V in cell 16, with vddl at 1.424 V). The phase buffers come next with
2.22 mW, and the bias branches of line_bias take 1.14 mW.

Four branches carry current that no tail needs. The savings below are estimates from the
measured currents at 1.8 V, and none has been run.

| branch | current | saving | what it puts at risk |
|---|---|---|---|
| the dummy cell | 83.6 uA | up to 0.150 mW | the load on t16, which must match a running cell's input |
| vddl/2 dividers of the 18 cells | 39.8 uA (2.2 uA in cell 8) | 0.068 mW with one divider for the line | one shared node on every cell's trim |
| cascode bias copy | 65.0 uA | 0.058 mW at half its current | pcas is the slow node (bias_step_settling), and the halved bias's ff operating point converged again with the copy back at full current (failures/bias-half-vbp-lag.md) |
| DAC at its held code | 200.2 uA | about 0.25 mW in steady TRACK | nothing in the circuit, since only the bench holds the code (see above) |

The three branches in the circuit come to 0.28 mW, short of the 0.32 mW that the row needs. The
vbn diode and the vbp branch do set the tails' bias, but their size is set by settling. Halving
either would save about 0.19 mW, and both have been tried (failures/bias-half-vbp-lag.md,
failures/bias-trim-slow-bands.md). Halving the reference with the leg ratio doubled would save
0.056 mW, but pref would then drive the same leg gate on half the current, and pref's lag already
held relock back (failures/bias-pref-lag.md).

## Bench

The bench (benches/line.sp, figures by meas.line) drives clk/clkb through clkbuf_4 gates from
50 ohm sources and loads every tap with a phase buffer whose output carries 20 fF and a clkbuf_4.
For each band it steps vc over 0.4, 0.9 and 1.4 V (the `vcstep` parameter, 0.5 V by default),
two clock periods a step, and the clock period is matched to the band's slowest delay
(9 ns x 1.14^band by default, set by `pfirst` and `pratio`). meas.line takes the last of the two
edges on each step, pairs input and output edges in order and refuses a record that loses an
edge. The 27 C record of `make line-k27` uses 0.1 V steps, with 12 ns x 1.14^band and the first step
held eight more periods at ss27, and the fine curves' 9 ns x 1.14^band and six at ff27.

After the bands the bench runs the leg skew twice (band 1, vc 0.9 V, 3 ns clock, clkb's source
0 and 20 ps late) and then a 200 ns run in which pdn rises at 5 ns, for the current of the
line_bias pin in power-down (doc/measurement.md defines the figures).

Every run takes its operating point in band 0 and switches the band bits at 0.2 ns, and the deck
adds a 10 Gohm shunt to every node. At ff the operating point of bands 1 to 7, and with the
start-up branch also of band 0, does not converge, and true gmin stepping stops on a point that
is no solution of the circuit (failures/line-ff-bias-start.md). The band switch settles within
the first step at 0.4 V only in part: at ss in band 1 the two edges of that step read 5.06 and
5.40 ns (line_ss_b), so the low end of each curve reads short, which errs on the safe side for
range_250mhz and band_overlap.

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

CPU time of the bench with the coupled cell (user time of `signoff sim`, runs cell_line_C):

| corner | CPU |
|---|---|
| tt | 8.4 min |
| ss | 6.5 min |
| ff | 8.9 min |

With the old cell the band runs took 7.0 and 6.7 minutes at tt and ss. In scratch runs of the
same lengths the two skew runs took about 30 s each and a 300 ns power-down run 43 s.

The phase buffers take most of it. A scratch run of band 0 without them took a tenth of the
CPU. At ff (-40 C) the buffers need about 8 Newton iterations a time step against 4.5 at tt and
ff27 (ngspice rusage of the same scratch run), which is why ff costs about twice as much.
Neither dropping a cross-coupled pair nor the power-down switches of the buffer (scratch
variants) changed that count, and looser vntol and abstol did not either.

## Open points

- skew_gain misses: 20 ps at clk/clkb leaves 3.8 ps at t4 at tt and 3.6 ps at ss (limit 2 ps).
  A latch of 2/0.15 and 4/0.35 um on 6-unit tails reaches 1.4 ps in a scratch run but reads
  2.01 ns at ss on band 0 at 1.4 V, against the 2.0 ns of range_500mhz
  (failures/cell-leg-coupling.md). The same coupling in cell 0 alone met skew_gain without
  costing range, but it hands t0 to cell 1 far from the taps' settled leg skew, and the spacing
  bench at ff read 8.75 ps against 2.70 ps (failures/input-cell.md).
- The dummy on t16 still runs on full tails. A dummy of the input pairs on 4 tail units saves
  about 57 uA and leaves t16 alone, but it moves the line bench's operating point at ff onto the
  false point (failures/dummy-cell-tails.md).
- The coupled cell draws about half again the current of the old one at the same delay, and the
  loop's power row misses at tt and 500 MHz, 10.32 mW against 10 mW with the ipump side at a
  quarter (q1_loop_tt_500e6, see Power).
- The ipump side at a quarter moves band 0's tail by +9 to -6 % over its range. The line bench
  keeps its rows, but the drift, spacing, supply and agreement benches have not been run on it
  (see ipump at a quarter).
- Each cell hangs about 24 units of tail gate on vbn and vbp against 14 before, and ipump is now
  about 0.7 of a tail instead of one (20 tail units against the 8-unit diodes), which moves the
  loop gain and slows the bias. Only the loop at tt and 500 MHz has been rerun with the coupled
  cell. The other loop points and the agreement, drift, supply and model benches have not.
- The bench is over its CPU budget (see Bench), and the second edge of a step was not checked
  against a third for the coupled cell (failures/line-bench-short-periods.md).
- line_bias keeps its vc converter on with pdn, which sets most of the power-down current.
- ipump ran 1.4 to 1.65 times its nominal ratio to the leg current on the old cell, depending on
  band and vc.
- The vddl attenuation comes from an AC run of line_bias alone, not from the supply bench.
- The ff run of the final deck (bypass, reset and nodeset, on 523f963) failed in its post: the
  operating point of band 3 at vc 0.4 V lands on the balanced state of the chain (t0 12 mV apart,
  t16 0 V apart at time zero) even after a reset and with the nodeset, and meas.line refuses the
  record (failures/line-bench-balanced-start.md). The bench needs a defined line state before the
  first measured edge, for example a clock that starts high and falls first.
- CPU at ff is over the 8 minutes a corner that the bench is allowed, because of the phase
  buffers' Newton iterations at -40 C.
- The bias still settles slowly below about 0.7 V in the slow bands (failures/line-bias-settling.md).
- ipump was one tail up to about 0.9 V and fell to 0.67 to 0.82 of it in band 0 above 1.0 V. At a
  quarter it keeps the same current density and headroom.
- Band 0 at ss reads 2.38 ns on the line bench at 0.9 V against 1.95 ns settled (see Settling).
- beta is below 0.07 at ss: 0.0074 at 500 MHz, where band 0 locks on its flat top, and 0.064 at
  250 MHz (see Loop gain at the lock points).
- The fine curves at ss need longer clock periods in band 7 (see Fine curves).
- The ss27 half of the 27 C record, and with it k27 and the band span, has not been rerun on the
  present line (see Band plan and k27).
- The vddl attenuation comes from an AC run of line_bias alone, not from the supply bench.
- The pdn path, the band switches' change-over and the common-mode trim have not been exercised
  by any run.
