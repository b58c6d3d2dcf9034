# 16-phase delay-locked loop for SKY130

This IP takes a differential reference of 250 to 500 MHz and gives 16 buffered phases spaced T/16 to
the sampling clock drivers of a time-interleaved ADC, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to 125
C). It does not work at the slow corner at 1.71 V and -40 C, where the reference receiver gives no
clock (signoff/pending, corner_crossings). Seventeen current-starved differential cells span one
reference period. A pulse generator on the rising edges of the replica reference buffer and
phase[15] drives a charge pump that locks the 360-degree edge to the reference edge, with a minimum
pulse on both sides so there is no dead zone, and a master-slave clocked-inverter sampler gives the
sign of the error, which steers a fixed extra charge each cycle to its side of the pump and goes to
the logic as pd_late. A 3-bit band bank sets the coarse range, and a 6-bit R-2R DAC with a clocked
comparator presets and digitises the control voltage. The control logic dll_ctrl (SystemVerilog, on
clk_div) searches the band, presets the loop, detects lock and its loss and runs standby. Every
analog block is a hand-written SPICE subcircuit on the kit's devices, and a real-number
SystemVerilog model of the loop around the unchanged dll_ctrl carries the runs that are too long for
transistors. The drawn delay line and the duty corrector come next (signoff/pending).

## Block diagram

```
 refp/refn ─► ref_receiver ─► clk/clkb ─┬─► delay_line (cell 0 .. cell 16, on vddl) ─► t1..t16 ─► phase_buffer x16 ─► clkbuf_2 taps ─► phase[15:0]
                                        │        ▲ vbn, vbp, vddl          │ t0                            │ phase[15], phase[11], phase[9]
                                        │        │                         ▼                               ▼
                                        │   line_bias ◄── vc, b[2:0]  phase_buffer ─► ref_buf ─► sampler (detector, phase[15]) ─► pd_late
                                        │        │ ipump                                 │       sampler (coarse, phase[11]) ─► coarse_q
                                        │        ▼                                       │       sampler (coarse, phase[9])  ─► coarse9_q
                                        │   charge_pump ◄── up/dn, extra ◄── pulse_gen ◄─┴── phase[15]
                                        │        │ vc (MIM loop capacitor)
                                        │        ├──► vc_comparator ◄── vdac ◄── vc_dac ◄── d[5:0] (preset switch onto vc)
                                        ├─► divider (TSPC /8) ─► clk_div ─► dll_ctrl (rtl/) ─► b[2:0], d[5:0], preset, cp_en, cp_boost, pdn, cmp_strobe
                                        └─► ref_monitor ─► ref_lost ─────────────► dll_ctrl ◄── pd_late, coarse_q, coarse9_q, cmp_out
```

dll_core (circuits/dll_core.spice) wires the analog blocks as drawn, and dll_ctrl drives its
control pins. phase[k] is the buffered output of cell k+1, and ref_buf is a replica phase buffer on
the line input t0, so the buffer delay cancels in the detector. Every phase and ref_buf drive a kit
clkbuf_2, and the samplers and the pulse generator sit behind those, so every phase output carries
the same load. The design notes are in doc/, starting with doc/delay_line.md; doc/control_logic.rst
describes dll_ctrl and doc/model.md the model.

## Results

Every figure below is from the CI run of 9d06455 (`.ci/run` on a clean clone with an empty HOME,
40.3 minutes and 248.7 CPU minutes on 8 cores), read from its run folders
(build/signoff/dll/spec/BENCH/CORNER). That run ended SIGNOFF FAIL on model_agreement at ff, which
now stands on signoff/pending, and it ran twenty samples of spacing_mismatch_more, where the row
now runs ten. The model's rows (relock, cold_start, false_locks, bandwidth_model and
model_agreement) come instead from the CI run of 9dcdf7f, whose model has the sampler's measured
decision time and the detector's fourth ramp; the CI run of e272caf and the model and agreement
bench runs dec_model_C and dec_agr_C (`signoff sim signoff/dll.toml model --corner C`, and the same
for agreement) gave the same figures. Each figure is from the schematic (kit devices with junction areas and estimated wire
loads) or from the real-number model whose every parameter was measured on the schematic at that
corner by the same run. Corners: tt is 1.8 V and 27 C, ss is 1.71 V and 125 C, ff is 1.89 V and
-40 C. Bold figures miss their limit and stand on signoff/pending with their reasons.

| row | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| range_500mhz, shortest line delay at vc 1.4 V | 2.0 ns or less | 1.361 ns | 1.876 ns | 0.983 ns | schematic |
| range_250mhz, longest line delay at vc 0.4 V | 4.0 ns or more | 11.12 ns | 10.91 ns | 9.98 ns | schematic |
| band_overlap | 10 % or more | 78.6 % | 78.8 % | 76.8 % | schematic |
| skew_gain (project row), 20 ps leg skew read at t4 | 2 ps or less | **3.97 ps** | **3.51 ps** | **4.41 ps** | schematic |
| drift_low, lowest lock vc from -40 to 125 C | 0.4 V or more | 0.736 V | 0.694 V | 0.763 V | schematic line tables |
| drift_high, highest lock vc | 1.4 V or less | 0.788 V | 0.962 V | 0.967 V | schematic line tables |
| lock_typical, cycles held within 15 ps, 500 MHz | 20 or more | 51 | | | schematic |
| lock_corners, 500 MHz | 20 or more | 51 | 41 | 41 | schematic |
| lock_corners, 250 MHz | 20 or more | 37 | 24 | 42 | schematic |
| lock_start_error, 500 MHz | 100 ps or more | 175.4 ps | 217.4 ps | 282.4 ps | schematic |
| lock_start_error, 250 MHz | 100 ps or more | 389.4 ps | 241.6 ps | 413.5 ps | schematic |
| static_phase_error, 500 MHz | 15 ps or less | 2.8 ps | 0.1 ps | 2.5 ps | schematic |
| static_phase_error, 250 MHz | 15 ps or less | 0.6 ps | 2.1 ps | 4.0 ps | schematic |
| duty_low and duty_high, 500 MHz | 47.5 to 52.5 % | 50.75 to 50.85 % | 51.18 to 51.40 % | 50.56 to 50.64 % | schematic |
| duty_low and duty_high, 250 MHz | 47.5 to 52.5 % | 50.30 to 50.39 % | 50.56 to 50.66 % | 50.21 to 50.29 % | schematic |
| power, in lock at 500 MHz | 10 mW or less | **10.77 mW** | (11.44 mW) | (12.22 mW) | schematic |
| spacing_corners, worst step against T/16 | 8 ps or less | 0.93 ps | 3.63 ps | 2.78 ps | schematic |
| spacing_mismatch, 20 samples at tt (seeds 1 to 20) | 8 ps or less | 2.17 to 5.70 ps | | | schematic |
| spacing_mismatch_more (project row), further samples at tt (seeds 21 to 40) | 8 ps or less | 2.21 to 6.21 ps | | | schematic |
| supply_jitter, 40 mV tone at fref/8, phase[15] | 16 ps or less | 8.08 ps | 11.89 ps | 6.89 ps | schematic |
| relock after standby and a 40 C change | 40 cycles or less | 30 | 37 | 30 | model (CI run of 9dcdf7f) |
| cold_start | 400 cycles or less | 250 | 227 | 267 | model (CI run of 9dcdf7f) |
| false_locks, 250 to 500 MHz in 5 MHz steps, 47 and 53 % duty | 0 | 0 | 0 | 0 | model (CI run of 9dcdf7f) |
| bandwidth_model, boosted | 0.05 of fref or less | 0.029 | 0.015 | 0.043 | model (CI run of 9dcdf7f) |
| model_agreement, vc error on a 50 ps period step | 20 % or less | 16.2 % | 15.6 % | **20.06 %** | model and schematic (CI run of 9dcdf7f) |
| bandwidth_transistors | 0.05 of fref or less | 0.035 | 0.006 | 0.034 | schematic |
| random_jitter (stretch row) | 1 ps rms or less | not built | | | |
| logic_failures, logic_cases | 0, 8 or more | 0, 77 (two listed misses) | | | RTL on the model |
| reset_unknowns | 0 | 0 | | | RTL |
| route_violations, slack_slow, slack_fast | | not built | | | |
| pd_sign (project row) | 0 | 0 | 0 | 0 | schematic |
| pd_no_flat_zone (project row) | 0.25 or more | 0.365 | 0.348 | 0.326 | schematic |
| sar_code (project row) | 1 LSB or less | 1 | 1 | 1 | schematic |
| rx_supply_tone (project row) | 2 ps or less | 1.24 ps | 0.94 ps | 1.24 ps | schematic |

The power row is judged at tt only; the figures in brackets are the same bench's reading at the
other corners. The mismatch samples step by 1.9 to 2.0 ps rms, so 8 ps is about four sigma, and
forty further samples (seeds 21 to 60, make spacing-more, run p3_mc) gave 1.70 to 6.65 ps. The
300-sample record (make spacing-300) has not been run. At ff the model's detector charge near zero
error was about 1 fC a cycle off the detector deck at the lock point's 69 uA while the model took
it straight between ramps at 11 and 162 uA. A fourth ramp and the measured decision time bring the
ff figure from 28.6 to 20.06 %. What remains turns on the phase of the locked ring at the step,
which shifts the whole response by about 1 mV (doc/failures/agreement-ff-ring.md). In the CI run of
9d06455 and in dec_model_tt one of the model's cold starts at tt (500 MHz, 47 % duty) did not
calibrate within 800 cycles; cold_start counts the starts that lock (model_cold_start_cal_fail on
signoff/pending). The loop at ss and 500 MHz locks on band 0's flat top, where the loop gain is a
tenth of the others (beta_spread, band_plan_ss27).

The line has the coupled cell: the level of each cell's outputs trims that cell's own tails by a
quarter tail unit steered against a vddl/2 divider, and a weak cross-coupled pair on its own tails
pulls the two legs together. That took the worst spacing step from 36.1 ps to 1.2 ps at tt, but the
legs' skew still falls only to about 0.7 a cell (skew_gain). Under mismatch the phase buffers set
most of the spread of the steps, so the devices of the buffer's rising edge are sized for their Vt
sigma (lvt input and restoring nfets, restoring inverters at 1.8 um, the output driver at 4.4/2.4
um) while the buffer still weights the two tap legs equally, and the cells' tails are drawn as one
multi-finger device each (nf), whose offset the kit then scales with the whole gate area. That took
the steps from 2.8 to 2.0 ps rms and cost 0.49 mW (doc/delay_line.md, Mismatch sources). A stronger
latch in the input cell alone met skew_gain but moved the spacing at ff to 8.75 ps, so it is not in
the design (doc/failures/input-cell.md). line_bias keeps its reference and band legs on vddl behind cascodes,
switches the bands with NMOS devices, hangs only the selected leg's gate on pref, and gives ipump at
7/16 of the vbn diode current, which the pump's one-unit diode passes on whole. That ipump side at
a quarter of its old size brought the power at tt from 10.67 to 10.32 mW, still over the limit
(doc/delay_line.md). The pulse generator has a buffered reset and full-swing switch drivers, the
sampler's correction is a fixed charge each cycle, and each side of the pump has a boost leg of 0.8
of its 1x source, which keeps the boosted bandwidth at ff inside a twentieth of the reference
(doc/loop.md). The loop bench pulls in with boost for the cycles that dll_ctrl boosts in the model's
cold start on the present line, and runs 30 cycles past the end of boost. The agreement bench starts
the transistor loop on the code nearest its own lock in the core. The model's sampler holds its
decision between the two thresholds that a decision deck measures, and turns after a time that grows
as the log of the error's distance from the threshold, so in the cycle where pd_late turns the extra
charge is shared between the two signs as in the circuit (doc/failures/model-decision-timing.md). Its
detector figures come from four ramps of the pump current, the fourth at about half the high one's.
The detector bench reads each current's charge on one staircase transient a side, which took its
flat step at ss from 0.229 to 0.348, and the sampler's hysteresis of up to 2.75 ps that it showed is
on signoff/pending. Random jitter has no estimate yet.

| fault planted by signoff/dll.toml | caught by |
|---|---|
| model_pump_down_leg: the pump's down source at a quarter of its width | cold_start (model bench) |
| circuit_rx_stage_on_vdd: a receiver stage on vdd in place of its filtered rail | rx_supply_tone (rx bench) |
| logic_boost_without_reset: the boost flop left out of the sequencer's reset | reset_unknowns (logic bench) |
| logic_short_search_step: the band search reads two cycles after a band step | logic_failures (logic bench) |

![lock transient at tt](doc/plots/lock_tt.png)

![tuning curves](doc/plots/tuning_corners.png)

## Running it

Setup (Python packages for the measurement code, plots and tests) and the main job, the closed
loop at tt and 500 MHz with its lock-transient plot:

    make setup && make loop

The tests of the measurement code, the model tools and the benches' scripts:

    make test

`make line` runs the line bench at tt, ss and ff, `make tuning` draws the tuning curves with eleven
control voltages a band at the same corners (outside CI), `make line-k27` records the 27 C curves
with k27, `make pdcp`, `make cmp`, `make model`, `make agreement` and `make logic` run
one bench at tt, `make spacing`, `make supply` and `make drift` take CORNER=tt, ss or ff, and
`make ci` runs the tests and the whole sign-off as CI does. Longer sweeps outside CI are `make
spacing-300` (300 mismatch samples), `make spacing-more` (forty further mismatch samples, seeds 21
to 60), `make supply-rails` (the tone on one rail at a time), `make
rx-duty` (receiver duty with 47 and 53 % references), `make model-line-check` and `make
logic-synth` (Yosys synthesis of dll_ctrl).

## Registers of dll_ctrl

The register port is synchronous to clk_div (62.5 MHz at most). doc/control_logic.rst gives the
states and timing.

| address | name | bits | field | reset | access | meaning |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | enable | 1 | RW | 0 powers the line down and stops the logic in OFF |
| 0 | CTRL | 1 | auto | 1 | RW | a loss of lock restarts the search |
| 0 | CTRL | 2 | manual | 0 | RW | skip the search and use BAND[2:0] |
| 0 | CTRL | 3 | hold | 0 | RW | pump off in TRACK, vc held on the capacitor |
| 1 | BAND | 2:0 | manual band | 0 | RW | band used with CTRL.manual |
| 1 | BAND | 6:4 | band | 0 | RO | band on the line |
| 2 | VCODE | 5:0 | held code | 0 | RO | code held through standby |
| 2 | VCODE | 7 | valid | 0 | RO | held band and code are usable |
| 3 | STATUS | 0 | lock | 0 | RO | as the lock output |
| 3 | STATUS | 1 | loss_of_lock | 0 | RO/W1C | as the output; write 1 to clear the sticky flag |
| 3 | STATUS | 2 | cal_fail | 0 | RO | last calibration failed |
| 3 | STATUS | 3 | ref_lost | 0 | RO | reference-lost latch |
| 3 | STATUS | 7:4 | state | 0 | RO | state code |
| 4 | LOCKCFG | 2:0 | lock count | 4 | RW | readings that must agree for lock (0 reads as 1) |
| 4 | LOCKCFG | 6:4 | loss count | 2 | RW | zero coarse samples in a row for loss (0 as 1) |
| 5 | READING | 5:0 | reading | 0 | RO | last SAR reading of vc in TRACK |

## CPU of each bench

signoff keeps one run on every core, and every bench runs one simulator process at a time, so a
run's CPU is about its minutes on a core of its own. The table gives the minutes of each run in the
CI run of e272caf (eight runs at once on 8 cores), as `make run-times` (`python3 -m meas.run_times
FOLDER`) tabulates them from the run folders. The command benches report their own CPU in
command.log.

| bench | runs in CI | minutes a run | minutes in all | budget a run |
|---|---|---|---|---|
| spacing, 20 samples at tt | 20 | 1.1 to 2.9, 1.59 on average | 31.9 | 1.5 |
| spacing, nominal | 3 | tt 1.3, ss 0.9, ff 2.7 | 4.9 | 1.5 |
| spacing_more, 10 further samples at tt | 10 | 0.7 to 1.9, 1.11 on average | 11.1 | 1.5 |
| loop, 500 MHz | 3 | tt 8.0, ss 7.8, ff 11.7 | 27.5 | 10 |
| loop, 250 MHz | 3 | tt 13.4, ss 11.2, ff 16.5 | 41.1 | 10 |
| agreement | 3 | tt 8.8, ss 12.2, ff 13.7 | 34.8 | 10 |
| model | 3 | tt 6.8, ss 5.5, ff 7.2 | 19.4 | 6 |
| line | 3 | tt 6.6, ss 5.3, ff 6.7 | 18.6 | 8 |
| drift | 3 | tt 3.3, ss 3.4, ff 3.9 | 10.6 | 5 |
| pdcp | 3 | tt 1.2, ss 1.2, ff 1.3 | 3.6 | 3 |
| cmp | 3 | tt 1.0, ss 1.1, ff 1.3 | 3.4 | 2 |
| rx | 3 | tt 1.0, ss 1.0, ff 1.0 | 2.9 | 3 |
| supply | 3 | tt 1.9, ss 1.8, ff 2.6 | 6.4 | 4 |
| logic | 1 | 0.8 | 0.8 | 2 |
| faults | 8 | 0.9 to 3.7 | 12.5 | |
| all | 72 | | 229.5 | |

The whole .ci/run took 37.8 minutes and 220.8 CPU minutes (user) against 45 and 240. The CI run of
9dcdf7f, one commit earlier, took 45.4 minutes and 255.0 CPU minutes on the same benches and
figures, and the CI run of 67486bc 36.4 and 219.0, so the same work varies by about 15 % from run
to run on this machine. The model's decision deck and the detector's fourth ramp add about 2 CPU
minutes at each corner, where the model and agreement benches share them, and at the corner of the
planted pump fault whose detector record can be fitted (ff); at tt and ss that fault now stops after
the detector deck (1.8 and 1.9 minutes against 3.6 and 4.0 in the run of 9dcdf7f). The loop at
250 MHz, the agreement and model benches, the spacing samples and the nominal spacing point at ff are
over their budgets a run (loop_cpu_250 and bench_cpu on signoff/pending). The model and agreement
benches take the block decks that the other took at the same corner, so their split between the two
moves from run to run.

After that run the loop bench took the boost counts of the present line and runs 30 cycles past
boost, which is 70 cycles after the release at 250 MHz (doc/failures/loop-boost-counts-run-length.md),
and the loop and supply benches skip at ff the gmin stepping that fails there, with the same
operating point to the last bit. The pairs below are the CI run of dda9746 (30.8 minutes, 173.6 CPU
minutes) against runs on a machine shared with four to six other simulations, where an iteration of
the loop deck took 3 to 66 % longer, so the time points are the firmer figures. CPU is what each
bench reports.

| bench | before, CI run of dda9746 | after | time points before and after | runs |
|---|---|---|---|---|
| loop, 250 MHz | tt 8.9, ss 9.1, ff 10.2 | tt 10.9, ss 9.6, ff 11.7 | tt 12,451 and 13,483, ss 13,827 and 13,483, ff 11,100 and 13,509 | m_loop_tt250, m_loop_ss250, k_loop_ff250 |
| loop, 500 MHz | tt 5.0, ss 5.4, ff 6.1 | tt 7.8, ss 8.4, ff 9.7 | tt 7,040 and 6,856, ss 7,776 and 9,064, ff 5,648 and 6,211 | m_loop_tt500, m_loop_ss500, m_loop_ff500 |
| supply, ff | 3.4 (3.8 on the shared machine) | 3.4 | | b_supply_ff, m_supply_ff |

The operating point of the loop at ff took 21.0 and 36.6 s in place of 46.0 and 61.7 s at 250 and
500 MHz, and every figure of the supply bench at ff and its whole record (supply.txt) came out the
same as in the CI run. The comparator bench was not changed (doc/failures/cmp-bench-cpu.md).

The cuts of this round:

- The spacing search starts from the settled lock points of the nominal runs, sizes its first move
  with the slope that fits the twenty samples, and moves again as soon as the tail of a move shows
  a miss (doc/corners.md). The samples took 5 to 20 reads against 5 to 32, and all twenty gave a
  figure, where six failed in the CI run. The searches end on other cycles, so the figures move a
  little: the fourteen samples that gave one in both runs agree to 0.23 ps, except sample 13
  (0.48 ps), whose last cycle was rising here and falling there, and the nominal runs moved by
  0.02 ps at tt and 0.04 ps at ff.
- The model and agreement benches run one simulator at a time. Their DAC, detector, pump and bias
  decks and the line table's decks (one a band and temperature) are kept under a hash of what
  they simulate, so that the second bench at a corner takes the first one's outputs in place of a
  second run. The drift bench's line tables go through the same decks. In c_modag_tt, c_modag_ss
  and c_modag_ff the agreement bench took the model bench's line table, detector, pump and bias
  (10.5, 10.3 and 16.0 CPU minutes at tt, ss and ff against 18.6, 17.0 and 24.4 in the z_ runs),
  and c_drift_tt took its 27 C table from the model bench's (3.1 minutes). Every figure of the two benches at the three
  corners and of the drift bench at tt came out as in the z_ runs to the last digit.
- The agreement bench measures band 1 only when its search reaches it.
- The loop bench's band search grows its line table from band 0, a group of bands at a time, and
  took 57 and 56 s at tt and ss and 500 MHz against 224 and 222 s in z_loop_tt_500e6 and
  z_loop_ss_500e6, with the same band, code and figures (c_loop_tt_500e6, c_loop_ss_500e6).

The comparator, detector and receiver decks were cut without moving a time point of what they
measure, and the drift bench no longer measures the bands that its searches do not reach. We ran the sign-off deck of each before and after at tt as a pair, two at a time, while
other simulations kept six or seven of the 8 cores busy, and scaled the CI figures by the ratio.
These scratch runs (build/scratch) give ngspice's user CPU:

| bench | before | after | ratio | runs |
|---|---|---|---|---|
| cmp, tt | 135.2 s | 87.9 s | 0.65 | ct_base, ct_new |
| pdcp, tt | 211.5 s | 173.1 s | 0.82 | pt_b0, pt_n1 |
| rx, tt | 119.7 s | 111.8 s | 0.93 | rt_b0, rt_new |

- The comparator's strobe comes at 0.1 ns in place of 0.5 ns, with the read still 2 ns after
  it, so every trial drops 40 idle points before the edge. The deck uses KLU and keeps only the
  vectors that it reads. The codes at all 45 points, the undecided count and kickback_max_mv are
  as before at tt, ss and ff (f_cmp_tt, f_cmp_ss and f_cmp_ff against b0_cmp_tt, b0_cmp_ss and
  b0_cmp_ff). static_power_uw changed, because it was the last sample of a supply current on which
  trap rings from one time point to the next (32.2 and 19.2 uA on the last two points of the old
  deck at tt). It is now the integral mean over the last nanosecond: 45.1, 43.3 and 58.9 uW at tt,
  ss and ff, where the old deck gave 57.9, 40.8 and 49.3. The same mean taken on the old deck at
  tt gives 45.1 uW (scratch cmpstat). A 25 ps step cap would have halved the rest, but it reads
  the kickback peak low (doc/failures/cmp-step-cap.md).
- The detector bench sets ph and ibias with alter in place of alterparam and reset, since every
  reset parsed the whole deck again, and saves only the vectors that it reads. Every transient
  still starts from its own operating point, and the charge tables and every printed figure are
  the same to the last digit at tt and ss (n1_pdcp_tt, n1_pdcp_ss against b0_pdcp_tt, b0_pdcp_ss).
- The receiver deck uses KLU and saves only what its measures read, with every figure the same
  at tt and ss (n1_rx_tt, n1_rx_ss against b0_rx_tt, b0_rx_ss).
- The drift bench grows its 27 C line table one band at a time and runs each band search again
  only until it keeps a band that the table holds, in place of measuring all eight bands first.
  The searches keep bands 2 and 0 at ss (250 and 500 MHz), 4 and 0 at tt and 6 and 2 at ff, so
  the table stops after band 2, 4 and 6. Its own CPU report (command.log) gave these, each pair
  run side by side with an empty deck cache:

  | corner | before | after | runs |
  |---|---|---|---|
  | ss | 5.8 min | 3.2 min | b1_drift_ss, n2_drift_ss |
  | tt | 5.1 min | 3.7 min | b1_drift_tt, n2_drift_tt |
  | ff | 3.6 min | 3.4 min | b0_drift_ff, n2_drift_ff |

  Every figure and both line tables' rows of the kept bands are the same at the three corners.

What is left is set by what the benches measure: the loop transients by the held cycles after
boost and the 25 ps step cap (doc/loop.md), the agreement bench by its 82-cycle transistor loop at
a 20 ps cap (10 minutes at tt), the model bench by its line table (88 points at about 4 s, each
from its own operating point with gmin stepping) and its detector deck, the comparator bench by
its 270 trials at a 10 ps cap, the detector bench by its four staircases, of which the low
current's two run at a 3 ps cap (doc/failures/pd-bench-cpu.md), and the receiver bench by the 100 ns that its supply filter takes to
settle, twice. The drift bench is set by the line table's decks (about half a minute a band and
temperature), of which it needs up to eight at 27 C and four at the ends, and the line bench did
not change in this round. The loop runs at ff also spend about 4 minutes on the operating point
(doc/failures/signoff-run-cpu.md).

## Required tools

- `signoff`, the project's sign-off command (`signoff help`). CI runs `signoff run` on every
  configuration in signoff/. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed is on signoff/pending, which CI prints.
- ngspice 45 with the SKY130 kit under $PDK_ROOT (sky130A).
- Icarus Verilog 13 for dll_ctrl, the model and the logic bench, and Yosys for `make logic-synth`.
- Python 3.11 with the packages in requirements.txt.

## Layout of the project

| folder | content |
|---|---|
| circuits/ | one subcircuit a block, dll_core and delay_line as parents |
| rtl/ | dll_ctrl and its SAR and synchroniser |
| model/ | the real-number model of dll_core, its tables and the line-table and band-search tools |
| benches/ | ngspice decks, the command benches' scripts and the logic bench |
| meas/ | measurement code that turns bench output into figures |
| tests/ | tests of the measurement code and tools (tests/cases holds inputs the project wrote, tests/faults the planted bugs) |
| signoff/ | dll.toml, the locked limits and the pending list |
| doc/ | design notes, the design review, measurement definitions and design failures |
