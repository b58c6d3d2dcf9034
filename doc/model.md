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
| line | an edge launched at time t reaches phase[k] at t + BUFFER_PS + (k+1)/16 D, with D = D(band, vc_line, temp) read at the middle of its flight |
| line bias | vc_line follows vc through two first-order lags, BIAS_TAU1_PS and BIAS_TAU2_PS in series |
| D(band, vc, temp) | monotone cubic (Fritsch-Carlson) in ln D over the table's vc levels, straight past its ends, and linear in ln D between table temperatures |
| detector sampler | at each ref_buf rising edge, pd_late turns late when phase[15] rises more than SAMPLER_LATE_PS after it, and early when phase[15] rises less than SAMPLER_EARLY_PS after it (from early, or from late); a turn comes D0 + TAU ln(1 ps / x) after the edge, x being the distance of phase[15] past that threshold, held within DECIDE_X_MIN_PS to DECIDE_X_MAX_PS, with D0 and TAU of the turn's direction |
| coarse samplers | at each ref_buf rising edge: coarse_q = phase[11], coarse9_q = phase[9], SAMPLER_PS later |
| pulse generator | up = ref_buf and not reset, dn = phase[15] and not reset, each PULSE_DELAY_PS late; reset rises PULSE_T0_PS after both are high and falls when both are low, so each side gets t0 and the earlier edge's side t0 + abs(error) |
| pump | with cp_en and pdn low: I = I_off + up G_up I_up - dn G_dn I_dn, from the boosted tables when cp_boost is high; otherwise I = I_off |
| offset and extra charge | Q_off at the end of each pulse pair, with the pump on, and Q_extra over the window w, from EXTRA_RISE_PS after both pulses are on to EXTRA_FALL_PS after they end, each part of it with the sign of pd_late then (plus when late) |
| vc | dvc = I dt / C between events; with preset high, vc relaxes to the DAC level with tau = PRESET_OHM C |
| comparator | on the rising cmp_strobe: cmp_out = vc > V_dac(code) + COMPARATOR_OFFSET_V, COMPARATOR_PS later, held until the next strobe |
| divider | clk_div rises on every eighth reference rising edge, DIVIDER_PS later; `+div_phase=N` sets its power-up state |
| reference monitor | ref_lost rises REF_LOST_PS after the last reference edge and falls at the next one |
| power-down | pdn high holds every phase and ref_buf low; the line restarts WAKE_PS after pdn falls |

The pulse gains G_up and G_dn, Q_off and Q_extra were measured at a low, a middle, a high and a top
pump current, and the model takes them straight in the mean pulse current between them and holds
them beyond. The pump adds a quarter of its current on the sampler's side only while both pulses are
on, so Q_extra is a fixed charge a cycle, and between pulses both extra legs run into the dummy,
which is why the idle current is I_off. Q_extra is larger than the pump's own offset, so the loop
settles where the sampler turns.

The lags matter. The cells' tail bias follows vc through the line bias mirrors in about 2.1 and
1.4 ns at tt on the repaired line (4.6 and 2.9 ns before its repair), half a cycle to a cycle at
250 to 500 MHz, and with that delay the boosted loop rings before it settles, as the transistor
loop does (doc/failures/model-bias-lag.md).

Reading D at the middle of the flight matters too. The pump moves vc within a few hundred ps of a
ref_buf edge, while the edge launched at that reference edge is still near the start of the line,
so it sees the new vc over most of the line. A delay read at launch gives the loop a whole cycle
of extra delay that the circuit does not have (doc/failures/model-launch-delay.md).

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
| BIAS_TAU1_PS, BIAS_TAU2_PS | lags from vc to the line's delay | bias deck: the short line clocked at 500 MHz in band 0, vc stepped from 0.80 to 0.85 V after 10 ns; the delay of each rising edge against the time of the middle of its flight is fitted by two lags in series |
| PULSE_T0_PS | dn pulse width at zero error | detector deck |
| PULSE_DELAY_PS | phase[15] to the rise of the dn switch gate at zero error | detector deck |
| SAMPLER_PS | ref_buf to the rise of pd_late in the first cycle that reads late; the coarse samplers' delay | detector deck |
| SAMPLER_LATE_PS, SAMPLER_EARLY_PS | phase[15]'s lag behind ref_buf where pd_late turns late and where it turns early | decision deck |
| DECIDE_LATE_D0_PS, DECIDE_LATE_TAU_PS, DECIDE_EARLY_D0_PS, DECIDE_EARLY_TAU_PS | ref_buf to a turn 1 ps past its threshold, and the time added at each factor e nearer it, each direction | decision deck |
| DECIDE_X_MIN_PS, DECIDE_X_MAX_PS | the span of distances past the thresholds that both fits cover | decision deck |
| EXTRA_RISE_PS, EXTRA_FALL_PS | rise and fall of the pulse generator's window w after those of the dn switch gate, phase[15] 0 to 5 ps after ref_buf | decision deck |
| PULSE_UP_GAIN_LOW, _MID, _HIGH, _TOP and PULSE_DN_GAIN_LOW, _MID, _HIGH, _TOP | slope of the charge a cycle against the error, over the static current, at each ramp | detector deck |
| OFFSET_CHARGE_LOW_FC, _MID_FC, _HIGH_FC, _TOP_FC | charge a cycle at zero error beyond the pulses and the idle current, the mean of the two sides' fits at zero error, at each ramp | detector deck |
| EXTRA_CHARGE_LOW_FC, _MID_FC, _HIGH_FC, _TOP_FC | half the step between the two sides' fits at zero error, at each ramp | detector deck |
| RAMP_LOW_UA, RAMP_MID_UA, RAMP_HIGH_UA, RAMP_TOP_UA | mean static pulse current at each ramp | pump deck |
| BUFFER_PS, DIVIDER_PS, COMPARATOR_PS, WAKE_PS, REF_LOST_PS | event timing | not measured, fixed in model/tables.py |

The detector deck is dll_core with its line, buffers, receiver, divider, DAC, comparator and
monitor taken out (blocks.detector_slice reads circuits/dll_core.spice, so it follows the core as
it changes). ref_buf and phase[15] come from 50 ohm sources through clkbuf_4 gates with 80 ps
edges, vc is held, and the phase error is walked from -30 to +30 ps, one step a cycle at 500 MHz,
at band 0 and vc 0.9 V (high), at band 7 and vc 0.7 V (low), at band 0 and vc 1.3 V (top) and at
band 2 and vc 0.9 V (middle). The charge into vc is integrated over
each cycle, and the error is read from the ref_buf and phase[15] crossings themselves. Each side
is fitted by a straight line more than 5 ps from the sampler's threshold. The charge step at the
threshold should equal the difference of the static decision currents over a period, and the
bench prints what is left over as a check.

The model takes each gain and offset charge straight in the pulse current between the ramps and
holds it beyond the outer ones. The third ramp, at the top of band 0, was added because the pulse
gains are not the same at twice the high ramp's current. With two ramps the model held the offset
charge of 0.9 V up to 300 uA while the gain difference grew with the current, and put the ff band 0
re-read case at code 44 23 ps early where a scratch ramp at vc 1.3 V crossed zero near -5 ps
(doc/failures/cp-headroom.md). The middle ramp, at about half the high ramp's current, was added
because the offset charge and the down gain are far from straight between the low and high ramps.
At ff a scratch ramp at band 2 and 0.86 V (69 uA) read an offset charge of -1.30 fC and a down gain
of 1.048, where the straight line from the low ramp (11 uA) to the high one (162 uA) gave -0.85 fC
and 0.989. With three ramps the model put about 1 fC a cycle more charge into vc than the
transistors near zero error, locked 4 ps earlier than the transistor loop and recovered a step
about five cycles later (doc/failures/agreement-ff-ring.md).

The decision deck is the same slice at the high ramp's point. Each test cycle follows a cycle
30 ps on the other side, so that pd_late turns from a known state: twelve tests to late at 0 to
+14 ps, then thirteen to early at +3 to -11 ps. In each test cycle it reads whether pd_late turned,
and when. Each direction's threshold lies between the errors that turned it and those that did
not. Within that bracket, the threshold whose log law fits the turn times best is taken, and D0
and TAU come from that fit. The window w is read in the same cycles. A regenerative latch resolves
later the nearer its input lies to its threshold: at tt a turn to late 0.5 ps past the threshold
comes 538 ps after ref_buf and one 11 ps past it 397 ps after, while the window lies about 390 to
516 ps after ref_buf. So in the cycle where pd_late turns, the extra charge is shared between the
two signs as the turn lands in the window. A sampler fixed at its slowest, 532 ps, kept the old
sign for the whole window and made the boosted ring after a relock larger: relock at tt read 58
cycles against 40. With the sampler at a fixed 100 ps, the model's locked ring was half as large
and twice as fast as the transistors' (doc/failures/model-decision-timing.md).
The other timing parameters are not measured. BUFFER_PS, DIVIDER_PS and COMPARATOR_PS set only
the order of events within a cycle. clk_div rises 300 ps after the reference edge, before pd_late
turns, so each clk_div edge takes the decision of the reference edge before the one that it
follows. WAKE_PS (20 ns) is shorter than the 16 reference cycles (32 ns at 500 MHz) that dll_ctrl
takes to enable the pump after standby, and REF_LOST_PS (200 ns) lies in the 100 to 300 ns that
the architecture gives ref_monitor.

## Line table

`python3 -m model.line_table --out FILE [--temp C ...] [--band N ...] [--code C ...] [--point
BAND:CODE ...]` runs from a command bench and writes band, vc_v, temp_c and delay_ns. Each point is
one rising edge from the operating point with vc held, so the bias is settled. The line is the input
cell, four counted cells and the dummy, wired as in delay_line with every tap loaded by a phase
buffer, 20 fF and a clkbuf_4 on its output and the clkbuf_2 tap buffer. The other eleven cells of
the line are held still on vddl, because each cell fed from vddl draws about 14 uA through its
common-mode resistors and without them vddl sits 35 mV higher. The first and last counted stages are
taken as measured and the two inner ones are scaled to fourteen. The levels are 0.4, 0.5, 0.6, 0.82,
0.9, 1.0, 1.15 and 1.4 V and the DAC levels of codes 26, 38, 44 and 50 at the corner's supply.

A bench that needs only a few points can ask for them. `--code` measures the levels of the given DAC
codes (code times vdd/64) in place of the levels above, on every band asked for with `--band` or on
all eight. `--point` adds one band at one code, and given alone it measures only its points. For
example, `--point 0:38 --point 0:44 --point 7:24 --code 26 --band 3` measures band 0 at codes 38 and
44, band 7 at code 24 and band 3 at code 26. model.search and the model read a table only when every
band has the same three or more levels, so a table for them is asked with `--band` and `--code`
alone (for example codes 20, 22, 24, 26, 38, 44 and 50 on the bands the search reaches), and
`--point` serves a bench that reads the delays itself. Every point costs about 1.5 s of CPU at tt,
and each ngspice run about 12 s more to expand its subcircuits and device models, so one call with
all its points is much cheaper than several.

Each band starts at its slowest level, and its first point stops at 15 ns a sixteen-stage line
(scaled to the short line) plus the launch, the input cell and 1 ns. Every later point is faster,
so it stops 5 % and 0.1 ns past the previous arrival. A band whose slowest point has not arrived
by then (band 7 at the bottom of the range at ss, where the line is slower than 15 ns) is run again
in a second deck with its first stop doubled, up to three times, and only then does the tool fail.
The stop times change only how long each point runs. A whole table at tt (8 bands, 11 levels)
came out the same to the last digit with the old stop times and with these, and took 178 s of CPU
against 194 s (python3 -m model.line_table from a command bench at tt, on commit 0a5c58d and with
this change, on a shared machine).

`python3 -m model.search --table FILE --fref HZ [--temp C] [--duty 0.5] [--vdd V]` runs dll_ctrl's
band search in Icarus against such a table (dll_analog with the table and nominal pump values)
and prints `band`, `code` (the DAC code that the loop starts from) and `cal_fail`. The supply
defaults to $SIGNOFF_VDD.

`make model-line-check` times the same edges on the short line and on the whole delay_line, with
the same sources and loads, in bands 0, 3 and 7 at 0.4 V, the level of code 26, 0.9 V and 1.4 V
(benches/model_line_check.toml, python3 -m model.line_check). Source: schematic, the repaired line,
`signoff sim benches/model_line_check.toml line_check --corner C -j 1` at commit d36d886.

| corner | largest error of the short line | its point | CPU |
|---|---|---|---|
| tt | +3.38 % | band 7 at 1.4 V | 2.6 min |
| ss | +2.49 % | band 7 at 0.4 V | 2.4 min |
| ff | +2.93 % | band 7 at 0.4 V | 2.9 min |

On the line before its repair the same check gave 1.94, 1.04 and 2.19 % (commit 97c5c87). The short
line now runs slow by up to 3.4 %, and by more than 1 % at 7 of the 12 points at tt, so the model's
delays are a few percent long and its lock points a little high. Against the line bench's own
figures at tt (README), band 0 at 1.4 V is 1.087 ns on the whole line here against 1.095 ns.

Note that both the line table and the line bench time isolated edges. A scratch run of the whole
line before its repair at tt, band 0 and vc 0.9 V with a continuous clock at 562 MHz gave 1.881 ns
against 1.782 ns for an isolated edge, because the switching current pulls vddl down from 1.456 to
1.371 V. The model takes the isolated-edge delay, so it locks at a lower vc than the transistors at
the high end of the reference range. The agreement bench shows what that costs.

The table's edges are isolated and come from kit clock buffers, and the line in the core is slower
than that. At tt in band 1 near 0.85 V it runs 7 to 9 % slower, from its own switching current on
vddl, from the receiver's 1.6 V edges at its input and from the divider's load on clk
(doc/failures/model-isolated-edges.md). The agreement bench scales the band it runs to the core's
delay, read from the transistor loop itself. The model bench does not yet (signoff/pending).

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

The model bench runs the line table at the corner temperature beside the DAC, detector, decision,
pump and bias decks, builds the model, runs the band search at 250 and 500 MHz to pick the relock cases, runs
the line table again at 40 C either side (inside -40 to 125 C) for the bands those cases use, and
then runs the model.

One deck or model run is in flight at a time, because signoff already keeps a run on every core.
The DAC, detector, decision, pump and bias decks and the line table's decks (one a band and temperature) are
kept under build/cache/decks, keyed by a hash of the deck, the corner's header and the subcircuits
that the deck calls, and the agreement and drift benches take a deck's outputs from there when they
meet the same deck at the same corner, or wait for it while it runs. The line table at the other
temperatures is measured once the relock plan on the full model has named its bands, in one deck.
An earlier plan on the line table and the DAC alone used to start it sooner, which gained nothing
with one deck at a time, and at tt that plan picked band 1 where the full one picks band 0, so
two decks were run in vain (doc/failures/model-bench-cpu.md). The cold starts and the bandwidth
runs stay at the corner temperature, where a model built on the corner's table alone (model_t0)
gives the same delays as the full one, so they run on that build.

| figure | what the model runs | limit |
|---|---|---|
| relock_cycles | cold start, lock, standby, a 40 C step, release at each of the 8 reference phases of clk_div; worst cycles to within 15 ps | 40 |
| cold_start_cycles | reset release to within 15 ps, worst of 250 and 500 MHz | 400 |
| false_locks | cold starts from 250 to 500 MHz in 5 MHz steps and at 47 and 53 % duty at both ends that settle on two periods with the pump on | 0 |
| bandwidth_fraction | worst small-signal bandwidth over the reference with boost, at every band at both ends of its reach inside 250 to 500 MHz | 0.05 |

"Within 15 ps" means every later 360-degree edge stays within 15 ps of its ref_buf edge with the
line below 1.5 periods, for at least 40 cycles to the end of the run. A run that never gets there
counts as one cycle past its length (801 for a cold start, 301 for a relock).

The relock frequencies are moved from 250 and 500 MHz to the nearest reference whose lock vc lies
0.3 LSB under a DAC code boundary, so that the held code is nearly one LSB low. At ss and ff only
one direction of the 40 C step stays inside -40 to 125 C.

The bandwidth is that of the model's linear loop. Each cycle the error falls by beta = K I / C,
with K the slope of the model's D(vc), I the mean of the up and down pulse currents times their
gains, and C the loop capacitance, and the line sees the change through the bias lags L(w). The
figure is the first frequency where |beta L / (z - 1 + beta L)| falls below 1/sqrt(2), with
z = exp(jw) and the lags counted in reference cycles. The sampler's steered current adds a fixed
correction each cycle on top of that, which is not a bandwidth and is left out. For example, at tt
in band 5 at 251 MHz (vc 0.779 V) with boost, beta = 0.90 (model_tt1). Without lags such a loop
would pass everything up to half the reference, and the lags of 0.53 and 0.35 cycles bring its
bandwidth down to 0.246 of the reference.

A band's slow end lies at its delay at 0.4 V, the table's first level, or at 250 MHz. The model's
curve keeps the slope of its end segment past the table, except where the Hermite end slope comes
out at zero, as in bands 0 and 1 at ff, whose first segment is flatter than the next one. Such a
curve is flat below 0.4 V, and the search for the lock vc stays on the table there, so the point
sits at 0.4 V. Its loop gain is near zero, and the point reads a bandwidth near zero.

The bench prints three more figures: the bandwidth of the model's own response to a 50 ps step of
the period without boost at the point of highest loop gain (step_bandwidth_fraction, read from
the 10 to 90 % rise as described below, and left out with a line in the log when the response
cannot be read), the number of cold starts that did not lock (unlocked_starts), and the count of
assertions over all runs (assertions).

## Agreement bench

The agreement bench repeats the model bench's block measurements (the line table on bands 0 and
1 at first, and on each further band up to 3 that the model's search reaches) and finds the band
and the lock vc of 500 MHz in the model. The line in the core runs 5 to 6.5 % slower than the table,
so the DAC code nearest that lock starts the transistor loop 110 to 140 ps from its own lock. The
bench therefore runs the whole transistor loop (benches/loop.sp, every block on transistors) held
on that code for 8 cycles first, reads the core's delay there, scales the model's band by it, and
starts both loops on the code nearest the lock of the scaled table. This preset run is started
early, on the band and code of a first search on a model of the line table and the DAC alone,
while the detector, pump and bias decks still run. If the full search picks another band or code,
the early run is stopped and run again on the full search's choice. The loop deck keeps only
ref_buf, phase15, vc and the supply current.

Both loops are released after 8 cycles without boost and settle until cycle 52, and then the
reference period is lengthened by 50 ps. The step counts only when the transistor loop has
settled. The mean error over the 16 cycles up to the step must lie within 5 ps (a tenth of the
step) of the mean over the 16 before them, or the bench stops without figures. The locked loop
rings by a few ps over about 20 cycles at tt and ff, and means over 16 cycles hold that ring to
a few ps. The record then runs for at least 30 cycles, or for as long as the model on the same
start takes to recover 90 % of the step, with a quarter added and the 10 settled cycles after it
(at most 120). At ss the line is flat near the top of band 0, the loop needs some 60 to 70 cycles
for 90 %, and both loops run to about cycle 140 there, against 82 at tt and ff.

The model's band is then scaled to the line as the transistor loop runs it. The line in the core
runs slower than the table's isolated edges, because it is running, because the receiver
drives it with slower and smaller edges than the table's kit buffers, and because the divider loads
clk (doc/failures/model-isolated-edges.md). The bench reads the core's delay, ref_buf to phase[15]
as the loop sees it, over cycles 5 to 8 of the preset run, over cycles 5 to 8 of the step run,
while its preset holds vc at the start code's level, and over the eight cycles up to the step,
locked. Each is the period plus the mean error over whole pairs of cycles, and points closer than
5 mV are merged. The ratio of each to the model's table at its vc scales the band, linear in vc
between the points and held beyond them. For example, at tt (k_agr_tt, on the old line) the core
gave 2078.2 ps at 0.8166 V and 1994.3 ps at 0.8477 V, 1.063 and 1.074 of the table. Every point
is a static reading of the running line taken before the step, and nothing from the step response
goes into the model. Note that the locked point makes the model lock where the transistors do by
construction, so the lock vc itself is no test of the model here, while the change after the step
is.

The figures compare vc in means over pairs of cycles. The locked loop alternates from cycle to cycle
(doc/failures/loop-period-two-ripple.md), and a single sample of each cycle takes the phase of that
ripple with it. Each pair from the step on, (53, 54), (55, 56) and so on, is compared against the
mean over the eight cycles up to the step. vc_error_pct is the largest difference of the change,
model against transistors, over the transistors' settled change (the mean of the last five pairs).
bandwidth_fraction is the -3 dB bandwidth of the transistors' own step response. The time step is
capped at a hundredth of the period (20 ps), because at a fiftieth the figure moved by 13 points
when the cap was halved (doc/failures/agreement-time-step.md). AGREEMENT_MAX_STEP_PS in the
environment sets another cap for a convergence run.

We step the period rather than the phase. A phase step of the reference passes down the line
with the reference, so a delay-locked loop sees it for one cycle only and vc returns to where it
was, which leaves no settled change to compare. A 50 ps longer period gives the loop a 50 ps
error every cycle until vc has moved the line by 50 ps. Note that this is our reading of the
specification's "phase step".

The bandwidth of a step response is read from its rise. With s[n] = 1 + (e[n] - e0) / 50 ps the
normalised output phase after the step (e0 the mean error over the sixteen cycles before it), the
10 to 90 % rise of s in cycles is that of a first-order loop with ratio r = 9^(-1/rise), and the
figure is that loop's bandwidth. The transistor loop rings into a limit cycle after the step
(about +-8 ps at tt), which leaves a transfer function taken over the whole record meaningless,
while the rise is over before the limit cycle starts. When the first edge after the step carries less than
half of the step, or the response never reaches 90 %, the rise cannot be read, and the bench
logs why and leaves bandwidth_fraction out, so that its row fails as not measured while
vc_error_pct still stands.

## Fault

tests/faults/model_pump_down_leg.patch draws the pump's 1x down source XMn1 at a quarter of its
width (w=4 in place of w=16), a slip that the model bench's pump and detector decks carry into the
model. The patch is one hunk on that device line, so it is easy to remake when the pump changes.
The [[fault]] entry in signoff/dll.toml expects it to fail the cold_start row. signoff holds a row
to one item over all its corners (cold_start/schematic until there is a layout), and a fault must
turn a passing item into a failing one, so a fault on a row that fails clean at any corner can
never be caught. On the repaired line cold_start passes at tt, ss and ff (268, 257 and 322
cycles), and so does false_locks. The fault is aimed at cold_start, because a weak down leg makes
cold starts settle far from zero error but gives no reason for a loop on two periods.

Planted in a copy of commit 42b6a08 and run with `signoff sim signoff/dll.toml model --corner tt
-j 1` (run fault_tt, the copy's model bench on one worker), every one of the 30 cold starts failed
to lock and cold_start_cycles went to 801 against 268 clean, relock_cycles to 301, and the
unboosted step bandwidth fell to 0.015. The patched run at ss and ff was not made. The patched
run cost 7.8 CPU minutes, and signoff's fault check repeats the model bench at all three corners.

## Results

Source: model, with every parameter from the schematic at that corner. The figures come from the
model bench runs dec_model_tt, dec_model_ss and dec_model_ff, on the present circuits with the
detector's fourth ramp and the sampler's measured decision time. The tables in tests/cases/model/
are the dll_tables.svh of these three runs, and their first line names the command and the commit.
Each ran beside the agreement bench at its corner and took its block decks from the cache that the
two share, so their CPU leaves out the decks that the agreement run computed. Beside them are the runs with the fourth ramp
and the sampler fixed at its slowest (mid_model_tt, mid_model_ss and mid_model_ff), and the s4 runs
(s4_model_C, three ramps, earlier phase buffer).

| figure | limit | tt | ss | ff | tt, ss, ff in the mid runs | tt, ss, ff in the s4 runs |
|---|---|---|---|---|---|---|
| relock_cycles | 40 | 30 | 37 | 30 | 58, 40, 30 | 59, 33, 29 |
| cold_start_cycles | 400 | 250 | 227 | 267 | 250, 227, 267 | 250, 276, 311 |
| false_locks | 0 | 0 | 0 | 0 | 0, 0, 0 | 0, 0, 0 |
| bandwidth_fraction, boosted | 0.05 | 0.0290 | 0.0152 | 0.0430 | 0.0290, 0.0152, 0.0430 | 0.0290, 0.0160, 0.0409 |
| step_bandwidth_fraction, no boost | | 0.0354 | 0.0179 | 0.0414 | 0.0346, 0.0175, 0.0399 | 0.0345, 0.0260, 0.0305 |
| unlocked_starts | | 1 | 0 | 0 | 1, 0, 0 | 0, 0, 0 |
| assertions | | 0 | 0 | 0 | 0, 0, 0 | 0, 0, 0 |
| CPU of the bench process | | 1.7 min | 1.6 min | 1.7 min | 6.7, 5.2, 4.0 min | 7.9, 4.8, 4.1 min |

With the sampler fixed at its slowest, every turn of pd_late kept the old sign of the extra charge
for the whole window, which made the boosted ring after a relock larger. In the worst case (486.1
MHz, band 0, -40 C, release phase 7, scratch relock on s4_model_tt) the ring touched 15.4 ps at
cycles 43 and 58, just outside the 15 ps window. With the measured decision time relock takes 30,
37 and 30 cycles.

Parameters of the dec_model runs:

| parameter | tt | ss | ff |
|---|---|---|---|
| LOOP_CAP_FF | 4615 | 5145 | 4110 |
| BIAS_TAU1_PS, BIAS_TAU2_PS | 2700, 1900 | 3500, 3400 | 2300, 1100 |
| SAMPLER_LATE_PS, SAMPLER_EARLY_PS | +1.49, +0.18 | +2.48, -0.78 | +1.53, +0.95 |
| DECIDE_LATE_D0_PS, DECIDE_LATE_TAU_PS | 508, 46.1 | 733, 58.4 | 360, 31.7 |
| DECIDE_EARLY_D0_PS, DECIDE_EARLY_TAU_PS | 438, 30.2 | 601, 38.0 | 325, 19.9 |
| EXTRA_RISE_PS, EXTRA_FALL_PS | 97, 50 | 131, 66 | 77, 39 |
| PULSE_T0_PS | 174 | 231 | 135 |
| SAMPLER_PS, PULSE_DELAY_PS | 532, 292 | 702, 393 | 375, 233 |
| PULSE_UP_GAIN_HIGH, PULSE_DN_GAIN_HIGH | 1.11, 1.04 | 1.12, 1.02 | 1.14, 1.09 |
| PULSE_UP_GAIN_TOP, PULSE_DN_GAIN_TOP | 1.02, 1.02 | 0.84, 1.00 | 1.09, 1.09 |
| RAMP_MID_UA, RAMP_HIGH_UA, RAMP_TOP_UA | 59, 122, 190 | 45, 96, 132 | 78, 162, 274 |

Every cold start of s4_model_tt locked. In dec_model_tt, mid_model_tt and m3_model_tt the cold
start at 500 MHz and 47 % duty failed calibration within 800 cycles, as starts at 465 and 470 MHz had in earlier runs, and that
has not been traced. The worst bandwidth point is
band 0 at 500 MHz at tt, band 1 at 250 MHz at ss and band 1 at 500 MHz at ff. The slow ends of
bands 0 and 1 at ff (382.1 and 276.7 MHz) now sit at 0.4 V, where their boosted runs hold the
error within 0.0 and 0.9 ps with no assertion.

With the fourth ramp and the measured decision time, the agreement bench gives these (runs
dec_agr_tt, dec_agr_ss and dec_agr_ff, schematic and model, on the present circuits). Beside them
are the runs with the fourth ramp alone (mid_agr_C) and the CI run of 9d06455 (three ramps, the
sampler fixed at its slowest). Their transistor records are those of the mid runs: the decks are
the same, and the bench took them from its cache at tt and ff.

| figure | limit | tt | ss | ff | mid_agr runs | CI run of 9d06455 |
|---|---|---|---|---|---|---|
| vc_error_pct | 20 | 16.16 | 15.58 | **20.06** | 25.27, 9.96, 8.02 | 16.34, 9.96, 28.62 |
| bandwidth_fraction, transistors | 0.05 | 0.0351 | 0.0061 | 0.0340 | 0.0351, 0.0061, 0.0340 | 0.035, 0.006, 0.034 |
| bandwidth of the model's own step response | | 0.0358 | 0.0075 | 0.0352 | 0.0376, 0.0075, 0.0330 | |
| band, search code, start code | | 0, 26, 27 | 0, 36, 43 | 2, 28, 29 | the same | |
| settled vc change: transistors, model | | -12.37, -12.70 mV | -102.67, -92.29 mV | -10.34, -11.77 mV | | |
| largest difference, at cycles | | 79 and 80 | 133 and 134 | 77 and 78 | | |
| last cycle | | 82 | 136 | 82 | 82, 140, 82 | |

At ff the model's response runs 0.7 to 1.1 mV below the transistors' from the first pair of cycles
after the step on. The two locked rings stand at different phases in the eight cycles that set the
level before the step (doc/failures/agreement-ff-ring.md), so model_agreement at ff stays on
signoff/pending. At ss the settled changes differ by 10 %.

On the present line the agreement bench, started on the core's own lock, gives these with the
measured sampler and pulse delays (runs s4_agreement_tt, s4_agreement_ss and s4_agreement_ff,
schematic and model). They ran beside model bench runs and other runs on the machine and took
more CPU than the a3 runs, which took 10.6, 13.5 and 15.0 minutes alone. The cause of the
difference has not been measured.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| vc_error_pct | 20 | 13.43 | 9.67 | 18.69 |
| vc_error_pct before, a3 runs | 20 | 22.97 | 16.2 | 21.2 |
| bandwidth_fraction, transistors | 0.05 | 0.0358 | 0.0062 | 0.0416 |
| bandwidth of the model's own step response | | 0.0356 | 0.0077 | 0.0267 |
| band, search code, start code | | 0, 26, 27 | 0, 37, 44 | 2, 28, 29 |
| settled vc change: transistors, model | | -13.10 mV, -13.26 mV | -100.68 mV, -94.54 mV | -10.82 mV, -11.64 mV |
| last cycle | | 82 | 138 | 84 |
| CPU | | 15.8 min | 17.2 min | 19.4 min |

At every corner the transistor record is the same as in the a3 run, since both start on the same
code. The model's locked ring now has about the transistors' size and period. What is
left at ff is the rise after the step, which is faster on transistors (0.0416 against 0.0267 of
the reference), and the largest difference falls at cycles 65 and 66.

In the CI run of 19142d1 the loops started 110 to 140 ps from lock, the step came during the
pull-in, and the bench gave 32.7, 81.1 and 23.2 % with no bandwidth at ss
(doc/failures/agreement-pull-in-at-step.md).

On the old line, the agreement bench gave the following, with the transistor figures from the whole
transistor loop (schematic) and the model's from the same measurements:

Runs: `signoff sim signoff/dll.toml agreement --corner C` with the 20 ps cap, k_agr_tt on commit
792ec32 and k_agr_ss and k_agr_ff on the code of commit 83c3370 (the same bench code). h_agr_tt_s20,
on commit a8c41f8 with AGREEMENT_MAX_STEP_PS=20, gave the same deck and the same figures as
k_agr_tt. The model's band is scaled to the line in the core and vc is compared over pairs of
cycles.

| figure | limit | tt | ss | ff |
|---|---|---|---|---|
| vc_error_pct | 20 | 5.3 | 14.2 | 14.3 |
| bandwidth_fraction, transistors | 0.05 | 0.024 | 0.036 | 0.037 |
| bandwidth of the model's own step response | | 0.021 | 0.027 | 0.040 |
| band, preset code | | 1, 29 | 0, 31 | 2, 26 |
| line in the core at the preset | | 2078.2 ps at 0.8166 V | 2134.4 ps at 0.8347 V | 2194.5 ps at 0.7654 V |
| the same, locked before the step | | 1994.3 ps at 0.8477 V | 1994.9 ps at 0.9062 V | 1992.4 ps at 0.8104 V |
| scale of the model's band | | 1.063 to 1.074 | 1.081 to 1.082 | 1.077 to 1.084 |
| vc before the step: transistors, model | | 0.8475 V, 0.8419 V | 0.9058 V, 0.9041 V | 0.8105 V, 0.8078 V |
| settled vc change: transistors, model | | -16.1 mV, -15.4 mV | -30.3 mV, -27.8 mV | -10.4 mV, -11.7 mV |
| largest difference, at cycles | | 73 and 74 | 63 and 64 | 75 and 76 |
| CPU | | 10.6 min | 9.0 min | 11.8 min |

Before these changes the same bench gave 29.2, 45.3 and 25.4 % (f_agr_tt, f_agr_ss and f_agr_ff on
commit b1fe4a7), with the transistors locked 45, 86 and 38 mV above the model. Scaled to the line in
the core, the model locks within 6 mV of the transistors at every corner. With the 40 ps cap the
scaled model gave 18.6, 30.9 and 30.0 % (h_agr_tt, h_agr_ss and h_agr_ff on commit a8c41f8), and
most of what separated the loops there was the grid's (doc/failures/agreement-time-step.md). What
is left is a little dynamics. At ss the transistors' step response is faster than the model's
(0.036 against 0.027 of the reference) and at ff a little slower (0.037 against 0.040), and their
settled changes differ by 8 and 12 %.

The convergence run at tt halves the cap to 10 ps (k_agr_tt_s10, commit 83c3370,
AGREEMENT_MAX_STEP_PS=10, 13.7 CPU minutes). vc_error_pct moves from 5.3 to 7.9 %, 2.6 points,
with the largest difference then at cycles 57 and 58 (-6.6 against -7.8 mV). The transistors'
settled change moves from -16.1 to -15.1 mV and their step bandwidth from 0.024 to 0.021, and the
line in the core at the preset from 2078.2 to 2076.4 ps.

The control logic's bench on the tables of r_model_tt, r_model_ss and r_model_ff (`signoff sim
signoff/dll.toml logic --corner tt`, run r_logic) ran 77 cases with no failed check, and
reset_unknowns 0. On the tables of the m3 runs it gives failures 0 with band7_reread_code20 at tt
and ff listed as misses, and reset_unknowns 0 (m3_logic2, doc/failures/model-tables-merged-line.md).

## CPU

CPU time of each run, from `/usr/bin/time` around `signoff sim` (all of the bench's ngspice,
Icarus and Python), which agrees with the cpu_minutes figure that the benches print. Every run
shared the eight cores with four to six other simulations.

| run | tt | ss | ff |
|---|---|---|---|
| model bench | 7.6 min | 6.6 min | 9.0 min |
| agreement bench, 20 ps cap (k_agr_tt, k_agr_ss, k_agr_ff) | 10.6 min | 9.0 min | 11.8 min |
| agreement bench, 40 ps cap (h_agr_tt, h_agr_ss, h_agr_ff) | 8.4 min | 6.8 min | 10.9 min |
| logic bench | 2.0 min | | |
| model.line_table alone, 8 bands, 11 levels | 3.0 min | | |

The model bench rows are from before the coupled cell. On the present line the model bench took
7.2, 6.2 and 7.5 minutes at tt, ss and ff with an empty deck cache (m3_model_tt, m3_model_ss,
m3_model_ff), and doc/failures/model-bench-cpu.md splits them by deck.

Run alone, the model bench at tt now takes 4.2 minutes of wall time and the agreement bench at ff
11.2 minutes (c_model_tt, c_agreement_ff), against 5.6 and 16.3 minutes in the old order of the decks.
The runs of every corner are compared in doc/failures/model-bench-cpu.md.

The model bench runs two decks at a time. Its parts at tt (model_tt1), in wall seconds of each deck,
were the line table at the corner (148 s), pump (35 s), detector (71 s), DAC (17 s), bias (34 s),
the line table at the two other temperatures for the relock bands (87 s) and the model's runs (34 s
on two workers). At ff the line table took 240 s (545 s on the old line), the detector 86 s and the
other temperature 54 s. The bench is over its 6 minutes at tt and ff. Two cuts that would change the
figures were measured but not taken. Dropping the table levels 0.82 and 1.15 V saves 18 % of the
line table, and the model's curve then moves by 0.3 % at most but its slope by up to 7 % near the
top of band 0 (from the tt table). A detector deck with a 20 ps step in place of 10 ps halves its
CPU but moves the pulse gains by a third (doc/failures/model-detector-step.md).

In the CI run of 9dcdf7f the decision deck took 79 to 98 s of wall time a corner and the detector
deck with its fourth ramp 87 to 103 s (eight runs at once on 8 cores, read from the times of the deck
and log files), about 2 CPU minutes a corner more than the three-ramp detector alone. The model and
agreement benches share both at a corner, and the planted pump fault runs them again at each corner.
The detector is fitted as soon as its deck is in, so a record that cannot be fitted stops the bench
before the decision and bias decks.

The agreement bench spends about 3 minutes on its block decks and the rest on the transistor loop.
The loop ran 90 cycles until this round and now runs 66 (step at cycle 36), which cut the bench at
tt from 13.6 to 10.9 CPU minutes (runs agree_tt1 and agree_tt2).

On commit 3475496 at tt (build/signoff/lc_agr_tt_base, 9.8 CPU minutes) the line table on bands
0 to 3 took 66 s, the pump deck 30 s, the detector 63 s, the DAC 21 s and the bias 32 s. The
transistor loop took 375 s for 4,838 accepted and 1,324 rejected time points at 5.1 Newton
iterations a point, and the model's runs took a few seconds. The search needs the line only up
to the band it keeps (band 1 at tt, 0 at ss and 2 at ff), so the bench now measures bands 0 and 1
and adds one band at a time when the search reaches a band that it lacks. At tt the table then
took 30 s and the figures stayed exactly the same (build/signoff/lc_agr_tt). A release at cycle 4
and a step at cycle 32 would have saved four cycles of the transistor loop, but at ff the loop
still rang at the step (an overshoot to -38 ps after a start 213 ps late, and vc still rising by
1 mV a cycle at cycle 32), and the figures moved from 32.7 to 39.5 % and from 0.062 to 0.058
(build/signoff/lc_agr_ff), so the release and step stay at cycles 8 and 36.

The line table's own cost is set by the transient of each point (about 1.5 s at tt) and by reading
and expanding the deck (about 12 s a run). Looser tolerances were tried on bands 0 and 7 at tt and
each moved the delays by more than the short line's own error allows: reltol 6e-3 saved 8 % for up
to 2.0 %, trtol 3 saved 23 % for up to 3.6 %, bypass saved 8 % for 0.8 %, Gear (maxord 2) was 28 %
slower at tt, and leaving out noopiter was 16 % slower.
