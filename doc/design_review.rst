Design review
=============

The plan was read before any design work by reviewers who had only the specification, the plan and
the locked limits. They worked concrete cases through it by hand (headroom, range, stability and
start-up at the worst corner, the logic's sequences, the CPU time of the longest run) and reported
only faults they could show with a failing case. The plan was fixed for every item below. The last
column names the run that covers each fix, or says that the part is not built yet. A run named here
is a schematic run, and the figures it gave are in the README's table of results.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - serious
     - Band steps of two clk_div cycles read coarse_q through a two-flop synchroniser, so each
       decision belonged to the previous band. At tt, 500 MHz the search kept a band at 1.53 T and
       the loop settled at 2T.
     - Four clk_div cycles a step: set, settle, two synchroniser cycles, read on the fourth edge.
     - Logic bench (logic_failures) and the model bench's cold starts from 250 to 500 MHz
       (false_locks).
   * - R2
     - serious
     - A six-cycle SAR read cmp_out through a synchroniser, so bit k came from comparison k-2, and
       vc = 1.20 V was held as code 15.
     - cmp_strobe rises on the falling clk_div edge and cmp_out is read at the next rising edge as
       a synchronous input. The SAR takes seven cycles.
     - Logic bench SAR and standby cases (logic_failures), model relock runs (relock).
   * - R3
     - serious
     - Relock counted from the pin took 44 to 52 cycles against 40, with 271 ps of start error at
       250 MHz.
     - The pin releases the line's power-down directly, pump enable and preset release are decoded
       from the second synchroniser flop, boosted beta at least 0.2, budget 32 cycles.
     - Model bench relock runs (relock) and the logic bench's standby cases (logic_failures).
   * - R4
     - serious
     - With the reference stopped, clk_div stops and dll_ctrl freezes with lock high.
     - ref_monitor, a missing-edge detector not clocked by the reference, gates the flags and forces
       a new search.
     - ref_monitor is built (benches/refmon.sp, outside CI); the logic bench's reference-loss
       cases (logic_failures).
   * - R5
     - moderate
     - A 180-degree coarse sample turns at 2(1-d)T, so duty error moved the decision, and an
       800 MHz reference passed band 0 and locked at 2T.
     - Decisions from rising edges only (detector late and phase[11] high), a band kept only after
       one that read short of T, band 0 re-read at a higher code.
     - Logic bench calibration-fail cases (logic_failures), model cold starts at 47 % and 53 %
       duty (false_locks).
   * - R6
     - serious
     - The sampler compared the raw tap with the receiver output, so phase[15] trailed the
       reference by a buffer delay of 60 to 120 ps.
     - A 17th phase_buffer on the line input gives ref_buf, and the sampler compares ref_buf with
       phase[15] at their loads.
     - Loop bench at tt, 500 MHz (rows lock_typical, static_phase_error). The other corners and
       250 MHz run in CI under lock_corners.
   * - R7
     - serious
     - An NMOS follower ahead of the comparator stopped following below 0.8 V at ff, -40 C, so the
       SAR could not resolve codes below 28.
     - Matched native-follower or complementary input stages, resolving half an LSB over 0.35 to
       1.45 V at 1.71 V.
     - Comparator bench with the SAR run by the bench (row sar_code) at tt, ss and ff. The
       crossings ss 1.71 V at -40 C and ff 1.89 V at -40 C come with the corner work.
   * - R8
     - serious
     - A 20 ps minimum pulse cannot pass SKY130 gates, so the pump saw nothing within about 40 ps
       of lock.
     - Both UP and DN get a pulse t0 near 100 ps every cycle and the chosen side is extended by the
       error. Pump mismatch within 5 % is budgeted as 5 ps of static error.
     - Pulse generator and pump bench with the error stepped from -20 to +20 ps (rows pd_sign,
       pd_no_flat_zone) at tt, ss and ff. The pulse generator as built takes the sign from the
       order of the two rising edges, and both sides still get t0. The sampler's decision also
       switches a small extra current to its side of the pump (F3).
   * - R9
     - serious
     - Boost x4 on a beta spread of 0.035 to 0.2 gave a bandwidth of 0.127 of the reference and a
       limit cycle.
     - Pump current copies the line's tail current, beta 0.07 to 0.15 (0.2 to 0.3 boosted), boost
       ends at the first cycle with both decisions.
     - Model bench (bandwidth_model) and agreement bench (bandwidth_transistors).
   * - R10
     - serious
     - At ss a 40 mV tone at 62.5 MHz gave about 20 ps of jitter against 16.
     - vddl from a native follower with an RC-filtered gate (8x or more at 62.5 MHz), buffers
       budgeted at 0.15 ps/mV.
     - Supply bench at tt, ss and ff (supply_jitter), make supply-rails for the tone on each rail.
   * - R11
     - moderate
     - Band coverage budgeted at ss 125 C and ff -40 C needed a band span the binary bank could
       not give.
     - Coverage budgeted at 27 C per process and supply corner. Span at least 1.6 k27, with decoded
       geometric legs if k27 exceeds 1.72.
     - Line bench at tt, ss and ff (rows range_500mhz, range_250mhz, band_overlap), and the 27 C
       record of k27 (make line-k27).
   * - R12
     - serious
     - Sizes for a 2.5 mW line gave a spacing sigma of 2.8 ps, 9.4 to 11.4 ps worst of 300 draws.
     - Spacing and power budgeted together: cell pairs near 2/4 um, buffer pairs near 3/6 um.
     - Spacing bench over 20 mismatch samples (spacing_mismatch), make spacing-300.

Second reading
--------------

A second reading of the plan, also by hand, found six more cases. Each held for the plan as it
stood. The logic rules that answer cases 1, 2, 4, 5 and 6 are in doc/control_logic.rst and rtl/dll_ctrl.sv,
and the logic bench runs each of them.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - serious
     - A slow part at 417 MHz reads band 0 past T at code 26. The single re-read at code 50 puts
       the line at 0.64 T, coarse_q reads 0 and calibration fails, although band 0 locks near
       code 27.
     - Re-read band 0 at codes 38, 44 and 50 in turn and start from the first that reads short of
       T with coarse_q at 1.
     - Logic bench case L1 and the model's cold starts across 250 to 500 MHz.
   * - S2
     - serious
     - Locked at 250 MHz, the reference jumps to 500 MHz. The line sits at 2T, phase[15] still
       aligns, coarse_q reads 1 and lock stays high with phases spaced T/8.
     - A second coarse sampler on phase[9], high at T and low at 2T, required for lock. A low
       reading reruns the search.
     - Logic bench case L2; the phase[9] sampler is in dll_core.
   * - S3
     - serious
     - The port accepts a 47 % reference. Nothing in the plan corrects duty, so the phases start
       near 47 % and the circuit's own error takes them under 47.5 %.
     - Duty correction in the receiver, or each output built from the rising edges of opposite
       taps.
     - Receiver duty runs with 47 % and 53 % references at tt, ss and ff (make rx-duty, outside
       CI). Still open until the duty corrector is built, see signoff/pending.
   * - S4
     - serious
     - Standby before the first lock holds an unsearched band, and the exit closes the loop on it.
       A fast part at 250 MHz then runs vc to its upper end and never recovers.
     - A valid bit for the held band and code, set only by lock. With it clear, standby exit runs
       the full cold start.
     - Logic bench case L3.
   * - S5
     - serious
     - ref_lost can clear on the first returning edge before the stopped logic sees it, so lock
       comes back high on a leaked vc and no search runs.
     - ref_lost sets an asynchronous latch that gates lock and requests the search, cleared from
       clk_div only after the search has started.
     - Logic bench case L4.
   * - S6
     - moderate
     - A manual band whose shortest delay exceeds T lets vc run to its upper end. coarse_q reads 1
       and the stuck SAR readings agree, so lock asserts with 200 ps of phase error.
     - Lock also needs the SAR code inside 12 to 53, and loss of lock is flagged outside it.
     - Logic bench case L5.

The reviewers of the first reading found sound: the polarity chain (early tap, DN, lower vc, more
delay), the unboosted loop gain and bandwidth, leakage of the loop capacitor, the pump's up-side
headroom, the AC-coupling corner, the output load power, the TSPC divider at 500 MHz, the DAC levels,
the comparator kickback budget, the DAC preset settling and the CPU estimate.

Review of the first closed loop
-------------------------------

The first transistor loop locked at tt and 500 MHz only. Its review found the faults below. F8 to
F10 concern the duty corrector, which is not built yet, and stay on signoff/pending under
case_reference_duty. The figures of each covering run are in the README's table of results.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F1
     - serious
     - Every band's delay stopped falling above about 1.1 V, so band 0 at ss reached 1.98 ns only
       at 1.4 V, where the gain is near zero, and the 500 MHz loop at ss held no cycle.
     - Found at the device level: the vc-to-current converter's switch saturated near 150 uA and
       the cell pairs could not carry band 0's tail current. Pairs of 6/0.15 and 12/0.35 um, tails
       twice as wide, a 48 um converter switch and vddl 0.1 V higher keep every band starved to
       1.4 V (doc/failures/line-flat-top.md, line-unstarved-delay.md).
     - Line bench at tt, ss and ff (range_500mhz, range_250mhz, band_overlap); drift bench
       (drift_low, drift_high); loop at ss and 500 MHz.
   * - F2
     - serious
     - At tt and 250 MHz the error scattered by 15 ps from cycle to cycle; at ff and 500 MHz it
       first grew after the preset release and then wandered.
     - The scatter was numerical: a run at a quarter of the step showed none, and a 25 ps step cap
       with the KLU solver removed it. The post-release error came from the pump mirrors, which
       were unbiased while the pump was disabled; they are now biased throughout
       (doc/failures/loop-250-scatter.md, loop-pump-start.md).
     - Loop bench at 250 and 500 MHz at tt, ss and ff (lock_corners, static_phase_error).
   * - F3
     - serious
     - The sampler did not steer the pump, so the zero of the net charge moved with pump mismatch.
     - The sampler's decision now switches an extra current to its own side of the pump. It is a
       steady current of 0.45 % of the pump current, not yet the fixed charge of F7.
     - pdcp at tt, ss and ff (pd_sign, pd_no_flat_zone).
   * - F4
     - serious
     - A loop point took 15 to 95 CPU minutes and CI sat near its time limit.
     - Each loop row names its reference, so one run serves a point. At ff and -40 C a dummy
       inverter with a bare output in every phase buffer tripled the Newton iterations; it is now
       a pair of gate capacitors (doc/failures/pbuf-dummy-node.md). The loop runs are trimmed to
       preset settling, pull-in and the held cycles.
     - The CPU table in the README, from the CI run.
   * - F5
     - moderate
     - phase[15], phase[11] and the pulse generator loaded some taps more than others.
     - A kit clkbuf_2 on every phase output and on ref_buf; the samplers and the pulse generator
       take their inputs behind those buffers, so every phase carries one clkbuf_2 input and its
       external load.
     - Spacing bench at tt, ss and ff and over 20 mismatch samples (spacing_corners,
       spacing_mismatch).
   * - F6
     - moderate
     - The loop bench held presets for 250 and 500 MHz only.
     - The bench measures the line at its corner, runs dll_ctrl's band search on that measurement
       in Icarus and starts from the band and code it gives, for any reference from 250 to 500 MHz.
     - Loop bench at the six points.
   * - F7
     - serious
     - With t0 on both sides, the net charge has its zero at -(dI/I) t0, not at the sampler's zero.
     - A fixed extra charge of the sampler's sign each cycle, larger than the worst pump offset,
       with its dither budgeted. The steady current of F3 stands in for it so far, and its charge
       per cycle grows with the period.
     - pdcp at tt, ss and ff (pd_sign); loop static_phase_error; agreement bench.
   * - F11
     - moderate
     - The first wording of F1 placed the lock points at 1.1 V and 0.7 V, which did not follow
       from the 27 C budgets.
     - Lock points from the 27 C budgets (about 1.21 V for band 0 at ss, 0.61 V for band 7 at ff),
       with beta 0.07 to 0.15 kept there.
     - Line bench at ss and ff, make line-k27, drift bench.

Review of the changes
---------------------

The changes made while building (band search re-reads in both directions, tap buffers, the steady
extra current, the repaired line, the search-driven loop bench and the period step of the
agreement bench) were read against the plan and the limits by a reviewer who worked each case by
hand from the committed sources and the recorded runs. Findings:

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix
     - status
   * - C-R1
     - serious
     - With two bias lags of two to four reference cycles and beta above 0.15, a relock takes more
       than 40 cycles and can ring.
     - Bias lags of 3 ns or less, beta at most 0.15, boost at most 2x, and the lags in the model.
     - The lags are in the model. With the pump at a sixth of ipump relock is 28, 31 and 28 cycles
       at tt, ss and ff (model bench runs r_model_tt, _ss and _ff).
   * - C-R2
     - moderate
     - The steady extra current dithers the lock point by 7 to 18 ps peak-to-peak, more at
       250 MHz.
     - A fixed charge per cycle of about 7 ps of pump current.
     - Open on signoff/pending (pd_sampler_fixed_charge).
   * - C-R3
     - serious
     - Beta at a quarter of ipump spans 0.109 to 0.251 and the boosted bandwidth exceeds 0.05 of the
       reference.
     - Pump current that tracks the tail current, pump ratio and boost set for beta 0.07 to 0.15.
     - The pump went from a quarter to a sixth of ipump with a wide up mirror
       (doc/failures/cp-headroom.md), which took the boosted model bandwidth to 0.106, 0.105 and
       0.137. Still open on signoff/pending (bandwidth_model, beta_spread).
   * - C-R4
     - moderate
     - The model tables in tests/cases/model were generated from the line before its repair.
     - Regenerate them from the repaired line and rerun the logic bench.
     - Done: tables regenerated from the model bench on the repaired line with the 4.5 pF loop
       capacitor, and the logic bench rerun (doc/control_logic.rst, Results).
   * - C-R5
     - moderate
     - After standby the pump may run before the line has restarted.
     - Hold the pulse generator until tap15 edges are seen.
     - Open on signoff/pending (standby_pump_hold).
   * - C-R6
     - low
     - The agreement bench steps the reference period by 50 ps rather than its phase.
     - Kept: a phase step passes down a delay line in one cycle and leaves vc where it was, so the
       period step is the one that moves vc. doc/model.md explains it.
     - Kept as built.

The reviewer found sound: no lock at 2T from the search, re-read steps that cannot jump the
capture window, a cold start of about 363 cycles or less inside the range, the tap buffers, and the
power estimate of about 9.6 mW at tt and 500 MHz.

Review of the logic, model and corners work
--------------------------------------------

The logic, model and corners work was read as a design review: its netlists, the loop's error
traces at the six points, the model's fitted parameters, the pending list and a clean-clone CI run.
One reviewer then checked each proposed fix device by device and broke four of them (F18 to F21).
The fixes below are the corrected ones. They changed the cell and the bias of the line, so they
came before the line is drawn. Figures are from schematic runs named in the last column, or from
the CI run that the README's table of results quotes.

.. list-table::
   :header-rows: 1
   :widths: 5 8 37 30 20

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - F12
     - serious
     - Spacing 36.1 / 14.5 / 8.9 ps at tt / ss / ff. The cell's trim sensed its own inputs and
       trimmed its own tails, which reinforced the odd and even pattern of a complementary cell,
       and nothing pulled a cell's two legs together.
     - The resistor pair senses each cell's outputs where the next cell takes them and trims the
       driving cell's tails by a quarter tail unit steered against a vddl/2 divider. A weak
       cross-coupled pair on its own 4-unit tails couples the legs; the main tails went from 14 to
       20 units to keep band 0's speed (doc/failures/cell-leg-coupling.md).
     - Spacing bench at tt, ss, ff (spacing_corners met); line bench skew run (skew_gain, still
       open); spacing_mismatch still open (doc/failures/spacing-mismatch.md).
   * - F13
     - serious
     - 29.4 ps of supply tone at phase[15] from the line_bias pin alone at tt.
     - Measured apart first: with vddl held still the pin still gave 26.7 ps, so the legs' drains
       and the reference on vdd, not vddl, were the path. The reference and the band legs now sit
       on vddl behind cascodes, and the band switches are NMOS driven from a filtered rail
       (doc/failures/supply-follower-tone.md).
     - Supply bench at tt, ss, ff (supply_jitter met); the pin's share, 7.6 ps at tt, stays
       open as supply_bias_share.
   * - F14
     - serious
     - At ff and 500 MHz the loop settled at the pump's own zero (-11 to -16 ps) and held 11
       cycles. Pulsed currents were 1.7 to 3.4 times the static ones.
     - A buffered reset edge and full-swing switch drivers bring the fitted pulse gains to 0.87 to
       1.17. The sampler's correction is a fixed charge each cycle, a quarter of the pump current
       while both pulses are on. t0 stays at 135 to 231 ps, since shorter pulses had no flat top at
       ss (doc/failures/pg-short-t0.md).
     - pdcp at tt, ss, ff at the lowest and highest lock-point ipump; loop at the six points;
       pd_sign at ss stays open (doc/failures/pd-sign-sampler-threshold.md).
   * - F15
     - serious
     - The boosted model bandwidth was 0.106 / 0.105 / 0.137 of the reference.
     - Pulse gains near 1 (F14), ipump a cascoded 7/4 copy of the vbn diode current, the pump at a
       quarter of ipump and boost at 2x.
     - Model bench at tt, ss, ff (bandwidth_model).
   * - F16
     - serious
     - At ff band 7 fell from 6.73 to 2.80 ns at 0.4 V between 27 and 125 C.
     - The steep term was leakage of the seven off lvt PMOS band switches (51.6 uA at 125 C against
       16.5 uA in band 7's own leg). The switches are NMOS with their gates driven to 0.
     - Drift bench at tt, ss, ff (drift_low, drift_high).
   * - F17
     - moderate
     - model_agreement 29.2 / 45.3 / 25.4 % against the isolated-edge line table.
     - The agreement bench scales the model's band to the line delay that the transistor loop runs
       at, read at the preset and in lock before the step. The model bench's own table is still
       from isolated edges (model_line_running).
     - Agreement bench at tt, ss, ff (model_agreement).
   * - F18
     - serious
     - A trim gated by the sensed level carries a current no band sets and pushes band 7 at ff
       below 4 ns.
     - The trim is a quarter tail unit on vbn and vbp, steered by a pair against a vddl/2 divider,
       so it follows band and vc and stops with pdn.
     - Line bench at tt, ss, ff (range rows); DC sweep of the trim's sign in doc/delay_line.md.
   * - F19
     - serious
     - A 6 ps offset budget does not close at the old t0, and switch charge does not scale with
       the pump current.
     - Switches and drivers resized; the pump's own offset is still 12 to 38 ps of pump current,
       which the larger fixed extra charge covers.
     - pdcp at 98 and 526 uA of ipump; open as pump_offset_budget.
   * - F20
     - serious
     - The unboosted transistor pull-in needs 29 to 60 cycles with the lower loop gain.
     - The loop bench drives cp_boost for as many cycles as dll_ctrl boosts in the model's cold
       start at that corner and reference. The up side's boost is a separate leg on the mirror's
       output, so both sides leave boost within 1.5 fC (doc/failures/loop-boost-release.md).
     - Loop at the six points (lock_typical, lock_corners, lock_start_error).
   * - F21
     - moderate
     - The agreement figure moved with the time step, and the tt 500 MHz lock alternated by 4 to
       6 ps from cycle to cycle.
     - vc is compared as means over pairs of cycles with the step capped at a hundredth of the
       period (halving it moved the settled vc change by 6 %). The alternation is the divider's
       first stage loading clk differently on alternate cycles (doc/failures/loop-period-two-ripple.md).
     - Agreement bench at tt, ss, ff; convergence run k_agr_tt_s10; divider_clock_load stays open.
   * - F22
     - moderate
     - Steps spread 2.8 ps rms, so seeds 21 and 41 read 8.03 and 8.16 ps.
     - Phase buffer's rising-edge devices sized for Vt sigma, legs still weighted equally.
     - spacing_mismatch_more (seeds 21 to 30), make spacing-more (seeds 21 to 60).
