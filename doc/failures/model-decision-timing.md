# Locked ring: the model took the sampler's decision a cycle early

After the agreement bench started both loops on the core's own lock (a3_agreement_tt), the
locked loops still rang differently. At tt the transistors swung by about +-7 ps over 18 to 24
cycles and the model by +-3.5 ps over 11, and with a settled change of only 13 mV that alone gave
vc_error_pct 22.97 %.

## What the records show

The pump's charge a cycle agrees. In the ring, vc moves by 0.55 to 0.9 mV a cycle on transistors
and 0.55 to 0.65 mV in the model, each of the sampler's sign, so the extra charge, the loop
capacitance and the linear part of the detector are not the cause. The pump's current follows vc
through ipump, whose gate moves by only +-1 mV (829.7 to 831.8 mV) over the ring. That is about 1 %
of the current (estimated from the gate voltage, the current was not recorded), so its lag cannot
move the ring either. The bias nodes follow vc's turns 1 to 4 cycles late (pref 1, ipump 2, vbn and pcas 2 to 3, vbp 3 to 4 cycles), in line with the open-loop
measurement in doc/failures/agreement-pull-in-at-step.md.

What differs is the cycle in which pd_late turns. A scratch copy of the tt step deck with the
sampler, pulse generator and bias nodes saved (scratch ring, record to cycle 54, same start as
a3_agreement_tt) gives at the turns of the ring:

| cycle | error | vc change | pd_late | extra leg |
|---|---|---|---|---|
| 27 | +2.7 ps | +0.59 mV | late | up, from 490 ps |
| 28 | -0.6 ps | -0.08 mV | falls 459 ps after ref_buf | none reached half vdd |
| 29 | -2.0 ps | -0.57 mV | early | dn, from 485 ps |
| 36 | +1.2 ps | -0.47 mV | early | dn |
| 37 | +4.2 ps | -0.15 mV | rises 478 ps after ref_buf | dn, from 486 ps |
| 38 | +5.2 ps | +0.66 mV | late | up |
| 46 | -2.6 ps | -0.20 mV | falls 426 ps after ref_buf | dn, from 537 ps |

The extra legs' gates (extra_up and extra_dn) rise about 485 to 495 ps after ref_buf, behind the
nand2, inverter and and2 that follow the dn pulse. Near the threshold the sampler takes 430 to
480 ps to turn, so in the cycle where it turns the two race, and that cycle delivers almost no net
charge (-0.08 to -0.20 mV against +-0.6 mV). The loop's sign therefore changes about half a cycle
to a cycle after the error's, on top of the line's lag.

The model bench's own detector ramp shows the same. In its first late cycle (+2 ps at tt and ff,
+4 ps at ss) the charge lies on the early side's line, with a share of 0.04 to 0.06 of the step
taken on the new decision at tt and ss and 0.21 to 0.23 at ff (detector records of
a3_agreement_tt, a3_agreement_ss and a3_agreement_ff). There pd_late rises 532, 701 and 376 ps
after ref_buf, while the dn switch gate rises 292, 392 and 234 ps after phase15 and stays high for
t0 (174, 231 and 135 ps).

The model had the sampler turn a fixed 100 ps after ref_buf and the pump pulses start at ref_buf
itself, so the extra charge at the end of the pulses always carried the decision of the same
cycle. Its bang-bang path was shorter than the circuit's by about a cycle, so its ring was faster
and smaller.

## Fix

The model bench now measures both delays on the detector deck, as the mean of the high and low
ramps. SAMPLER_PS is ref_buf to pd_late in the ramp's first late cycle, and PULSE_DELAY_PS is
phase15 to the dn switch gate at zero error. The model's pulse generator acts on ref_buf and
phase15 PULSE_DELAY_PS late, so its extra charge comes when the dn pulse ends, as on the deck.
With the a3 tables and these delays put in by hand (532 and 293 ps at tt, 701 and 394 ps at ss,
376 and 235 ps at ff), the model on the a3 starts gave vc_error_pct of 13.4, 9.7 and 18.7 % at tt,
ss and ff against the same transistor records, where the a3 runs gave 22.97, 16.2 and 21.2 %
(scratch mtest). Its ring at tt became +6 to -6 ps over about 15 cycles.

With the sampler's delay fixed at its slowest, the model kept the old decision in every cycle
where pd_late turned, while in the loop that cycle carries a share of each. The model bench and the
agreement bench were run on that change (s4_model_C and s4_agreement_C). vc_error_pct read 13.43,
9.67 and 18.69 % at tt, ss and ff, and relock_cycles 59, 33 and 29 (31, 33 and 30 before), so tt
missed. At 486.1 MHz and -40 C with release phase 7 the boosted ring touched 15.4 ps at cycles 43
and 58, where the 15 ps window ends the count (scratch relock).

## Decision time against distance

For the two tries below, the model bench ran a decision deck, the detector slice at band 0 and vc
0.9 V with test errors that each follow a cycle 30 ps on the other side, so that pd_late turns from
a known state. ref_buf to the turn of pd_late grows as the log of the error's distance from the
threshold, as a regenerative latch should, and each direction fits t = D0 + TAU ln(1 ps / x) to a
few ps (decision decks of r5_model_tt, r5_model_ss and r5_model_ff, schematic).

| corner | turn | threshold | D0 | TAU | rms | measured, distance: delay |
|---|---|---|---|---|---|---|
| tt | to late | +1.72 ps | 496 ps | 40.0 ps | 4.0 ps | 0.04: 630, 0.28: 543, 0.98: 499, 2.68: 461, 11.1: 391 |
| tt | to early | +0.20 ps | 440 ps | 31.1 ps | 0.6 ps | 0.20: 490, 0.94: 442, 2.64: 410, 11.1: 367 |
| ss | to late | +2.67 ps | 717 ps | 50.2 ps | 3.5 ps | 0.11: 829, 0.34: 773, 0.80: 725, 1.84: 689, 10.3: 595 |
| ss | to early | -0.75 ps | 606 ps | 40.4 ps | 1.2 ps | 0.01: 783, 0.25: 661, 0.77: 618, 1.76: 582, 10.2: 513 |
| ff | to late | +1.53 ps | 361 ps | 31.3 ps | 3.7 ps | 0.20: 411, 1.06: 361, 3.11: 330, 11.7: 277 |
| ff | to early | +1.01 ps | 330 ps | 24.4 ps | 4.0 ps | 0.01: 456, 0.51: 340, 1.01: 326, 2.53: 309, 12.2: 276 |

Distances are in ps past the threshold of the turn's direction and delays in ps from ref_buf; the
full sets (10 to 13 turns a direction) are in the decision0.txt records of those runs. A turn to
early is 30 to 110 ps quicker than one to late at the same distance. The two thresholds differ by
1.5, 3.4 and 0.5 ps, which is the sampler's hysteresis (sampler_hysteresis on signoff/pending).

In the same runs the detector deck also recorded the pulse generator's window w, whose gates carry
pd_late to the extra legs. At zero error it opens 99, 132 and 78 ps after the dn switch gate rises
and closes 50, 66 and 39 ps after it falls (EXTRA_RISE_PS and EXTRA_FALL_PS), so at tt it lies 391
to 516 ps after ref_buf. A turn to late 2.7 ps past the threshold (461 ps) lands inside it and
leaves 0.44 of the extra charge to the new sign, while the ramp's first late cycle (532 ps) misses
it.

## First try: one threshold

We gave the model's sampler the decision time of each cycle's own error. It decided at
SAMPLER_OFFSET_PS after the ref_buf edge as before and turned pd_late after D0 + TAU ln(1 ps / x),
with the direction's D0 and TAU and x the distance of phase15's edge from that instant, held within
the measured span. The extra charge of each cycle was Q_extra times the mean sign over the window,
the part after the turn taking the new sign.

The model bench gave relock_cycles 30, 33 and 29 at tt, ss and ff (r5_model_tt, r5_model_ss,
r5_model_ff), but the agreement bench gave vc_error_pct 20.74 % at tt (r5_agreement_tt) and
9.81 % at ss (r5_agreement_ss). The ff run gave no figure, because its model build read
dll_analog.sv while the source was being edited for the second try and failed to elaborate.

At tt that model's locked ring turned faster than the transistors', over about 14 cycles against
17 to 20, with about the same size (+6.6 to -4.3 ps against +8.2 to -6.7 ps). At the step the model
sat at +4.7 ps and the transistors at -3.4 ps, and the model's vc lagged by 1.8 to 2.7 mV through
the whole rise, the largest at cycles 69 and 70 against a settled change of 13.1 mV. The model had
one threshold and measured x from SAMPLER_OFFSET_PS (1.5 ps at tt) in both directions, 1.3 ps above
the early threshold. Its turns to early therefore came at errors where the circuit still holds
late, and sooner.

## Second try: both thresholds

The model's sampler then read phase15 at the early threshold while pd_late was high and at the
late threshold while it was low, both from the decision deck's fits, and took x from the
threshold of the turn at hand, so it held its decision between the two as the circuit does.
Nothing else changed. This try was made after the first missed the agreement row, and it uses only
the decision deck's own thresholds and delays.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| relock_cycles | 40 | 30 | 33 | 29 |
| cold_start_cycles | 400 | 250 | 276 | 311 |
| false_locks, assertions | 0 | 0, 0 | 0, 0 | 0, 0 |
| bandwidth_fraction, boosted | 0.05 | 0.0290 | 0.0160 | 0.0409 |
| vc_error_pct | 20 | 11.56 | 16.63 | **23.51** |

The model figures come from r6_model_tt, r6_model_ss and r6_model_ff and vc_error_pct from
r6_agreement_tt, r6_agreement_ss and r6_agreement_ff (schematic and model). With its tables in
tests/cases/model the logic bench gave 0 failures beside the two listed misses (r6_logic). At tt
the model's locked ring ran over 15 to 16 cycles at +7 to -5 ps and sat at -2.3 ps at the step
against the transistors' -3.4 ps. At ff the two loops sat at the same +2.6 ps at the step, but the
model rose more slowly after it (a step bandwidth of 0.0254 of the reference against 0.0416 on
transistors), and its vc lagged by 2.61 mV at cycles 65 and 66 against a settled change of 11.13
mV. The s4 model had the same slow rise at ff (0.0267, 18.69 %), so the second try moved a figure
that was already near the limit rather than causing the gap, whose cause has not been traced.

Neither try went on the model then, because each left model_agreement above 20 % at one corner.
The decision deck, the fits and both versions of the model were not committed.

## Third version, on the model

The slow rise at ff was later traced to the detector's figures, which the model took straight in
the pump current between ramps at 11 and 162 uA. At the ff lock point (69 uA) that left about 1 fC
a cycle of charge near zero error (agreement-ff-ring.md). With a fourth ramp at band 2 and 0.9 V,
the second try was rebuilt in the model bench: model/blocks.py decision_deck, read_decision,
fit_turns and fit_window, and dll_analog's detector sampler and extra-charge window. The decision
deck now runs twelve tests to late and thirteen to early, at errors 0 to +14 ps and +3 to -11 ps.
Its fits came to +1.49 ps, 508 ps and 46.1 ps to late and +0.18 ps, 438 ps and 30.2 ps to early at tt
(threshold, D0, TAU), close to the r5 decks above. The window opens 97, 131 and 77 ps after the dn
gate rises and closes 50, 66 and 39 ps after it falls.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| relock_cycles | 40 | 30 | 37 | 30 |
| cold_start_cycles | 400 | 250 | 227 | 267 |
| false_locks, assertions | 0 | 0, 0 | 0, 0 | 0, 0 |
| bandwidth_fraction, boosted | 0.05 | 0.0290 | 0.0152 | 0.0430 |
| vc_error_pct | 20 | 16.16 | 15.58 | **20.06** |

The model figures come from dec_model_tt, dec_model_ss and dec_model_ff, and vc_error_pct from
dec_agr_tt, dec_agr_ss and dec_agr_ff (schematic and model). The logic bench gave 0 failures beside
the two listed misses on their tables (dec_logic). This version is on the model. Relock leaves
signoff/pending, and model_agreement at ff stays there at 20.06 % against 28.62 % before.
