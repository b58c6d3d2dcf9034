# Real-number model

The model is dll_analog (model/dll_analog.sv), a real-number SystemVerilog description of
dll_core, wired to the unchanged dll_ctrl in dll_model (model/dll_model.sv). It runs the loop one
reference edge at a time: each edge is launched down the line with the delay that the measured
tables give for the band, vc and temperature, and the pulse generator, samplers, pump, DAC,
comparator, divider and reference monitor act on the resulting edges as the circuits do. vc moves
by the pump current on the measured loop capacitance. Every parameter comes from a short
transistor bench of the block at the same corner, so the model has no value of its own to tune.

We run it in Icarus Verilog 13 (`iverilog -g2012`). The model schedules each edge with a real
delay computed at run time, keeps a process for every edge in flight (`fork ... join_none`), and
guards itself with immediate assertions; Icarus runs all of this as written, and the logic bench
uses Icarus too. We have not tried Verilator on the model.

## Equations

Times are in ps, currents in uA, charges in fC and capacitances in fF.

| part | what the model does |
|---|---|
| reference | rising edges one period apart, the falling edge `duty` of a period later; a change of `ref_shift_ps` moves the next edges, `fref` = 0 or `ref_on` = 0 stops them |
| line | an edge launched at time t reaches phase[k] at t + BUFFER_PS + (k+1)/16 D, with D = D(band, vc, temp) read at the middle of its flight |
| D(band, vc, temp) | monotone cubic (Fritsch-Carlson) in ln D over the table's vc levels, straight past its ends, and linear in ln D between table temperatures |
| samplers | at each ref_buf rising edge: pd_late = phase[15] low at SAMPLER_OFFSET_PS after the edge, coarse_q = phase[11], coarse9_q = phase[9]; outputs SAMPLER_PS later |
| pulse generator | up = ref_buf and not reset, dn = phase[15] and not reset; reset rises PULSE_T0_PS after both are high and falls when both are low, so each side gets t0 and the earlier edge's side t0 + abs(error) |
| pump | with cp_en and pdn low: I = I_late or I_early (pd_late's) + up G_up I_up - dn G_dn I_dn, from the boosted tables when cp_boost is high; otherwise I = I_off |
| offset charge | Q_off at the end of each pulse pair, with the pump on |
| vc | dvc = I dt / C between events; with preset high, vc relaxes to the DAC level with tau = PRESET_OHM C |
| comparator | on the rising cmp_strobe: cmp_out = vc > V_dac(code) + COMPARATOR_OFFSET_V, COMPARATOR_PS later, held until the next strobe |
| divider | clk_div rises on every eighth reference rising edge, DIVIDER_PS later; `+div_phase=N` sets its power-up state |
| reference monitor | ref_lost rises REF_LOST_PS after the last reference edge and falls at the next one |
| power-down | pdn high holds every phase and ref_buf low; the line restarts WAKE_PS after pdn falls |

The pulse gains G_up and G_dn, and Q_off, were measured at a high and a low pump current, and the
model takes them straight in the mean pulse current between the two and holds them beyond. The
decision currents I_late and I_early are the pump's steady extra current of the sampler's sign
(about 1 % of the pump current) plus its leakage, so the loop settles where the sampler turns.

Reading D at the middle of the flight matters. The pump moves vc within a few hundred ps of a
ref_buf edge, while the edge launched at that reference edge is still near the start of the line,
so it sees the new vc over most of the line. A delay read at launch gives the loop a whole cycle
of extra delay, and with it a limit cycle of 10 to 15 ps at 250 MHz that the transistors do not
have (doc/failures/model-launch-delay.md).

## Parameters

The model bench (benches/model.py) measures every parameter at the corner and writes them, with
the tables, into dll_tables.svh in its run folder. The committed copies in
tests/cases/model/{tt,ss,ff}/ say in their first line which run made them.

| parameter | meaning | measured in |
|---|---|---|
| line_ps[temp][band][level] | line delay D, 16 stages | line table (model/line_table.py) |
| pump_ua[kind][band][level] | static pump currents over vc, every band, pump on and off, with and without boost | pump deck, DC sweeps of line_bias into charge_pump, vc held |
| LOOP_CAP_FF | capacitance on vc | AC at 10 MHz on vc: pump and line_bias (pump deck) plus DAC and comparator (DAC deck) |
| PRESET_OHM | DAC and preset switch resistance | DAC deck, vc held 50 mV either side of code 26 |
| dac_level_v[code] | DAC output level of each code | DAC deck, operating point of each code |
| COMPARATOR_OFFSET_V | vc less the DAC level where cmp_out turns | DAC deck, bisection at codes 20 and 44 |
| SAMPLER_OFFSET_PS | phase error where pd_late turns | detector deck |
| PULSE_T0_PS | dn pulse width at zero error | detector deck |
| PULSE_UP_GAIN, PULSE_DN_GAIN | slope of the charge a cycle against the error, over the static current | detector deck |
| OFFSET_CHARGE_FC | charge a cycle at zero error beyond the pulses and the decision current | detector deck |
| SAMPLER_PS, BUFFER_PS, DIVIDER_PS, COMPARATOR_PS, WAKE_PS, REF_LOST_PS | event timing | not measured, fixed in model/tables.py |

The detector deck is dll_core with its line, buffers, receiver, divider, DAC, comparator and
monitor taken out (blocks.detector_slice reads circuits/dll_core.spice, so it follows the core as
it changes). ref_buf and phase[15] come from 50 ohm sources through clkbuf_4 gates with 80 ps
edges, vc is held, and the phase error is walked from -30 to +30 ps, one step a cycle at 500 MHz,
at band 0 and vc 0.9 V and again at band 7 and vc 0.7 V. The charge into vc is integrated over
each cycle, and the error is read from the ref_buf and phase[15] crossings themselves. Each side
is fitted by a straight line more than 5 ps from the sampler's threshold. The charge step at the
threshold should equal the difference of the static decision currents over a period, and the
bench prints what is left over as a check.

The timing parameters set only the order of events within a cycle. The synchronisers of dll_ctrl
see pd_late about 250 ps after the reference edge and clk_div 300 ps after it, so each clk_div edge
takes the decision of the reference edge that it follows.

## Line table

`python3 -m model.line_table --out FILE [--temp C ...] [--band N ...]` runs from a command bench
and writes band, vc_v, temp_c and delay_ns. Each point is one rising edge from the operating point
with vc held, so the bias is settled. The line is the input cell, four counted cells and the
dummy, wired as in delay_line with every tap loaded by a phase buffer, 20 fF and a clkbuf_4 on its
output and the clkbuf_2 tap buffer. The other eleven cells of the line are held still on vddl,
because each cell fed from vddl draws about 14 uA through its common-mode resistors and without
them vddl sits 35 mV higher. The first and last counted stages are taken as measured and the two
inner ones are scaled to fourteen. The levels are 0.4, 0.5, 0.6, 0.82, 0.9, 1.0, 1.15 and 1.4 V
and the DAC levels of codes 26, 38, 44 and 50 at the corner's supply.

`python3 -m model.search --table FILE --fref HZ [--temp C] [--duty 0.5] [--vdd V]` runs dll_ctrl's
band search in Icarus against such a table (dll_analog with the table and nominal pump values)
and prints `band`, `code` (the DAC code that the loop starts from) and `cal_fail`. The supply
defaults to $SIGNOFF_VDD.

SHORT_LINE_TABLE

Note that both the line table and the line bench time isolated edges. A scratch run of the whole
line at tt, band 0 and vc 0.9 V with a continuous clock at 562 MHz gave 1.881 ns against 1.782 ns
for an isolated edge, because the switching current pulls vddl down from 1.456 to 1.371 V. The
model takes the isolated-edge delay, so it locks at a lower vc than the transistors at the high end
of the reference range. The agreement bench shows what that costs.

## Assertions

Each prints a line that starts with `model assertion` and counts in `assertion_failures`; the
benches report every run that had one.

| assertion | fires when |
|---|---|
| two periods | the pump is on while the line delay exceeds 1.5 periods for LONG_CYCLES (128) reference cycles in a row; dll_ctrl needs a few clk_div cycles to see a reference that jumped while locked |
| vc out of range | vc leaves the line table's vc range by more than 50 mV with the pump on |
| pump during a preset | preset and cp_en are high together |
| band search order | while preset is high, the band changes to anything but the next band up or band 0 |
| missing table | the band is asked for at a temperature that its line table does not cover |

## Model bench

The model bench runs the line table at the corner temperature beside the pump, detector and DAC
decks, builds the model, runs the band search at 250 and 500 MHz to pick the relock cases, runs
the line table again at 40 C either side (inside -40 to 125 C) for the bands those cases use, and
then runs the model.

| figure | what the model runs | limit |
|---|---|---|
| relock_cycles | cold start, lock, standby, a 40 C step, release at each of the 8 reference phases of clk_div; worst cycles to within 15 ps | 40 |
| cold_start_cycles | reset release to within 15 ps, worst of 250 and 500 MHz | 400 |
| false_locks | cold starts from 250 to 500 MHz in 5 MHz steps and at 47 and 53 % duty at both ends that settle on two periods with the pump on | 0 |
| bandwidth_fraction | worst small-signal bandwidth over the reference with boost, at every band at both ends of its reach inside 250 to 500 MHz | 0.05 |

"Within 15 ps" means every later 360-degree edge stays within 15 ps of its ref_buf edge with the
line below 1.5 periods, for at least 40 cycles to the end of the run. A run that never gets there
counts as one cycle past its length (1201 for a cold start, 301 for a relock).

The relock frequencies are moved from 250 and 500 MHz to the nearest reference whose lock vc lies
0.3 LSB under a DAC code boundary, so that the held code is nearly one LSB low. At ss and ff only
one direction of the 40 C step stays inside -40 to 125 C.

The bandwidth is that of the model's linear loop: each cycle the error falls by
beta = K I / C, with K the slope of the model's D(vc), I the mean of the up and down pulse
currents times their gains, and C the loop capacitance, and the -3 dB point of beta / (z - 1 + beta)
is taken. The sampler's steered current adds a fixed correction each cycle on top of that, which
is not a bandwidth and is left out. The bench prints two more figures as a check: the bandwidth
of the model's own response to a 50 ps step of the period without boost at the point of highest
loop gain (step_bandwidth_fraction), and the number of cold starts that did not lock
(unlocked_starts).

## Agreement bench

The agreement bench repeats the model bench's block measurements (bands 0 to 3 of the line
table), finds the band and the lock vc of 500 MHz in the model, and presets both the whole
transistor loop (benches/loop.sp, every block on transistors) and the model to the nearest DAC
code. Both are released after 8 cycles without boost, settle until cycle 45, and then the
reference period is lengthened by 50 ps. The figures are the largest difference of the vc change
from cycle 45 on, model against transistors, over the transistors' settled change
(vc_error_pct), and the -3 dB bandwidth of the transistors' own step response
(bandwidth_fraction).

We step the period rather than the phase. A phase step of the reference passes down the line
with the reference, so a delay-locked loop sees it for one cycle only and vc returns to where it
was, which leaves no settled change to compare. A 50 ps longer period gives the loop a 50 ps
error every cycle until vc has moved the line by 50 ps. Note that this is our reading of the
specification's "phase step".

The bandwidth of a step response is read from its transfer function: with s[n] the normalised
output phase after the step, h = diff(s) and the bandwidth is the first frequency where
|sum h[n] exp(-j w n)| falls below 1/sqrt(2).

## Results

RESULTS_TABLE

## CPU

CPU_TABLE
