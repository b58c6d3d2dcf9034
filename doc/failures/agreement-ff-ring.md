# Model agreement at ff after the phase buffer was resized

With the phase buffer sized for the mismatch of its rising edge (spacing-mismatch-tail.md), the
CI run of 9d06455 read model_agreement at 16.34, 9.96 and 28.62 % at tt, ss and ff, against 11.6,
11.3 and 19.9 % in the CI run of 2f58860. The row allows 20 %.

## What was measured

- The agreement bench at ff on the earlier buffer (scratch old_agr_ff, tree of a362d7f) read
  19.87 %. Every model parameter that the bench prints is the same in both runs to the last digit,
  and the line table differs by 0.2 %, the tap load of the lvt input nfets.
- The agreement bench at ff on the present tree read 28.62 % again (scratch agr_ff). The model
  locked about 1 ps early and the transistors about 3 ps late (means over cycles 37 to 52). After
  the step the model's error crossed zero at cycle 71 and the transistors' at cycle 66 (step
  bandwidth 0.0272 against 0.0340 of the reference). The largest difference came at cycles 73 and
  74, where the locked ring after the step stood opposite in the two loops.
- Per cycle, the transistor loop moved vc by -0.5 to -0.7 mV at errors of -8 to 0 ps, and the
  model by -0.26 to -0.40 mV. At +3 ps the model moved it by +0.56 mV.
- The detector deck at the loop's own point (band 2, vc 0.86 V, 69 uA of pulse current, scratch
  det/c, with the run's ngspice settings) gives an offset charge of -1.30 fC and a down gain of
  1.048. The model takes its detector figures straight in the pulse current between the low ramp
  (11 uA) and the high ramp (162 uA), and that gives -0.85 fC and 0.989 at 69 uA. At zero error
  the charge is the offset charge plus t0 times the difference of the pulsed currents. In the model
  that sum came out about 1 fC a cycle more positive than on transistors.

So at the ff lock point the model's charge near zero error is wrong by about 1 fC, because the
detector's figures are not straight in the current between the low and high ramps. That puts the
model's lock point 4 ps early and slows its approach after the step. The 19.87 % of the earlier
buffer met the row only because the two locked rings happened to stand in phase.

## Attempts

1. Phase buffer with the cross-coupled nfets of x and y at 0.42/0.15 um, which weights the legs
   0.59 and 0.44 as the earlier buffer did (0.57 and 0.44). Its spacing met both rows (2.69 to
   5.48 ps and 2.74 to 5.85 ps, run w1_mc). The agreement bench at ff gave no figure, because the
   transistor loop had not settled (+8.3 then +2.7 ps, run w1_agr_ff).
2. A fourth detector ramp at band 2 and vc 0.9 V, about halfway in current between the low and high
   ramps (59, 45 and 78 uA at tt, ss and ff). The model took each gain, offset charge and extra
   charge straight in the current between the four ramps. The cause tested was the detector
   figures taken straight between 11 and 162 uA. The agreement bench gave 25.27, 9.96 and 8.02 %
   at tt, ss and ff (runs mid_agr_tt, mid_agr_ss and mid_agr_ff). At ff the model's step bandwidth
   came to 0.0330 against the transistors' 0.0340. The model bench gave relock 58, 40 and 30
   cycles and cold start 250, 227 and 267 (mid_model_tt, mid_model_ss and mid_model_ff), and the
   logic bench passed on those tables (mid_logic). At tt the rise matched the transistors to
   0.4 mV up to cycle 74, and the miss came from the locked ring after it (cycles 77 to 80).
   - Scratch model runs against the same tt transistor record (build/scratch/det/cmp2.py) put the
     figure at 12.7 % or 25.1 % as the loop capacitance moved by 0.5 % either way.
   - With each bias lag 20 % longer the figure read 16.4 %, and with each 40 % longer 44.2 %.
   - The three-ramp model, rebuilt the same way, reads 16.1 to 19.2 % over 2 % of capacitance.
   - A ramp at the tt lock point itself (band 0, vc 0.76 V, 82.6 uA, scratch det/ttl) gives a
     charge at zero error of -0.24 fC. The three ramps give +0.04 fC there and the four -0.04 fC.
     With that ramp in the model, tt read 19.4 to 20.3 %.
   - Bias lags measured with a 10 mV step of vc about each lock point (scratch bias/small and
     bias/ff) came to 2.7 and 2.7 ns at tt and 2.0 and 1.9 ns at ff, against 2.7 and 1.9 ns and 2.3
     and 1.1 ns from the model's 50 mV step in band 0. With them the four-ramp model read 17.3 %
     at tt and 31.9 % at ff against the same records. At ss two lags left 0.064 of that step
     unexplained (bias/ss).

   So at tt the figure turns on the phase of the locked ring after the step, and a change of
   0.08 fC a cycle moves it by nine points. The attempt alone was not taken, because
   model_agreement at tt, met before, would miss.
3. The fourth ramp with the sampler's measured decision time (model-decision-timing.md, third
   version). The cause tested was the turn of the extra charge's sign in the cycle where pd_late
   turns: the model kept the old sign for the whole window, while the circuit turns within it when
   the error lies more than about 1 ps past the threshold. The agreement bench gave 16.16, 15.58 and
   20.06 % at tt, ss and ff (dec_agr_tt, dec_agr_ss and dec_agr_ff). The model bench gave relock 30,
   37 and 30 cycles (dec_model_C), which meets that row at tt for the first time since the sampler's
   delay was measured. Scratch model runs against the mid records, with the loop capacitance moved
   by 1 and 2 % either way, read 16.0 to 16.3 % at tt (20.9 % at -2 %), 16.7 to 18.4 % at ss and
   20.0 to 20.3 % at ff. This version is the design.

## Open

model_agreement at ff stays on signoff/pending at 20.06 %. The model's vc response there runs 0.7
to 1.1 mV below the transistors' from the first pair of cycles after the step. The level before the
step is a mean over eight cycles, and the two locked rings (about 11 cycles in the model, 14 on
transistors) stand at different phases in those cycles. The largest difference, 2.07 mV on a
settled change of 10.34 mV, comes at cycles 77 and 78. With the measured decision time the model's
ring at ff turns faster than the transistors'. The decision deck turns pd_late from a cycle 30 ps on
the other side, while in the locked ring the cycle before a turn lies a few ps from the threshold.
Whether that makes the circuit's turns slower in the loop has not been measured. The transistor
loop at ff also still drifts before the step (+7.4 then +3.5 ps over the two windows of 16 cycles,
within the 5 ps that settling allows).
