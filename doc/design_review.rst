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
     - Not built yet (logic bench, model false-lock sweep).
   * - R2
     - serious
     - A six-cycle SAR read cmp_out through a synchroniser, so bit k came from comparison k-2, and
       vc = 1.20 V was held as code 15.
     - cmp_strobe rises on the falling clk_div edge and cmp_out is read at the next rising edge as
       a synchronous input. The SAR takes seven cycles.
     - Not built yet (logic bench SAR case, model standby run).
   * - R3
     - serious
     - Relock counted from the pin took 44 to 52 cycles against 40, with 271 ps of start error at
       250 MHz.
     - The pin releases the line's power-down directly, pump enable and preset release are decoded
       from the second synchroniser flop, boosted beta at least 0.2, budget 32 cycles.
     - Not built yet (model relock runs, logic bench pin-to-cp_en check).
   * - R4
     - serious
     - With the reference stopped, clk_div stops and dll_ctrl freezes with lock high.
     - ref_monitor, a missing-edge detector not clocked by the reference, gates the flags and forces
       a new search.
     - ref_monitor is built (benches/refmon.sp, outside CI). The logic side is not built yet.
   * - R5
     - moderate
     - A 180-degree coarse sample turns at 2(1-d)T, so duty error moved the decision, and an
       800 MHz reference passed band 0 and locked at 2T.
     - Decisions from rising edges only (detector late and phase[11] high), a band kept only after
       one that read short of T, band 0 re-read at a higher code.
     - Not built yet (logic bench calibration-fail cases, model cold starts at 47 % and 53 % duty).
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
       order of the two rising edges, and both sides still get t0. The sampler's decision drives
       pd_late only, so steering by the sampler stays open on signoff/pending.
   * - R9
     - serious
     - Boost x4 on a beta spread of 0.035 to 0.2 gave a bandwidth of 0.127 of the reference and a
       limit cycle.
     - Pump current copies the line's tail current, beta 0.07 to 0.15 (0.2 to 0.3 boosted), boost
       ends at the first cycle with both decisions.
     - Not built yet (model bandwidth runs, transistor step response).
   * - R10
     - serious
     - At ss a 40 mV tone at 62.5 MHz gave about 20 ps of jitter against 16.
     - vddl from a native follower with an RC-filtered gate (8x or more at 62.5 MHz), buffers
       budgeted at 0.15 ps/mV.
     - Not built yet (supply bench). The follower's attenuation was measured in an AC run of
       line_bias alone (doc/failures/line-follower-triode.md).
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
     - Not built yet (spacing bench).

Second reading
--------------

A second reading of the plan, also by hand, found six more cases. Each held for the plan as it
stood. The logic rules that answer cases 1, 2, 4, 5 and 6 are written into doc/control_logic.rst,
and each case stays on signoff/pending until the logic bench runs it.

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
     - Not built yet (logic bench case L1, cold starts across 250 to 500 MHz).
   * - S2
     - serious
     - Locked at 250 MHz, the reference jumps to 500 MHz. The line sits at 2T, phase[15] still
       aligns, coarse_q reads 1 and lock stays high with phases spaced T/8.
     - A second coarse sampler on phase[9], high at T and low at 2T, required for lock. A low
       reading reruns the search.
     - Not built yet (logic bench case L2). The phase[9] sampler is not in dll_core yet.
   * - S3
     - serious
     - The port accepts a 47 % reference. Nothing in the plan corrects duty, so the phases start
       near 47 % and the circuit's own error takes them under 47.5 %.
     - Duty correction in the receiver, or each output built from the rising edges of opposite
       taps.
     - Receiver bench at tt with 47 % and 53 % references (benches/rx.sp). Still open, see
       signoff/pending.
   * - S4
     - serious
     - Standby before the first lock holds an unsearched band, and the exit closes the loop on it.
       A fast part at 250 MHz then runs vc to its upper end and never recovers.
     - A valid bit for the held band and code, set only by lock. With it clear, standby exit runs
       the full cold start.
     - Not built yet (logic bench case L3).
   * - S5
     - serious
     - ref_lost can clear on the first returning edge before the stopped logic sees it, so lock
       comes back high on a leaked vc and no search runs.
     - ref_lost sets an asynchronous latch that gates lock and requests the search, cleared from
       clk_div only after the search has started.
     - Not built yet (logic bench case L4).
   * - S6
     - moderate
     - A manual band whose shortest delay exceeds T lets vc run to its upper end. coarse_q reads 1
       and the stuck SAR readings agree, so lock asserts with 200 ps of phase error.
     - Lock also needs the SAR code inside 12 to 53, and loss of lock is flagged outside it.
     - Not built yet (logic bench case L5).

The reviewers of the first reading found sound: the polarity chain (early tap, DN, lower vc, more
delay), the unboosted loop gain and bandwidth, leakage of the loop capacitor, the pump's up-side
headroom, the AC-coupling corner, the output load power, the TSPC divider at 500 MHz, the DAC levels,
the comparator kickback budget, the DAC preset settling and the CPU estimate.
