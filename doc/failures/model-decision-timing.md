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

The model now always keeps the old decision in the cycle where pd_late turns, while in the loop
that cycle carries a share of each. The deck's flip cycle lies nearer the threshold than the
loop's turns, so its sampler is slower than the loop's by 50 to 100 ps at tt. We take the deck's
figure and do not tune it to the loop.

The model bench and the agreement bench were run on the change (s4_model_C and s4_agreement_C).
vc_error_pct reads 13.43, 9.67 and 18.69 % at tt, ss and ff, on the same transistor records as the
a3 runs. relock_cycles reads 59, 33 and 29 (31, 33 and 30 before), so tt now misses. The boosted
ring after a relock is larger when every turn keeps the old sign for a cycle. At 486.1 MHz and
-40 C with release phase 7 it touches 15.4 ps at cycles 43 and 58, where the 15 ps window ends
the count (scratch relock). Since the loop's turns take a share of each sign, the tt figure is
likely pessimistic. The sampler's delay as a
function of the error's distance from the threshold (about 50 ps for each factor e, from 532 ps
at 0.5 ps past it to 426 ps at 4.1 ps past it at tt) would need a detector ramp that turns the
sampler at several distances, which has not been built.
