# 16-phase delay-locked loop for SKY130

This IP takes a differential reference of 250 to 500 MHz and gives 16 buffered phases spaced T/16
to the sampling clock drivers of a time-interleaved ADC, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to
125 C). Seventeen current-starved differential cells span one reference period. A pulse generator
on the rising edges of the replica reference buffer and phase[15] drives a charge pump that locks
the 360-degree edge to the reference edge, with a minimum pulse on both sides so there is no dead
zone, and a master-slave clocked-inverter sampler gives the sign of the error, which steers a small
extra current to its side of the pump and goes to the logic as pd_late. A 3-bit band bank sets the
coarse range, and a 6-bit R-2R DAC with a clocked comparator presets and digitises the control
voltage. The control logic dll_ctrl (SystemVerilog, on clk_div) searches the band, presets the
loop, detects lock and its loss and runs standby. Every analog block is a hand-written SPICE
subcircuit on the kit's devices, and a real-number SystemVerilog model of the loop around the
unchanged dll_ctrl carries the runs that are too long for transistors. The drawn delay line and the
duty corrector come next (signoff/pending).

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

Every figure below is from the schematic (kit devices with junction areas and estimated wire
loads) or from the real-number model whose every parameter was measured on the schematic at that
corner by the same run. Corners: tt is 1.8 V and 27 C, ss is 1.71 V and 125 C, ff is 1.89 V and
-40 C. The figures are those of `.ci/run` on a clean clone of commit 4ec37fd (`signoff run
signoff/dll.toml`, last line SIGNOFF OPEN), except the loop, model and pdcp rows, which come from
one-corner `signoff sim` runs of the present pulse generator and pump (named in doc/loop.md). Of the
loop points at 250 MHz ss has not been run on this pump.
Bold figures miss their limit
and stand on signoff/pending with their reasons.

| row | limit | tt | ss | ff | bench | source |
|---|---|---|---|---|---|---|
| range_500mhz, shortest line delay at vc 1.4 V | 2.0 ns or less | 1.095 ns | 1.512 ns | 0.791 ns | line | schematic |
| range_250mhz, longest line delay at vc 0.4 V | 4.0 ns or more | 10.49 ns | 10.11 ns | 7.95 ns | line | schematic |
| band_overlap | 10 % or more | 77.0 % | 77.5 % | 78.0 % | line | schematic |
| drift_low, lowest lock vc from -40 to 125 C | 0.4 V or more | 0.612 V | 0.615 V | **0 V** (band 7 out of range at 125 C) | drift | schematic line tables |
| drift_high, highest lock vc | 1.4 V or less | 0.817 V | 0.880 V | 0.811 V | drift | schematic line tables |
| lock_typical, cycles held within 15 ps, 500 MHz | 20 or more | **16** | | | loop | schematic |
| lock_corners, 500 MHz | 20 or more | **16** | 44 | 37 | loop | schematic |
| lock_corners, 250 MHz | 20 or more | 45 | **not run** | **19** | loop | schematic |
| lock_start_error, 500 MHz | 100 ps or more | 171.7 ps | 120.7 ps | 336.8 ps | loop | schematic |
| lock_start_error, 250 MHz | 100 ps or more | 197.7 ps | **not run** | 440.8 ps | loop | schematic |
| static_phase_error, 500 MHz | 15 ps or less | 4.3 ps | 2.8 ps | 3.6 ps | loop | schematic |
| static_phase_error, 250 MHz | 15 ps or less | 0.1 ps | **not run** | 1.7 ps | loop | schematic |
| duty_low and duty_high, 500 MHz | 47.5 to 52.5 % | 49.32 to 49.71 % | 49.46 to 49.71 % | 49.22 to 49.40 % | loop | schematic |
| duty_low and duty_high, 250 MHz | 47.5 to 52.5 % | 49.63 to 49.73 % | **not run** | 49.64 to 49.67 % | loop | schematic |
| power, in lock at 500 MHz | 10 mW or less | 9.36 mW | | | loop | schematic |
| spacing_corners, worst step against T/16 | 8 ps or less | **36.1 ps** | **14.5 ps** | **8.9 ps** | spacing | schematic |
| spacing_mismatch, 20 samples at tt | 8 ps or less | **28.0 to 58.2 ps** | | | spacing | schematic |
| supply_jitter, 40 mV tone at fref/8, phase[15] | 16 ps or less | **35.2 ps** | **28.1 ps** | **38.4 ps** | supply | schematic |
| relock after standby and a 40 C change | 40 cycles or less | 28 | 35 | 27 | model | model |
| cold_start | 400 cycles or less | 280 | 259 | 341 | model | model |
| false_locks, 250 to 500 MHz in 5 MHz steps, 47 and 53 % duty | 0 | 0 | 0 | 0 | model | model |
| bandwidth_model, boosted | 0.05 of fref or less | 0.0278 | 0.0159 | 0.0459 | model | model |
| model_agreement, vc error on a 50 ps period step | 20 % or less | **29.2 %** | **45.3 %** | **25.4 %** | agreement | model and schematic |
| bandwidth_transistors | 0.05 of fref or less | 0.022 | 0.049 | 0.046 | agreement | schematic |
| random_jitter (stretch row) | 1 ps rms or less | not built | | | | |
| logic_failures, logic_cases | 0, 8 or more | 0, 77 | | | logic | RTL on the model |
| reset_unknowns | 0 | 0 | | | logic | RTL |
| route_violations, slack_slow, slack_fast | | not built | | | | |
| pd_sign (project row, R8) | 0 | 0 | **2** | 0 (read from the log of a run that timed out) | pdcp | schematic |
| pd_no_flat_zone (project row, R8) | 0.25 or more | 0.36 | **0.197** | 0.39 (same run) | pdcp | schematic |
| sar_code (project row, R7) | 1 LSB or less | 1 | 1 | 1 | cmp | schematic |
| rx_supply_tone (project row, R10) | 2 ps or less | 1.31 ps | 0.92 ps | 1.45 ps | rx | schematic |

The pulse generator now drives every switch gate to full swing within t0, the pump's down
switches are lvt, and the sampler's correction is a fixed charge a cycle (a quarter of the pump
current while both pulses are on), larger than the pump's own offset. The model's fitted pulse
gains are 0.87 to 1.17 at every corner, the boosted model bandwidth is 0.016 to 0.046 of the
reference with a 2x boost, and the loop bench pulls in with boost for as many cycles as dll_ctrl
boosts in the model's cold start (doc/loop.md). The ss and ff points at 500 MHz hold 44 and 37
cycles, but at tt and 500 MHz and at ff and 250 MHz the up mirror lags the end of boost and the
points hold 16 and 19
(doc/failures/loop-boost-release.md). pd_sign now turns on the sampler's own decision point,
which lies between -4 and -2 ps at ss (doc/failures/pd-sign-sampler-threshold.md), and
pd_no_flat_zone misses at ss because the sampler's step dominates the mean change. The phase spacing misses at every corner from an odd and even
pattern of the cells' common mode, and the supply tone misses mostly through line_bias's vddl
follower; both belong to the line, which is redrawn next. The model locks every cold start from
250 to 500 MHz without a false lock and relocks within 35 cycles at every corner. The logic bench passes all 77 cases on tables
from the model with a third detector ramp at the top of band 0 (doc/model.md). The agreement bench's
transistor loop settles 25 to 45 % of the vc step away from the model, because a running line is
slower than the isolated edges of the model's line table (doc/failures/model-agreement-transistor-loop.md),
while its own step response gives a bandwidth inside the limit at every corner.
Random jitter has no estimate yet.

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

`make line` runs the tuning curves at tt, ss and ff with their plot, `make line-k27` records the
27 C curves with k27, `make pdcp`, `make cmp`, `make model`, `make agreement` and `make logic` run
one bench at tt, `make spacing`, `make supply` and `make drift` take CORNER=tt, ss or ff, and
`make ci` runs the tests and the whole sign-off as CI does. Longer sweeps outside CI are `make
spacing-300` (300 mismatch samples), `make supply-rails` (the tone on one rail at a time), `make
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

Minutes of each run in `.ci/run` on a clean clone of commit 4ec37fd, with 8 cores and an empty
HOME, as `python3 -m meas.run_times` read them from the run folders. signoff starts one run a core.
Each run is one simulator process at a time, except that the model and agreement benches run two
ngspice or Icarus processes at once for part of their time, so their CPU is higher than their
minutes. The whole script took 38.5 minutes and 245.7 CPU minutes (user and system time of the
script and its children), against the 30 minutes and 240 CPU minutes that CI aims at. The run of
commit a7d7632 took 53.5 minutes and 314.6 CPU minutes. Part of the difference is the benches'
own (stored vectors, the comparator's read time, the model and agreement job queue) and part is
the machine: the line bench, whose deck did not change, took 5.3 to 6.7 minutes here against 7.6
to 10.0 there. Each run's minutes therefore depend on how busy the machine's cores are.
signoff/pending lists the benches over their budgets.

| bench | tt | ss | ff | runs in CI | minutes in all | budget a run |
|---|---|---|---|---|---|---|
| line | 5.6 | 5.3 | 6.7 | 3 | 17.6 | 8 |
| loop, 500 MHz | 5.6 | 5.9 | 6.7 | 3 | 18.2 | 10 |
| loop, 250 MHz | 10.7 | 9.9 | 13.1 | 3 | 33.7 | 10 |
| pdcp | 2.0 | 1.9 | 2.3 | 3 | 6.2 | 3 |
| cmp | 4.2 | 4.1 | 4.5 | 3 | 12.7 | 2 |
| drift | 3.8 | 4.3 | 3.8 | 3 | 12.0 | 5 |
| spacing, corners and 20 samples at tt (1.0 to 2.9 a sample) | 1.0 | 0.9 | 1.8 | 23 | 34.8 | 1.5 |
| supply | 3.1 | 2.8 | 6.5 | 3 | 12.4 | 4 |
| model | 6.6 | 6.3 | 7.5 | 3 | 20.4 | 6 |
| agreement | 10.7 | 8.2 | 14.0 | 3 | 32.9 | 10 |
| rx | 2.7 | 2.1 | 1.9 | 3 | 6.6 | 3 |
| logic (no corners) | 3.5 | | | 1 | 3.5 | 2 |
| fault model_pump_down_leg, model | 4.3 | 3.8 | 3.5 | 3 | 11.6 | |
| fault circuit_rx_stage_on_vdd, rx | 2.3 | 2.2 | 2.0 | 3 | 6.6 | |
| fault logic_boost_without_reset, logic | 2.4 | | | 1 | 2.4 | |
| fault logic_short_search_step, logic | 2.7 | | | 1 | 2.7 | |

The table is of the CI run before the present pulse generator and pump. Since then the detector
bench runs two pump currents and takes about 5 minutes at tt and ss and more than its 6 at ff
(v_pdcp_tt, v_pdcp_ss, v_pdcp_ff), the model bench reported 5.4, 5.2 and 7.6 CPU minutes at tt,
ss and ff (r_model_tt, r_model_ss, r_model_ff), and the loop transients at 500 MHz, now 56 to 80
cycles long, took 6.2 to 7.0 minutes (doc/loop.md).

The comparator bench strobes at 0.5 ns and reads each trial at 2.5 ns, and its first point at
3.5 ns, where the static power is taken (doc/failures/cmp-bench-cpu.md).

`make run-times` prints the same table for the last `make signoff`.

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
