# Phase detector and loop

The loop is a first-order charge-pump DLL. Every reference cycle the pulse generator gives both
sides of the pump a minimum pulse t0, with the earlier edge's side longer by the error, so there
is no dead zone. On top of that the master-slave clocked-inverter sampler decides whether
phase[15] is late or early at the ref_buf rising edge, and while both pulses are on the pump adds
a quarter of its current on the sampler's side. That is a fixed charge a cycle, about t0/4 of pump
current, whatever the period. It is larger than the pump's own offset, so the loop settles where
the sampler turns.

## Detector

Every phase output and ref_buf drives one tap buffer (kit clkbuf_2) next to its external load, so
no phase carries an extra load. The detector and the coarse samplers hang behind these buffers.
ref_buf also carries a 20 fF wire and a clkbuf_4 input as a replica of the external load, so ref_buf
and phase[15] are loaded alike and the buffer delay cancels.

| net | loads behind the tap buffer |
|---|---|
| tapref | detector sampler clock, pulse generator ref input, clkbuf_1 that clocks the coarse samplers |
| tap15 | detector sampler data, pulse generator ph input, clkbuf_1 as a dummy |
| tap11, tap9 | data of the phase[11] sampler (coarse_q) and the phase[9] sampler (coarse9_q) |
| other taps | 2 fF of wire |

The sampler's decision point is set by a race inside it. A rising ck reaches ckb through the
clock NOR and a minimum pass gate, and ckb then cuts the master's pull-down, while a rising d has to
pull m down through the same stack and past the keeper inverter's threshold. At ss both paths take
about 105 ps from the tap edge, so a few percent of difference in how they scale with the corner
is several picoseconds. The minimum pass gate slows ckb more at ss than at ff, in step with the
data path, and the keeper inverter (0.78/0.78 um) then places all three corners near zero
(failures/pd-sampler-corner-spread.md, failures/pd-sampler-offset.md). Bisection on the error in
the detector bench's circuit (scratch, 0.25 ps brackets, phase[15] later than ref_buf is positive)
gives:

| corner | decision point |
|---|---|
| tt | +0.25 to +0.5 ps |
| ss | -0.75 to -0.5 ps |
| ff | +1.0 to +1.25 ps |

Clock to output is 284 to 568 ps over the corners (pdcp tcq figures of b_pdcp_tt, b_pdcp_ss and
b_pdcp_ff, 365 and 421 ps at tt), so the decision acts on the cycle after the edge that made it.
The narrower pass gate and the larger keeper inverter added about 25 to 40 ps to it.

## Pulse generator and pump

The pulse generator's input buffers (inv_2) drive a nor2 and a21oi latch that sets the reset at
the later rising edge and holds it until both inputs are low, as before. The reset now reaches the
two nand3_4 pulse gates through an inv_2 and an inv_4, so both pulses end on one sharp edge, and
each vc switch gate is an inverter after its nand3 (one for dn, two for upb, the last an inv_4)
with its dummy gate one inverter further on. Every switch gate swings fully within t0, and the up
and dn windows match within 3 ps at tt, ss and ff (scratch deck build/scratch/pg.py). t0 is about
174 ps at tt, 231 ps at ss and 135 ps at ff (the model bench's detector fits). Shorter t0 was tried and left the pulses without a
flat top at ss (doc/failures/pg-short-t0.md).

The pulses start only after the first phase[15] edge that follows cp_en, through a dfrtp flop
reset by cp_en, so after standby the pump waits for the restarted line (a twin flop loads the
ref side alike).

The pump's sources mirror ipump one to one, 1.8 times that in boost. The up side is a 4 x 60/1 um
pfet mirror behind 4 um switches. Boost adds a leg on each side whose gate is switched, a 12.8/2 um
nfet on the down side and a 4 x 14.4/0.5 um pfet beside the up mirror's output, so the mirror's
diode never carries the boost current and both sides leave boost within about a nanosecond
(doc/failures/loop-boost-release.md). The down switches are 1 um lvt nfets. With standard-vt devices
the dummy switch, its gate at vdd, held the common source at 0.71 V at ss, so the vc switch took
the current only near the top of the dn pulse. The extra legs are a quarter of each source (a
60/1 um pfet on the diode plus 14.4/0.5 um on the boost gate, and 4/2 um plus 3.2/2 um in boost on the nmos side, their mirror gates
switched off with cp_en), steered to vc by extra_up or extra_dn and to the dummy otherwise. The
pulse generator raises extra_up or extra_dn, by the sampler's decision, only while both vc
switch gates are on.

The pump ratio is set against the cell tail current. line_bias gave ipump at 7/4 of the vbn diode
current, one cell tail, about 0.7 of the old copy at the lock points, so XMn0 (and xmpump in
model/line_table.py) went from six units to four and the pump ran at a quarter of ipump. Three
quarters of ipump then only fed XMn0, so the ipump side of line_bias is now a quarter of what it
was and XMn0 and xmpump are one unit, with the pump's currents where they were (doc/delay_line.md,
ipump at a quarter). With the boost at 1.8x, on the bias before that change, the model bench gives
these figures (model with every parameter from the schematic,
`signoff sim signoff/dll.toml model --corner C --out build/signoff/f_model_C`):

| figure | tt | ss | ff |
|---|---|---|---|
| bandwidth_model, boosted worst point | 0.0333 | 0.0177 | 0.0442 |
| relock cycles | 31 | 33 | 30 |
| cold_start cycles | 250 | 276 | 311 |
| false_locks | 0 | 0 | 0 |
| step_bandwidth_fraction, no boost | 0.035 | 0.028 | 0.030 |
| pulse gains (up, down) at the low, high and top ramps | 1.09, 0.99; 1.11, 1.04; 1.03, 1.02 | 0.97, 1.07; 1.12, 1.02; 0.84, 1.01 | 1.17, 0.92; 1.14, 1.09; 1.09, 1.10 |
| offset charge at the low, high and top ramps | -0.00, -1.27, -2.05 fC | +0.41, -1.65, +2.75 fC | -0.39, -1.50, -0.95 fC |
| extra charge at the same ramps | 0.24, 3.65, 5.65 fC | 0.24, 3.50, 4.72 fC | 0.24, 3.68, 6.45 fC |
| ramp currents (low, high, top) | 8.2, 119, 196 uA | 6.9, 92.5, 135 uA | 10.5, 159, 287 uA |

In picoseconds of pump current the offset charge is -10.6 to -0.2 ps at tt, -17.8 to +58.9 ps at
ss and -37.2 to -3.3 ps at ff, and the extra charge is 23 to 38 ps. At the high and top ramps the
extra charge is the larger, so the loop settles where the sampler turns
(doc/failures/pg-short-t0.md). At the low ramp (band 7, vc 0.7 V, under 11 uA) the offset is the
larger at ss and ff, +58.9 against 34.9 ps and -37.2 against 23.1 ps. It was so with the 2x
boost as well (+63.1 against 34.6 ps in e_model_ss, -31.7 against 22.6 ps in e_model_ff) and has
not been traced.

### Boost and the loop bandwidth

The bandwidth row is read from the boosted loop gain a cycle, beta = K I / C, where K is the line's
gain at the lock point (ps of delay per volt of vc), I is the mean pulsed pump current in boost (the
static current times the pulse gain) and C is the loop capacitance on vc. The bench turns beta and
the two bias lags into a -3 dB point at both ends of the reference range in every band and keeps
the worst. With the boost at 2x (runs e_model_tt, e_model_ss and e_model_ff on the same tree
before the change) the worst points were:

| | tt | ss | ff |
|---|---|---|---|
| worst point | band 0, 500 MHz, vc 0.755 V | band 1, 250 MHz, vc 0.623 V | band 1, 500 MHz, vc 0.751 V |
| static boosted current, mean of up and down | 152.2 uA | 50.3 uA | 127.2 uA |
| pulse gain | 1.058 | 1.043 | 1.104 |
| line gain K | 3943 ps/V | 9227 ps/V | 5308 ps/V |
| loop capacitance C | 4616 fF | 5146 fF | 4110 fF |
| beta | 0.138 | 0.094 | 0.181 |
| bias lags | 3.6 and 2.3 ns | 4.4 and 4.3 ns | 2.6 and 1.8 ns |
| bandwidth | 0.0377 | 0.0205 | 0.0511 |

Against tt, the ff point has 1.35 times the line gain, 0.84 of the static current, 1.04 times the
pulse gain and 0.89 of the capacitance, which makes 1.32 times the loop gain. The line gain is what
puts ff on top. At ff the line reaches two periods at 500 MHz low in band 1, where its delay falls
steeply with vc, and the pump current, which follows the cell tails through ipump, takes back only
part of that. The MIM capacitor, about 11 % smaller at ff than at tt, adds the rest. The shorter
bias lags at ff hardly matter: the ff loop gain with the tt lags gives 0.0514. At both corners the
lags peak the response and raise the -3 dB point by about 1.6 over a loop without lags.

The worst relock at tt with the 2x boost was the 496.55 MHz case with a -40 C change, released
just after a clk_div edge. The pump came on 16 cycles after the release, the 104 ps error crossed
zero 9 cycles later, and the boosted loop then rang through -23.6 ps at cycle 29 and +15.9 ps at
cycle 37, so the error stayed within 15 ps only from cycle 38. Boost ended between cycles 41 and
65 in every relock case, after lock, so the hold after boost played no part. A smaller boost damps
that ring and shortens the tt relock, while the cases at the low end of the range (256 to 272 MHz),
which pull in without an overshoot and are the worst at ss and ff, get slower. These counts come from the bench's relock cases rerun on the
tables of e_model_tt, e_model_ss and e_model_ff with the boost legs' share of the boosted pump
tables scaled in a scratch copy (build/scratch/relock, model only):

| boost leg against the 1x source | tt bandwidth, relock | ss bandwidth, relock | ff bandwidth, relock |
|---|---|---|---|
| 1.0 (2x, as measured) | 0.0377, 38 | 0.0205, 31 | 0.0511, 28 |
| 0.9 | 0.0355, 31 | | 0.0477, 29 |
| 0.8 | 0.0333, 31 | 0.0176, 33 | 0.0441, 30 |
| 0.7 | 0.0311, 32 | 0.0162, 35 | 0.0406, 31 |
| 0.5 | 0.0263, 34 | | 0.0337, 34 |

The boost legs went to 0.8 of the 1x source (XMn1b 12.8/2 um, XMp1b 4 x 14.4/0.5 um, and the
extra legs' boost parts at a quarter of those). Both sides are cut alike, because a boost leg
cut on one side only would leave a mismatch of the two pulse currents over t0 in boost. The
unboosted loop is unchanged. The bench on the resized legs (f_model runs, table above) gives the
trial's bandwidths to within 0.0001 and the same relock counts. On the old line a 1.5x boost had
given 0.030 at ff but a 42-cycle relock at ss (q_model_ss), before the model's detector window
was repaired (doc/failures/model-detector-window-ss.md).

The detector bench (benches/pdcp.sp, 500 MHz, vc held at 0.9 V) runs at the lowest and the
highest lock-point ipump of the present line, 98 uA (ff, 250 MHz, band 6 at 0.836 V) and 526 uA
(ss, 500 MHz, band 0 at 1.169 V) on the ipump side before it went to a quarter, so about 25 and
131 uA of pump current. The bench now feeds those pump currents, 24.5 and 131.5 uA, into the
pump's one-unit diode, and the new bias's pump current at those points is within 4 % of the old in DC
sweeps of line_bias at 1.8 V and 27 C (doc/delay_line.md, ipump at a quarter). The lock points are the
final vc of x_loop_ff250 and x_loop_ss500, and ipump at them comes from operating points of
line_bias with the line and the pump's diode on ipump (build/scratch/ipump/ip_C.sp). The same
decks give 335 uA at tt and 500 MHz (band 0, 0.774 V), 107 uA at ss and 250 MHz (band 2, 0.732 V)
and 293 uA at ss in band 0 at 0.8 V. The low current steps the error from -20 to +20 ps and the high one
from -6 to +6 ps, in 2 ps steps. sign_errors counts both, and min_step_ratio is read on the low
current's full span. Each current runs one transient a side, in which ph slips 2 ps a cycle
against ref from beyond the far end toward 0 ps and every cycle after a short run-in is read, so
that no read cycle follows a wrong decision of the sampler (doc/failures/pd-flat-zone-ss.md,
doc/failures/pd-bench-cpu.md). The charge is the integral of the pump current over the cycle,
with a 3 ps step cap at the low current.

The staircase bench gives the figures below (`signoff sim signoff/dll.toml pdcp --corner C --out
build/signoff/pd3_g_C`, schematic), against the bench before it at tt and ss (r_pdcp_tt, the
final run of dda9746, and pd3_base_ss). The operating-point figures (mismatch, dummy error, pump,
extra and boosted currents) and the clock-to-output times come from the same analyses as before
and are the same to every printed digit at tt and ss.

| figure | tt before | tt | ss before | ss | ff |
|---|---|---|---|---|---|
| up/down mismatch at vc 0.5 V | 1.59 % | 1.59 % | 2.45 % | 2.45 % | 1.48 % |
| mismatch at 0.9 V | -1.23 % | -1.23 % | -0.004 % | -0.004 % | -1.98 % |
| mismatch at 1.3 V | -3.20 % | -3.20 % | -2.03 % | -2.03 % | -4.41 % |
| dummy error | 51.2 mV | 51.2 mV | 65.7 mV | 65.7 mV | 43.5 mV |
| up current | 24.37 uA | 24.37 uA | 24.61 uA | 24.61 uA | 24.26 uA |
| down current | 24.67 uA | 24.67 uA | 24.62 uA | 24.62 uA | 24.74 uA |
| extra up current | 6095 nA | 6095 nA | 6154 nA | 6154 nA | 6069 nA |
| extra down current | 5563 nA | 5563 nA | 5559 nA | 5559 nA | 5620 nA |
| boost ratio, up | 1.924 | 1.924 | 1.951 | 1.951 | 1.950 |
| boost ratio, down | 1.793 | 1.793 | 1.790 | 1.790 | 1.796 |
| t0, dn | 173.9 ps | 174.0 ps | 230.8 ps | 230.9 ps | 135.1 ps |
| t0, up | 173.1 ps | 173.0 ps | 228.9 ps | 228.8 ps | 136.0 ps |
| sampler power | 48.5 uW | 47.9 uW | 42.3 uW | 45.9 uW | 50.7 uW |
| pulse generator power | 289.0 uW | 289.1 uW | 264.3 uW | 262.6 uW | 317.2 uW |
| pump power | 195.4 uW | 195.0 uW | 186.1 uW | 184.7 uW | 205.5 uW |
| clock to output, fall | 421.5 ps | 421.5 ps | 566.7 ps | 566.7 ps | 324.9 ps |
| clock to output, rise | 365.0 ps | 365.0 ps | 505.5 ps | 505.5 ps | 283.7 ps |
| sign_errors | 0 | 0 | 0 | 0 | 0 |
| min_step_ratio | 0.323 | 0.365 | 0.229 | 0.348 | 0.326 |
| gain, low current | 0.0765 fC/ps | 0.0766 fC/ps | 0.0866 fC/ps | 0.0853 fC/ps | 0.0652 fC/ps |
| extra charge, low current | 0.691 fC | 0.696 fC | 0.846 fC | 0.826 fC | 0.554 fC |
| gain, high current | 0.9694 fC/ps | 0.9760 fC/ps | 1.1600 fC/ps | 1.1627 fC/ps | 0.7767 fC/ps |
| extra charge, high current | 3.882 fC | 3.919 fC | 4.797 fC | 4.844 fC | 3.014 fC |

t0 and the three powers are read on the low current's 0 ps cycle after -2 ps. At ss that cycle
now decides early, where the old bench's third cycle decided late (the sampler's hysteresis in
doc/failures/pd-flat-zone-ss.md), and the sampler draws 8.7 % more on it. The low current's gain
and extra charge move by up to 2.3 % (ss) and the high current's by up to 1 %. min_step_ratio is
met at every corner, and its smallest step at ss is 0.047 fC, between -8 and -6 ps.

The loop bench on the resized sampler (b_loop_C_F runs, schematic) gives:

| point | static phase error | held cycles | before (z_loop) |
|---|---|---|---|
| tt, 500 MHz | 1.3 ps | 26 | 0.8 ps, 26 |
| ss, 500 MHz | 3.0 ps | 35 | 3.8 ps, 35 |
| ff, 500 MHz | 3.5 ps | 32 | 3.5 ps, 37 |
| tt, 250 MHz | 4.5 ps | 29 | 4.1 ps, 30 |
| ss, 250 MHz | 2.4 ps | 26 | 4.5 ps, 26 |
| ff, 250 MHz | 1.2 ps | 27 | 1.8 ps, 27 |

## How the bench picks band and code

benches/loop.py runs, in its own run folder, `python3 -m model.line_table` on bands 0 to 3 of
this corner's line at the levels of DAC codes 25 to 27, and `python3 -m model.search` on that
table. When the search reaches a band above 3, bands 4 to 7 are added at the same codes and the
search is run again. The search reads every band at its preset code 26 alone, and three levels a
band are the least that the table reader accepts. The band found is then measured at codes 23,
24, 28 and 29 as well, and the start code is chosen on those seven codes. When the search
re-reads other codes (band 0 past one period, as at ss and 500 MHz), or fails, or the start code
falls outside codes 23 to 29, the bench measures the full table and runs the search again,
because the model would otherwise extrapolate.

The band is the search's. The start error is estimated from the table with 5 % of the period
added at 500 MHz and 6.5 % at 250 MHz, because the loop's own line was later than the table by 5
to 8 % of the period at the release (doc/failures/loop-start-estimate.md). The start code is the code on the search code's
side of lock whose estimate is 150 ps or more from one period and the nearest to it. When the
search's code is nearer than that, the code moves away from lock, as a relock after drift would
start. The bench prints what it did, for example:

    loop: corner tt, fref 5e+08 Hz, band 1, code 28 (the search's code 26 moved +2 toward lock), estimated start error +155 ps

Moving toward lock keeps the pull-in short. A search that fails calibration
no longer stops the bench: it prints that it failed, runs the loop on the band it stopped on
and prints every figure, so the rows judge what the loop does.

The loop pulls in with boost, as dll_ctrl does in ACQUIRE, which ends boost at the first clk_div
cycle that has seen both decisions, or after eight clk_div cycles. The logic does not act in this
bench yet, so the bench raises cp_boost through its kit inverter at the release and drops it after
as many reference cycles as the logic kept boost on in the model's cold start at the same corner
and reference. Those counts were read with a probe on cp_boost in scratch runs of the model bench's
top (build/scratch/boost) on the tables that the model bench built at each corner in the CI run
of dda9746, so on the present line and pump:

| corner | 500 MHz | 250 MHz |
|---|---|---|
| tt | 40 | 40 |
| ss | 64 | 40 |
| ff | 32 | 40 |

At ss and 500 MHz boost lasts the whole eight clk_div cycles. The run then goes on for at least 30
cycles after boost ends. At ss and 250 MHz the error comes within 15 ps only five cycles after
boost ends, and 24 cycles after boost held 19 there (doc/failures/loop-boost-counts-run-length.md).

The run has 4 cycles of preset settling at 500 MHz and 8 at 250 MHz, then 56 and 50 cycles after
the release, or boost and 30 more where that is longer, which is 70 cycles at 250 MHz and 70, 94
and 62 at tt, ss and ff at 500 MHz (references above 375 MHz take the 500 MHz counts). At 250 MHz
the line bias needs about eight cycles to settle after the reference starts. On a settled line the
estimate is closer, so the code can come nearer 150 ps. The time step is at most 25 ps at every
reference, and the solver is KLU. A 40 ps step at 250 MHz saved 8 % of the CPU and rejected 1,164
time points (build/loop3/tt_250_s40), a 30 ps step left a 10 ps swing in the locked error
(scratch/loop/save30), and reltol 3e-3 saved 4 % (build/loop3/tt_250_r3), so none is used. The
deck stores only the 21 vectors that meas.loop reads. At ff both gmin steppings fail on the loop
deck's operating point before source stepping finds it, so at ff the bench skips gmin stepping
(`.option gminsteps=0`), which gives the same point to the last bit in 21 s in place of 46 s at
250 MHz (doc/failures/loop-250-cpu.md).

## Results

Source: schematic (kit devices with junction areas and estimated wire loads), 4.5 pF loop
capacitor, the present pulse generator and pump, and boost driven from the release as above.
Each point is `signoff sim signoff/dll.toml loop --corner C --at fref=F --out RUN`.

With the boost counts of the present line and 30 cycles after boost the bench gives these points.
CPU is what the bench reports for the whole run, with four to six other simulations on the
machine, which made an iteration 3 to 66 % slower than in the CI run of dda9746.

| corner, reference | band, code | boost | start error | static phase error | cycles held | duty | power | CPU | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 500 MHz | 0, 29 (the search's 38 moved -9) | 40 of 70 cycles | 173.6 ps | 0.6 ps | 51 | 49.35 to 49.37 % | **10.31 mW** | 7.8 min | m_loop_tt500 |
| ss, 500 MHz | 0, 34 (the search's 38 moved -4) | 64 of 94 cycles | 228.5 ps | 0.8 ps | 41 | 49.52 to 49.58 % | (10.95 mW) | 8.4 min | m_loop_ss500 |
| ff, 500 MHz | 2, 27 (the search's 26 moved +1) | 32 of 62 cycles | 269.4 ps | 3.6 ps | 41 | 49.28 to 49.36 % | (11.65 mW) | 9.7 min | m_loop_ff500 |
| tt, 250 MHz | 4, 27 (the search's 26 moved +1) | 40 of 70 cycles | 391.7 ps | 4.1 ps | 34 | 49.66 to 49.68 % | 5.86 mW | **10.9 min** | m_loop_tt250 |
| ss, 250 MHz | 2, 26 (the search's code) | 40 of 70 cycles | 291.4 ps | 2.0 ps | 25 | 49.78 to 49.80 % | 5.21 mW | 9.6 min | m_loop_ss250 |
| ff, 250 MHz | 6, 27 (the search's 26 moved +1) | 40 of 70 cycles | 439.8 ps | 1.3 ps | 46 | 49.64 to 49.68 % | 6.95 mW | **11.7 min** | k_loop_ff250 |

The band, code and start error of every point are those of the CI run of dda9746, and the error
is the same to the printed 0.001 ps up to the end of the shorter of the two runs' boosts (at tt
and 250 MHz, where both boost for 40 cycles, over all 64 cycles of the CI run). At ss and 500 MHz
the error is inside 15 ps from cycle 53 of 94, before boost ends, as in the CI run. At 250 MHz the
tt and ff points hold from cycles 36 and 24, and the ss point from cycle 45, five cycles after
boost ends.

With the boost legs at 0.8 of the 1x sources (1.8x boost) and the boost counts of the old line the
bench gave these points. CPU is what the bench reports for the whole run, with three to eight
other simulations on the machine.

| corner, reference | band, code | boost | start error | static phase error | cycles held | duty | power | CPU | run | with 2x (b_loop) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt, 500 MHz | 0, 30 (the search's 38 moved -8) | 48 of 72 cycles | 230.2 ps | 1.1 ps | 42 | 49.35 to 49.37 % | **10.67 mW** | 7.2 min | f_loop_tt_500e6 | 1.3 ps, 26 |
| ss, 500 MHz | 0, 35 (the search's 38 moved -3) | 56 of 80 cycles | 195.4 ps | 0.2 ps | 31 | 49.53 to 49.59 % | **11.82 mW** | 5.7 min | f_loop_ss_500e6 | 3.0 ps, 35 |
| ff, 500 MHz | 2, 27 (the search's 26 moved +1) | 24 of 56 cycles | 270.3 ps | 3.5 ps | 36 | 49.28 to 49.38 % | **12.01 mW** | 9.2 min | f_loop_ff_500e6 | 3.5 ps, 32 |
| tt, 250 MHz | 4, 27 (the search's 26 moved +1) | 40 of 64 cycles | 381.9 ps | 3.7 ps | 30 | 49.66 to 49.68 % | 5.99 mW | **10.3 min** | f_loop_tt_250e6 | 4.5 ps, 29 |
| ss, 250 MHz | 2, 26 (the search's code) | 48 of 72 cycles | 307.8 ps | 1.9 ps | 26 | 49.78 to 49.80 % | 5.34 mW | 9.7 min | f_loop_ss_250e6 | 2.4 ps, 26 |
| ff, 250 MHz | 6, 27 (the search's 26 moved +1) | 32 of 56 cycles | 442.8 ps | 2.0 ps | 28 | 49.65 to 49.69 % | 7.09 mW | **11.7 min** | f_loop_ff_250e6 | 1.2 ps, 27 |

At tt and 500 MHz the ring after the pull-in is smaller than with the 2x boost, with peaks of
+32.0, -17.3, +14.1 and -13.1 ps against +69, -22, +20 and -10 ps in x_loop_tt500, and the error
stays within 15 ps from cycle 30. At ff and 500 MHz the pull-in from 332 ps overshoots to -13.5 ps
at cycle 23 and holds from cycle 20. At ss the pull-in is slower. At 500 MHz the error comes down
by about 4 ps a cycle and is within 15 ps from cycle 49 of 80, and at 250 MHz it overshoots to
-34.8 ps at cycle 31 and comes back by about 1.5 ps a cycle, within 15 ps from cycle 46 of 72.
The 250 MHz points at tt and ff overshoot to -23.4 and -16.3 ps and hold from cycles 34 and 28.

The points below ran with the 2x boost, and their CPU is ngspice's own analysis time for the loop
transient. The line with 20-unit tails, ipump at one tail and the pump at a quarter of ipump with
the boost leg beside the up mirror give these points:

| corner, reference | band, code | boost | start error | static phase error | cycles held | duty | power | loop transient | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 500 MHz | 0, 30 (the search's 38 moved -8) | 48 of 72 cycles | 239.0 ps | 2.5 ps | 22 | 49.34 to 49.37 % | **10.69 mW** | 6.5 min | build/signoff/x_loop_tt500 |
| ss, 500 MHz | 0, 35 (the search's 38 moved -3) | 56 of 80 cycles | 177.8 ps | 10.8 ps | 35 | 49.52 to 49.59 % | **11.92 mW** | 8.1 min | build/signoff/x_loop_ss500 |
| ff, 500 MHz | 2, 27 (the search's 26 moved +1) | 24 of 56 cycles | 262.0 ps | 1.3 ps | **18** | 49.30 to 49.35 % | **12.02 mW** | 8.3 min | build/signoff/x_loop_ff500 |
| tt, 250 MHz | not run | | | | | | | | |
| ss, 250 MHz | 2, 26 (the search's code) | 48 of 72 cycles | 291.9 ps | 5.8 ps | **16** | 49.78 to 49.80 % | 5.34 mW | **12.2 min** | build/signoff/x_loop_ss250 |
| ff, 250 MHz | 6, 27 (the search's 26 moved +1) | 32 of 56 cycles | 430.9 ps | 0.2 ps | 21 | 49.65 to 49.69 % | 7.08 mW | **12.3 min** | build/signoff/x_loop_ff250 |

The tt point no longer dips at the end of boost. It rings with a period of about 40 cycles from
the pull-in onwards (+69, -22, +20 and -10 ps at the peaks), in and out of boost, and the ring sets
the held count. The first gate-switched leg, as long as XMp1, held 27 cycles in the same point
(build/signoff/w_loop_tt500, 0.7 ps static error, 10.69 mW) after a pull-in that overshot to
+305 ps. The power is over the specification's 10 mW because of the line's coupled cell, whose
line_bias pin draws about half again the old current.

At ss and 250 MHz the pull-in overshoots to -61 ps at cycle 33 and comes back at about 1.5 to
2.5 ps a cycle, in and out of boost, so the error is inside 15 ps only from cycle 56 of 72
(doc/failures/loop-ss250-slow-tail.md). The ff point at 250 MHz overshoots to -48 ps and holds
the last 21 cycles, and the ff point at 500 MHz overshoots to -44 ps at cycle 25, one cycle after
boost ends, and holds the last 18. Neither shows a step at the end of boost. Both 250 MHz points took more than
the 10 minutes of CPU a point, with ten simulations sharing the 8 cores.

At ss and 500 MHz the loop locks in band 0 at vc 1.17 V, near the top of the band, and settles
11 to 12 ps early with a period-2 ripple of 1 ps. The sampler turns within a few ps of zero at
ss, so the pump's own offset must be larger than its extra charge there, which is what the
headroom of the up side in band 0 at high vc would give (pump_headroom on the pending list). It
was not measured at this operating point.

The points below ran on the old line (14-unit tails, the old ipump copy) with the pump at a sixth
of that ipump and boost through the up mirror's diode.

| corner, reference | band, code | boost | start error | static phase error | cycles held | duty | power | loop transient | run |
|---|---|---|---|---|---|---|---|---|---|
| tt, 500 MHz | 1, 28 (the search's 26 moved +2) | 48 of 72 cycles | 171.7 ps | 4.3 ps | 16 | 49.32 to 49.71 % | 9.36 mW | 6.3 min | build/signoff/s_loop_tt500 |
| ss, 500 MHz | 0, 37 (the search's re-read code 38 moved -1) | 56 of 80 cycles | 120.7 ps | 2.8 ps | 44 | 49.46 to 49.71 % | 9.23 mW | 6.2 min | build/signoff/r_loop_ss500 |
| ff, 500 MHz | 2, 25 (the search's 26 moved -1) | 24 of 56 cycles | 336.8 ps | 3.6 ps | 37 | 49.22 to 49.40 % | 10.61 mW | 7.0 min | build/signoff/s_loop_ff500 |
| tt, 250 MHz | 5, 28 (the search's 26 moved +2) | 40 of 64 cycles | 197.7 ps | 0.1 ps | 45 | 49.63 to 49.73 % | 5.17 mW | 11.9 min | build/signoff/v_loop_tt250 |
| ff, 250 MHz | 7, 27 (the search's 26 moved +1) | 32 of 56 cycles | 440.8 ps | 1.7 ps | 19 | 49.64 to 49.67 % | 6.27 mW | | build/signoff/v_loop_ff250 |

The ss point at 250 MHz has not been run on this pump. At ff and 250 MHz the error was within 10 ps
20 cycles after the release and went to -16 ps two to five cycles after boost ended, as at tt and
500 MHz, so it holds 19. The ss point ran on the bench with 48 cycles
at 500 MHz, which gives it the same 80 cycles as the present bench. An ff run with 48 cycles
(build/signoff/r_loop_ff500) held 18, because it was still pulling in when boost ended
(doc/failures/loop-ff-500-hold.md).

At ss and ff the loop pulls in during boost by 8 to 10 % of the error a cycle and then dithers
within -2 to +8 ps, where the sampler turns. At tt it is within 5 ps after 22 cycles, dithers
between -11 and +7 ps in boost, and goes to -17 ps five cycles after boost ends, because the up
mirror's diode lags the end of boost (doc/failures/loop-boost-release.md). It then comes back
within 5 ps over about ten cycles.

With the earlier pump (a steady extra current, boost not driven) the points held 29, 24 and 11
cycles at 500 MHz and 24, 33 and 23 at 250 MHz (tt, ss, ff).

## Causes of F2 and F4

The ff error that grew for 13 cycles after the release, and the same growth at tt and 250 MHz,
came from the pump's enable (doc/failures/loop-pump-start.md). The pmos mirror gate was clamped
to vdd while disabled and took tens of nanoseconds to come back on the pump current, so only the
down current flowed at first. The mirror gates now stay biased, and enable holds the pulses off.

The scatter at 250 MHz was numerical (doc/failures/loop-250-scatter.md). The bench let the time
step grow to T/50, 80 ps at 250 MHz. The tt point at 250 MHz (band 5, code 26) run from a scratch
copy of the bench with that step jumped by 10 to 25 ps between locked cycles at constant vc and
sat 9.4 ps early on average. With 20 ps, a quarter of the old step (build/loop/tt_250e6_b), and
with the bench's 25 ps (build/loop/tt_250e6_c) the error changes by a few picoseconds a cycle. The small step costs
little CPU, because the 80 ps run took 10,307 time points against 11,760 and needed more
iterations for each.

With 0.9 % of extra current a slow swing of the locked error was left at 250 MHz, about 24 ps
peak-to-peak with a period near 55 ns at tt (doc/failures/loop-limit-cycle-lag.md). The error
follows vc about 8 ns late, which is the line bias settling, and the extra current slews vc
steadily between decisions, so the loop overshoots by the slew times that lag. Halving the extra
current halved the swing.

The ff runs were slow because each time point took 13 Newton iterations at ff and -40 C against
5 at tt. Short runs with one block at a time removed or held static, and blocks alone at ff -40 C
and ff 27 C, traced it to the cross-coupled a/b pair of the phase buffer (doc/failures/loop-ff-cpu.md).
The phase buffer's dummy node has since been removed (doc/failures/pbuf-dummy-node.md), and the
ff points now take 5.6 to 5.9 iterations a point.

## CPU

| point | CPU (user and system) | ngspice analysis time of the loop transient | run |
|---|---|---|---|
| tt, 500 MHz | 7.5 min | 6.6 min, 4,826 time points, 5.1 iterations a point | build/signoff/a_loop_tt500 |
| tt, 250 MHz, 6 and 52 cycles | 11.1 min | 9.2 min, 10,036 time points, 4.9 iterations a point | build/signoff/lc_tt250_base |
| tt, 250 MHz, 8 and 50 cycles, every vector stored | 12.2 min | 11.2 min, 10,036 time points, 4.9 iterations a point | build/signoff/b_loop_tt250 |
| tt, 250 MHz | 11.4 min | 9.9 min, 9,864 time points, 4.9 iterations a point | build/signoff/a_loop_tt250 |
| ss, 500 MHz | 7.9 min (full table after the re-read) | 5.9 min, 4,825 time points, 4.7 iterations a point | build/signoff/lc_ss500 |
| ss, 250 MHz | 10.9 min | 9.5 min, 9,864 time points, 4.5 iterations a point | build/signoff/a_loop_ss250 |
| ff, 500 MHz | 7.2 min | 6.2 min, 4,849 time points, 5.9 iterations a point | build/loop3/ff_500_g |
| ff, 250 MHz, 8 and 50 cycles, every vector stored | 14.3 min | 13.0 min, 10,064 time points, 5.6 iterations a point | build/signoff/lc_ff250_x |
| ff, 250 MHz | 15.5 min | 13.9 min, 9,892 time points, 5.6 iterations a point | build/signoff/a_loop_ff250 |
| pdcp, each corner | 2.6 to 2.8 min | | |
| tt, 500 MHz, present line | 8.4 min | 7.0 min, 7,043 time points | build/signoff/c_loop_tt_500e6 |
| tt, 250 MHz, present line | 15.3 min | 13.1 min, 12,456 time points | build/signoff/c_loop_tt_250e6 |
| ss, 500 MHz, present line | 8.7 min | | build/signoff/c_loop_ss_500e6 |
| ss, 250 MHz, present line | 14.7 min | | build/signoff/c_loop_ss_250e6 |
| ff, 250 MHz, present line | 17.2 min | | build/signoff/c_loop_ff_250e6b |

The line table now holds the search's three codes on every band that the search reaches and four
more codes on the band found. It starts with band 0 and gains bands 1 to 3 and then 4 to 7 only
when the search reads a band that it lacks, so at tt and 500 MHz, where the search stays on band 0,
the table and search took 57 s against 224 s in z_loop_tt_500e6, with the same band, code and
figures (c_loop_tt_500e6). At tt and 250 MHz the table and search take about 60 s in place of 100 s. The points at 250 MHz cost about twice those at 500 MHz for the same
cycle count, because the 25 ps step sets almost every time point, and they need 57 cycles
(doc/failures/loop-250-cpu.md). Storing only the vectors that are read took the time outside the
device load, factoring, solving and truncation error from 64 to 38 s at tt and 250 MHz. The ff
run at 250 MHz took more CPU than the previous round's for fewer time points, because more runs
shared the 8 cores (12.1 ms a device load against 10.1 ms at ss). The CPU figures therefore carry
a spread of up to 30 % from the load, and the counts are the firmer figures.

## Open points

- At ss the loop still pulls in slowly, and at 250 MHz it overshoots to -35 ps and comes back at
  about 1.5 ps a cycle, so that point holds 26 of its 72 cycles (f_loop_ss_250e6,
  doc/failures/loop-ss250-slow-tail.md).
- The boost counts of the loop bench have not been read again on the present line and pump.
- pd_no_flat_zone is met at every corner on the staircase bench, but near zero the early side is
  still about 7 % flatter than further out, from the extra down leg's window and the later end
  of both pulses, and at ss the sampler keeps its previous decision for errors from -0.5 to
  +2.25 ps (failures/pd-flat-zone-ss.md).
- The pump's own offset is up to 20 ps of pump current at the high and top ramps and 59 and
  -37 ps at the low ramp at ss and ff, against a budget of 6 ps, and t0 is 231 ps at ss rather
  than near 100 ps (doc/failures/pg-short-t0.md). At the low ramp at ss and ff the offset is larger
  than the extra charge.
- In band 0 at the top of vc the up current falls 6 to 8 % below the down current in normal mode
  and 20 to 23 % in boost (f_model runs).
