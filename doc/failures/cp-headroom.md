# Pump up current falls away at high vc

The model bench's pump tables showed the up and down currents parting above vc 1.0 V in band 0,
above 1.2 V in band 3 and above 1.4 V in band 7. The loop then settles where a longer up pulse
makes up the difference, which is what broke the band 0 re-read cases of the logic bench
(model-tables-band0-reread.md). The up side was a 4 x 16.3/2 um pfet mirror behind a 2/0.15 um
switch, and in band 0 it has to carry 160 to 290 uA through the 0.35 V left between vc and vdd
(0.26 V at ss). At 160 uA the switch alone dropped about 0.3 V, and the mirror needed about
0.45 V of overdrive.

The currents below come from a scratch dc sweep of line_bias and charge_pump alone, with the
switch states of the model bench's pump deck and vc from 0.3 to 1.5 V in 0.1 V steps. Up and down
are the pulse currents over the idle current of the same decision, as the model reads them.

Band 0 at tt, normal mode, in uA:

| vc | up, now | down, now | up, wide mirror | down, wide mirror |
|---|---|---|---|---|
| 0.5 V | 61.5 | 60.3 | 61.1 | 60.6 |
| 0.9 V | 150.1 | 162.0 | 162.7 | 165.4 |
| 1.2 V | 153.1 | 245.2 | 274.8 | 281.2 |
| 1.4 V | 121.9 | 276.7 | 335.4 | 351.8 |

With the wide mirror of the second attempt below, the down current rose as well at the top,
because the wider down switch leaves its source more room. Largest difference of up from down
over 0.35 to 1.45 V, in bands 0, 3 and 7:

| corner | normal, now | boost, now | normal, wide mirror | boost, wide mirror |
|---|---|---|---|---|
| tt | -56.0 % | -64.7 % | -4.7 % | -18.5 % |
| ss | -55.0 % | -63.8 % | -4.9 % | -19.7 % |
| ff | -57.7 % | -65.5 % | -5.1 % | -17.2 % |

Every worst case is band 0 at 1.4 V. With the wide mirror, boost stays within 14 % in band 3 and 5 %
in band 7. The sweeps are scratch decks of the model bench's pump deck with the switch states held, run
on the corner headers of signoff sim runs. They are not project benches.

## First attempt: a replica-trimmed up source

An amplifier set the gate of both up sources so that the midpoint of a replica up/down branch sat
at vc, as in the usual current-matching pump. The replica took the old diode branch's place, with
a copy of each switch held on, and the amplifier had an nmos and an lvt pmos input pair summed into
the gate by mirrors, with a 0.2 pF Miller capacitor. It held up and down within 2.5 % over 0.35 to
1.45 V in normal mode at every corner (21 % in boost at 1.45 V), took the logic bench from 6
failures to 1 (ff_band0_reread_code44, 2.4 % early) and the model's relock from 34, 85 and 26 to
37, 36 and 28 cycles, and pd_sign to 0, 1 and 2. It was not taken:

- From scratch its operating point needs gmin stepping and 230 to 1,900 Newton iterations, against
  20 to 60 for the mirror. The model bench took 15.0, 12.7 and 16.9 CPU minutes at tt, ss and ff
  against 6.9, 5.9 and 7.0, and the detector bench ran into its 6 minute limit at tt and ff. A
  .nodeset helped only near 40 uA of ipump.
- A review of the circuit, in scratch decks at tt, ss, ff and ss at -40 C, found that the
  amplifier, biased at ipump/32, slews the up gate by about 0.5 V after standby. At ss and -40 C
  the up/down difference then stayed above 5 % for 45 ns in band 2 with boost and 255 ns in band 7,
  the down-only start of loop-pump-start.md.
- The same review found the replica loop's kick response ringing at 250 to 450 MHz, with a phase
  margin near 14 degrees at ff in band 0.

## Second attempt: a wide plain mirror

The up mirror became 4 x 60/1 um on both sides (about 0.2 V of overdrive at 290 uA), the up
switches 8 um and the down switches 2 um, each under 0.1 V at 300 uA, and the extra up leg 2/2.3 um
for the same share of the up current on the wider diode. The tables above give its static match.
On the benches (runs on a scratch branch, signoff sim one corner at a time):

| bench | now | wide mirror |
|---|---|---|
| pdcp, sign_errors at tt, ss, ff | 0, 1, 4 | 0, 0, 1 |
| pdcp, min_step_ratio at tt, ss, ff | 0.71, 0.66, 0.61 | 0.71, 0.62, 0.55 |
| loop tt 500 MHz: held, static error, power | 33, 3.7 ps, 9.27 mW | 35, 1.6 ps, 9.30 mW |
| loop ff 500 MHz: held, static error | 1, 11.3 ps | 8, 0.9 ps |
| model relock cycles at tt, ss, ff | 34, 85, 26 | 36, 87, 74 |
| model boosted bandwidth at tt, ss, ff | 0.158, 0.133, 0.214 | 0.198, 0.187, 0.246 |
| logic failures | 6 | 2 (ss_band0_reread_code44 and code50, 2.1 and 3.3 % late) |

The matched pump moves the ff loop's zero to the sampler, as intended, but it also gives the loop
more gain at high vc, and the loop then rings against the line-bias lags: at ff and 500 MHz the
error swings by 20 ps with a period of about 11 cycles and decays slowly, and relock at ff grows
from 26 to 74 cycles. At ss the model's detector fit gives a pulsed down gain of 5.9 (2.7 now) and
an offset charge of +74 fC a cycle (-4.9 fC now), which we have not explained, and the logic bench's
ss cases then settle late. It was not taken either.

## Why the detector fit of the wide switches went wrong at ss

The detector deck's ramp at ss (band 0, vc 0.9 V) shows it. With the second attempt the up and dn
pulses at the pulse generator's nand3 outputs follow the error one for one (upm is 161, 171 and 192
ps wide at -30, 0 and +30 ps), but at the switch gates upb is low for 179, 263 and 302 ps. The dummy
switches are the reason. The up dummy's gate (up) comes three stages after the nand3 through two
inv_1 and an inv_2, and at ss and 125 C that chain cannot lift an 8 um pfet gate within the up
side's t0 pulse. Its peak was 0.74 V at -30 ps and 1.28 V at zero error, so the dummy stays partly
on and takes part of the up current for the whole pulse. How much it takes depends steeply on the
few picoseconds by which that t0 pulse shortens as the error grows, so on the early side the charge
falls six times faster than the down current alone would give. The fit reads that slope as the down
gain, and its lines, taken out to zero error, leave a large offset that cancels the difference of
the two gains only at the fit's own current.

Scratch reruns of the model bench's detector deck (ramp at band 0 and vc 0.9 V, the pump at a
sixth of ipump with the 60/1 mirror) separate the two switch widths:

| up / down switch | ss: up gain, down gain, offset | ff: up gain, down gain, offset |
|---|---|---|
| 8 / 2 um | 3.48, 5.85, +47.5 fC | 2.65, 2.43, -2.4 fC |
| 8 / 1 um | 3.25, 5.88, +50.0 fC | |
| 6 / 1.5 um | 3.18, 5.12, +39.5 fC | 2.46, 1.92, -7.8 fC |
| 6 / 1 um | 3.05, 5.14, +40.8 fC | 2.40, 1.87, -8.5 fC |
| 4 / 2 um | | 2.38, 1.82, -6.4 fC |
| 4 / 1 um | 2.95, 3.42, +9.7 fC | 2.29, 1.66, -9.3 fC (model bench) |
| 3 / 1 um | 2.92, 2.99, +2.3 fC | |
| 2 / 1 um | 2.92, 2.73, -1.9 fC | |
| the present pump (quarter, 2 / 1 um) | 3.01, 2.70, -5.4 fC | 2.30, 1.69, -5.5 fC |

The down gain at ss follows the width of the up switches and not that of the down switches. The
peak of the up dummy gate at -30, 0 and +30 ps was 0.74, 1.28 and 1.62 V with 8 um switches, 0.94,
1.58 and 1.76 V with 4 um, and 1.08, 1.69 and 1.80 V with the present 2 um (vdd 1.71 V). The down
dummy has the same trouble at ff, where its gate (dnb, four stages after the nand3) falls only to
1.30 V at zero error in the present pump (vdd 1.89 V). The down dummy then takes part of the down
current during the dn t0 pulse, which fits the pump's own offset toward up at ff
(cp-pump-offset.md), although we have not run that comparison. So every corner has pulse gains of
2 to 3 from this, and what differs between the corners is which side the effect is larger on.

Three changes to the pulse generator were tried in the scratch deck, each with a pump at a sixth of
ipump and the 60/1 mirror. Every driver stage at twice its size (inv_2, inv_4, nor2_4) loaded the
nand3_1 outputs so much that the pulses died in the chain at all but the largest errors. The two up
dummy stages alone at twice their size (inv_2, inv_4) lost the up pulse at -30 ps. A buf_1 between
rstb and the nand3 inputs lengthened t0 (199 against 129 ps at ff), and every dummy gate then swung
fully. At ff the fit gave 1.24 up, 1.26 down and +3.4 fC. At ss the pulse widths at the switch gates
followed the error at about 1.2 to 1, but the pulses ended 980 to 1,025 ps after ref_buf, past the
half period that the detector deck's cycle window allows at 500 MHz, so the fit could not be read
there.

In the pump itself, driving each dummy gate from its own vc switch gate through an inv_2 (up from
upb, down from dn) brought the ss gains together (3.83 up, 3.56 down, -7.4 fC with 4 and 1 um
switches) but raised both, because the low time of upb and the high time of dn already follow the
error by more than one for one.

## Third attempt: the wide mirror at a sixth of ipump

XMn0 became six units, so the pump runs at a sixth of ipump and the loop gain falls to 2/3 of the
second attempt's. The dummy followers' tails went to 12/2 um to stay at an eighth of ipump, and the
line table's stand-in for the pump diode (model/line_table.py) went to six units as well. The
60/1 um mirror was kept. The up switches became 4 um, the widest that kept the ss fit near the
present one (table above), and the down switches went back to 1 um, because the down side has
room at high vc and a wider switch only raises its current there. The extra legs were not
changed. They hang on the same gates as the sources, so they keep their share of the pump
current (0.37 to 0.58 % over tt, ss, ff, bands 0 and 7 and vc 0.5 to 1.3 V in the scratch sweep).

Static match over vc 0.35 to 1.45 V, largest difference of up from down over bands 0, 3 and 7
(scratch sweep as above):

| corner | normal | boost |
|---|---|---|
| tt | -4.5 % (band 0, 1.4 V) | -17.3 % (band 0, 1.4 V) |
| ss | +5.8 % (band 0, 1.3 V) | +29.5 % (band 0, 1.1 V) |
| ff | -5.4 % (band 0, 1.4 V) | -18.2 % (band 0, 1.4 V) |

In boost the 1 um down switch limits the down current in band 0 at ss. The benches, run one
corner at a time with `signoff sim` on this circuit (run folders under build/signoff/):

| bench | before (a quarter of ipump) | third attempt | run |
|---|---|---|---|
| model relock cycles at tt, ss, ff | 34, 85, 26 | 30, 36, 28 | p3_model_tt, _ss, _ff |
| model cold_start cycles at tt, ss, ff | 273, 242, 336 | 273, 243, 333 | same |
| model false_locks | 0, 0, 0 | 0, 0, 0 | same |
| model boosted bandwidth at tt, ss, ff | 0.158, 0.133, 0.214 | 0.106, 0.105, 0.137 | same |
| ss fit: PULSE_DN_GAIN_HIGH, OFFSET_CHARGE_HIGH_FC | 2.7, -4.9 fC | 3.35, +9.5 fC | p3_model_ss |
| ff fit: PULSE_UP_GAIN_HIGH, PULSE_DN_GAIN_HIGH | | 2.29, 1.66 | p3_model_ff |
| logic failures | 6 | 1 (ff_band0_reread_code44, 2.7 % early) | p3_logic |
| pdcp sign_errors at tt, ss, ff | 0, 1, 4 | 1, 0, 5 | p3_pdcp_tt, _ss, _ff |
| pdcp min_step_ratio at tt, ss, ff | 0.71, 0.66, 0.61 | 0.72, 0.60, 0.62 | same |
| loop tt 500 MHz: held, static error, power | 33, 3.7 ps, 9.27 mW | 29, 4.1 ps, 9.20 mW | p3_loop_tt500 |
| loop ff 500 MHz: held, static error | 1, 11.3 ps | 11, 10.4 ps | p3_loop_ff500 |
| loop ss 250 MHz: held, static error | 26, 4.7 ps | 33, 5.3 ps | p3_loop_ss250 |
| loop ff 250 MHz: held, static error | 28, 2.4 ps | 23, 2.0 ps | p3_loop_ff250 |

The model bench ran with 2 workers, 8.6, 8.1 and 10.8 CPU minutes at tt, ss and ff. The ff run
had 3 assertions, all in the boosted runs held at the bottom of vc in bands 0 to 2, as before.

The ss relock came inside its row, and the other model rows stayed where they were. pd_sign at tt
went from 0 to 1, because the pdcp bench's 40 uA ipump now gives 6.8 uA of pump current and an
extra charge of 0.073 fC (0.101 fC before), while the pump's own offset in fC stayed, so the step at
-2 ps reads +0.010 fC. With the extra legs scaled back to their earlier current (XMxp 3/2.3 um,
XMxn and XMxh 1/8.87 um each, XMxnb 1/11.9 um, that is 0.63 and 0.71 % of the sixth), pdcp at tt
gave sign_errors 0, min_step_ratio 0.68 and extra_fc 0.095 fC (p3_pdcp_tt_x15). No other bench
ran with those legs.

The attempt was taken, with the extra legs as they were. It leaves one logic case,
ff_band0_reread_code44, which settles 23 ps early (0.815 against 0.838 ns, a reference near
1.2 GHz, far above the specified range), outside the bench's 2 %. At ff the fitted up gain is 0.6
above the down gain, and the model multiplies that difference by the pulse current and t0 while it
holds the offset charge at the fit's value. At 300 uA, about twice the fit's current, that gives
about +14 fC a cycle at zero error. A scratch ramp at vc 1.3 V (304 uA) fitted 2.19 and 1.71 with
an offset of -11.7 fC, about +6 fC at zero error, and its charge crossed zero near -5 ps, so the
model puts this case further from lock than the ramp at its own current does. The ff gains come
closer with wider up switches (8 um in the table above), which is the direction the ss fit cannot
take, so no width serves both. We took the attempt over the present pump because it brings relock
at ss inside its row (36 cycles), lowers the boosted bandwidth by a third at every corner, holds
the ff loop at 500 MHz for 11 cycles instead of 1 and leaves 1 logic failure instead of 6. What it
costs is held cycles at ff and 250 MHz (23 against 28) and at tt and 500 MHz (29 against 33), both
still above 20, and one wrong-sign step in the detector bench at tt, where its 40 uA ipump now
gives a smaller extra charge (pd_sign stays on signoff/pending).

The ff case was then closed in the model, not the pump. The model had held the offset charge of
the 0.9 V ramp up to 300 uA, and with a third detector ramp at band 0 and 1.3 V it follows the
current there. On those tables the logic bench has no failure (model-tables-band0-reread.md).

Open. The pump's match at high vc and the lower loop gain work together (third attempt), but the
pulse gains they hand to the model depend on how far the dummy switch gates swing within t0, and
that is set by the pulse generator, not by the pump. The next attempt to try is a longer t0
(the buf_1 above took the ff gains to 1.24 and 1.26), with the detector deck's cycle window moved
to hold pulses that end up to about 1.1 ns after ref_buf at ss, and then the third attempt's pump
on top of it, with the extra legs at their earlier current.
