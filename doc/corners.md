# Phase spacing, supply tone and drift over the corners

Three benches carry the specification's rows on the spacing of the phases, the supply tone and the
drift of the control voltage with temperature, and a fourth carries the receiver's share of the
supply tone. The spacing and supply benches simulate dll_core on transistors, so every phase
carries exactly the loads that dll_core gives it, and the drift bench works from the line table and
band search of the model's tools. Every figure below comes from the schematic (kit devices with
junction areas and estimated wire loads).

## Spacing bench

benches/spacing.py fills benches/spacing.sp and runs it in one ngspice process, so a mismatch
sample keeps its draw from the first cycle to the last. The deck drives dll_core as the loop bench
does: a 500 MHz reference from two 50 ohm legs with 1 pF pads and 80 ps edges, every phase into
20 fF of wire and a clkbuf_4 input, and clk_div, pd_late and ref_lost into kit cells. The pump is
off, the preset switch is open, and the bench sets vc through 50 ohm onto the loop capacitor.

The deck takes dll_core from the product file at run time and leaves out the comparator, the DAC
and the two coarse samplers with the clock buffer that feeds them. They hang only on vc, which the
bench holds, and on the tap buffers' outputs, which no phase sees. At tt the same 16 ns run with and
without them gave the same delay and spacings to 0.01 ps and took 15 % less CPU. The detector,
pulse generator and pump stay in, because leaving them out changes the mismatch draw of every
later device and moved samples by up to 1.0 ps (failures/spacing-cpu.md). The deck stores only
ref_buf, the phases, vc and vdd, which is all that the search and meas.spacing read. The transient
runs at 160 steps a cycle (12.5 ps). Against 200 steps a cycle the same run moved the line delay by
0.5 ps and no spacing by more than 0.23 ps.

The search (benches/spacing.ctl, shared with the supply deck) looks for a cycle at which the line
delay D is one period T. D is read every cycle by following one ref_buf rising edge through
phase0 .. phase15, each phase's first rising edge after the one before. Every corner starts from
a band, vc, slope and creep:

| corner | band | vc | slope | creep after the first read |
|---|---|---|---|---|
| tt | 0 | 0.7750 V | -3.5 ns/V | 0 ps |
| ss | 0 | 1.1412 V | -0.9 ns/V | -10 ps |
| ff | 2 | 0.8520 V | -3.9 ns/V | 30 ps |

The tt and ff points are where the nominal runs z_spacing_tt and z_spacing_ff settled. The tt
slope is the one that best places the first move of the twenty mismatch samples of the CI run of
ae3bceb: with it their first moves land within 10 mV (4.6 mV rms) of their lock points, where the
-2 ns/V used before sent sample 9 72 mV past its own. The ss entry is unchanged, and the supply bench keeps the old table
(its figures were taken from those starts).

The first read comes at about 5 ns. D still moves by the creep after it, as the line and its bias
settle from an operating point taken with the reference still. When D plus the creep misses T by
more than 15 ps, which is the case for most mismatch samples, vc moves at once. That move takes the
corner's slope scaled by the square of D over T, since the line's slope steepens as it slows.

After a move, D stands still for a cycle or two and then closes on its new value by about 0.6 a
cycle (failures/spacing-bias-settling.md). From six reads after a move (four after a move of 30 ps
or less), the search takes the settled D as the last read plus 1.5 times its last change, and moves
again at once when that lies more than 15 ps from T. A later move also follows a cycle that moves
by 3 ps or less, or ten reads. The search ends at a cycle that moves by 10 ps or less and either
crosses T or lies within 15 ps of it. It reads at least five cycles, because the spacings themselves
take about 10 ns to settle after the start. After a move of more than 30 ps it also waits four
reads, and after a smaller one two.

meas.spacing takes the chains of the last two cycles. When they straddle T, the fifteen adjacent
spacing errors (phase0 to phase15, the wrap-around step left out) are interpolated linearly to
D = T. Otherwise both cycles' spacings are scaled by T/D and averaged. A search that fails, a log
that differs from the waveform by more than 0.5 ps, or a last cycle that moves by more than 10 ps
gives no figure.

Note that scaling is not exact. The same two fixed-vc runs at tt gave a worst scaled error of
36.2 ps at D = T + 0.1 ps and 34.6 ps at D = T - 27.5 ps, so the odd and even pattern grows with
D faster than D itself, by about 0.06 ps for every picosecond of D. A run that ends 15 ps from T
can therefore be off by up to 0.9 ps, against the 0.3 ps we estimated before this was measured.

| figure | meaning |
|---|---|
| error_max_ps | worst adjacent spacing error against T/16, the row's figure |
| step0_ps .. step14_ps | each step's error, phase k to phase k+1 |
| delay_error_ps | D - T in the last cycle |
| delay_change_ps | change of D over the last cycle |
| scaled | 1 when the last cycle was scaled, 0 when two cycles were interpolated |
| vc_v, band, search_reads | where the search ended and how many cycles it read |

## Supply bench

benches/supply.py runs the same trimmed dll_core, search and loads, but from a copy of it made at
run time (dll_core_rails) whose receiver, line_bias and phase buffers take their own supply pins.
Every other block stays on vdd. For the row all four pins sit on vtoned. The search reads one
cycle at about 5 ns and ends there when D plus the corner's creep lies within 30 ps of T, since the
jitter hardly depends on the last few picoseconds of D. The bench then opens the 50 ohm preset path
(alter to 1e12 ohm), so vc is held on the loop capacitor with the pump off, and starts a 40 mV
peak-to-peak sine at 62.5 MHz (an eighth of the reference) on vtoned from zero phase.

meas.supply takes the reference edges of the 12.75 cycles after the first cycle of the tone (13
edges, about one and a half tone periods) and the phase15 rising edge nearest to each, at a common
offset. The offsets are fitted with a quadratic trend over the window and a pattern that repeats
every eight cycles. The trend takes up the settling of the receiver's supply filter and of the line
bias, and dj_pp_ps is the peak-to-peak of the pattern. trend_ps and residual_rms_ps show how much
the fit took out and left.

The tt run's own deck, rerun at 200 steps a cycle in a scratch folder, gave 35.25 ps against the
35.08 ps of 160 steps a cycle. The ff run's deck with its first read at 11 ns, so that the tone
started at 14.4 ns as with the old search, gave 38.29 ps against 37.99 ps. So the earlier start
moves the figure by 0.3 ps, although the trend that the fit takes out grows from 2.9 to 10.8 ps.

The window was 25 edges with a cubic trend until this round. Refitted on the stored waveforms of
the last such runs (tt, ss and ff, repaired line of 523f963), the first 13 edges with a quadratic
trend gave 34.62, 28.03 and 39.88 ps against the runs' 34.87, 28.13 and 40.00 ps, so the shorter
window moves the figure by 0.3 ps at most. Taking in the first cycle of the tone as well would move
it by 0.4 to 1.3 ps, so that cycle stays out.

With no tone on any pin the bench still finds a pattern of 4.3 ps at tt (1.9 ps on the first
line). It has the period of clk_div, so the divider's load on clk is its likely source, and it is
part of every figure below. The same tone-free deck gave 3.8 ps with the tone window started 6 ns
later and 4.0 ps with the old 25-edge window and cubic trend, so the rise from 1.9 ps comes from
the circuits and not from the shorter window.

## Drift bench

benches/drift.py runs `python3 -m model.line_table` at the corner's process and supply for every
band at 27 C, then `python3 -m model.search` on that table at 27 C for 250 and 500 MHz, and then
the line table again for the two kept bands only, at -40 and 125 C. For each reference and
temperature, meas.drift interpolates the kept band's curve linearly to D = T. vc_min_v and
vc_max_v are the extremes over the six points, and the bench prints each point as well
(vc_500mhz_m40c_v and so on).

A point whose one period lies beyond the table's 0.4 to 1.4 V is a real miss of the line. It is
given at the rail it points to, 0 V when T is longer than the slowest point and vdd when it is
shorter than the fastest, so that its row fails, and meas.drift names the point and the table's
end delay on the log. points_outside counts them. A curve that meets T twice or a failed
calibration gives no figure.

The table at -40 and 125 C is written with `--any-slope`, because a band may go flat at one end of
the range without any bearing on its lock points. meas.drift instead checks the curve where it
reads it: the segment that holds the crossing and the segment on each side of it must each fall by
at least 10 % of T a volt, or the point gives no figure. At ss and -40 C, band 0 falls by only
0.98, 0.84 and -0.06 ps over its last three segments from 1.15 to 1.4 V (run a_drift_ss,
schematic), while its 500 MHz lock point sits at 0.889 V on a segment that falls 345 ps from 0.82 to 0.9 V,
216 % of T a volt. The 27 C table still has to fall over the whole range, since the band
search interpolates all of it.

## Receiver bench

benches/rx.sp runs ref_receiver alone with the line's input cell, the divider and the monitor as
loads, at 500 MHz. It gives the clk duty, delay, clk to clkb skew and power, and the peak-to-peak
change of the clk delay over 16 cycles under the 40 mV tone against the same cycles without it.
Both transients settle for 100 ns first, because the receiver's supply filter has a time constant
of about 86 ns. The runs at 250 MHz and at 47 and 53 % reference duty moved out of the CI bench
into benches/rx_duty.sp with the same circuit, which `make rx-duty CORNER=tt` runs through
benches/rx_duty.toml. The 500 MHz figures are unchanged, since the rx deck runs the same two
transients as before, and the ss duty figures of the new deck match the last round's rx run to the
last digit.

## Results

The runs below are `signoff sim signoff/dll.toml BENCH --corner C -j 1` (spacing with
`--samples 0`) on the line and phase buffer of 7f5d884. The benches are those of e80778a, except
that the tt spacing and supply runs used the search one or two commits earlier, which differs only
after a move, and no nominal run moves. The rx runs used d85e6ec and the drift runs the line table
tool of 3411c3b. CPU is the user time of the whole `signoff sim` call on a shared machine, and the
spacing and supply benches also print the CPU of their own ngspice run to their log.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| spacing_corners, worst spacing error | 8 ps or less | 36.1 ps | 14.5 ps | 8.9 ps |
| supply_jitter, dj_pp at phase[15] | 16 ps or less | 35.1 ps | 28.1 ps | 38.0 ps |
| drift_low, lowest lock vc | 0.4 V or more | 0.612 V | 0.615 V | 0 V (band 7 short of 4 ns at 125 C) |
| drift_high, highest lock vc | 1.4 V or less | 0.817 V | 0.880 V | 0.811 V |
| rx_supply_tone (project row) | 2 ps or less | 1.31 ps | 0.92 ps | 1.45 ps |

| bench | tt | ss | ff | budget a run |
|---|---|---|---|---|
| spacing | band 1, 0.8434 V, 5 reads, 1.3 min | band 0, 0.9027 V, 5 reads, 1.1 min | band 2, 0.8105 V, 5 reads, 1.7 min | 1.5 min |
| supply | 2.6 min | 2.3 min | 3.7 min | 4 min |
| drift | bands 5 and 1, 4.2 min | bands 2 and 0, 4.9 min | bands 7 and 2, 3.2 min | 5 min |
| rx | 2.4 min | 2.3 min | 2.2 min | 3 min |

Before this round the same rows cost 3.5 to 8 minutes a spacing run, 6.2 to 8.0 minutes a supply
run, 2.9 to 6.0 minutes a drift run and 4.8 to 6.4 minutes an rx run. The same spacing run at ss
took 1.1 and 1.2 minutes in two runs of this round, so the machine's load moves these figures by
about a tenth.

The receiver's other figures at 500 MHz:

| figure | tt | ss | ff |
|---|---|---|---|
| clk duty | 48.6 % | 49.3 % | 48.0 % |
| delay, reference to clk | 445 ps | 544 ps | 340 ps |
| clk to clkb skew | -27.3 ps | -13.6 ps | -40.3 ps |
| power | 371 uW | 348 uW | 456 uW |
| filtered rail vddf | 1.580 V | 1.448 V | 1.677 V |
| clk duty at 250 MHz (rx_duty) | 49.3 % | 49.6 % | 49.1 % |
| clk duty for a 47 % reference (rx_duty) | 46.5 % | 47.5 % | 45.7 % |
| clk duty for a 53 % reference (rx_duty) | 50.7 % | 51.1 % | 50.2 % |

The rx_duty rows are `signoff sim benches/rx_duty.toml rx_duty --corner C -j 1`, 2.7, 2.5 and
2.7 CPU minutes at tt, ss and ff.

Each drift lock point at tt:

| reference | band | -40 C | 27 C | 125 C |
|---|---|---|---|---|
| 250 MHz | 5 | 0.797 V | 0.781 V | 0.612 V |
| 500 MHz | 1 | 0.817 V | 0.806 V | 0.769 V |

At ss the search keeps bands 2 and 0, and the six points lie from 0.615 to 0.880 V. At ff it keeps
bands 7 and 2, and band 7 reaches only 2.801 ns at 0.4 V and 125 C, so the 250 MHz point at 125 C
is given as 0 V and drift_low fails (failures/drift-ff-hot.md). The other five points at ff lie
from 0.573 to 0.811 V. The ss run used the line table tool's new first stop, which lets band 7
arrive at the bottom of the range (failures/drift-ss-table.md).

The spacing errors alternate in sign from step to step and grow along the line at every corner
(failures/spacing-odd-even-steps.md), which the delay line has to repair. The ff figure fell from
14.4 to 8.9 ps since the last round, in which time the phase buffer lost its bare dummy node and the
receiver's filter went from 71 to 108 pF. We have not run the two changes apart. The supply tone is
above its limit at every corner, mostly through line_bias (failures/supply-follower-tone.md).

## Mismatch

`signoff sim signoff/dll.toml spacing --corner tt -j 2` (the row's twenty samples, seeds 1 to 20,
circuits of cdd469c, run c_spacing_mc) took 36.4 CPU minutes for the twenty samples, while the
other designers' simulations kept four to five of the 8 cores busy. Every sample gave a figure:

| figure over the twenty samples | value |
|---|---|
| worst error_max_ps | 18.5 ps (sample 18) |
| best error_max_ps | 7.8 ps (sample 10) |
| largest sigma of one step over the samples | 7.9 ps |
| largest mean of one step over the samples | 2.4 ps |
| CPU a sample (ngspice) | 1.0 to 3.2 minutes, 1.8 on average |
| reads a sample | 5 to 20, 11 or fewer in 19 samples |

The summary comes from `python3 -m meas.spacing summary` on the run's folder, as in
`make spacing-300`. The nominal run c_spacing_tt gave 1.28 ps in 5 reads and 1.3 CPU minutes.

In the CI run of ae3bceb the same samples took 1.7 to 8.0 minutes and 5 to 32 reads, and six of
them (6, 8, 9, 12, 14 and 18) gave no figure: four ran out of their 32 reads, sample 8 ran past the
bench's time-out, and in sample 6 meas.spacing read the last cycle moving by 10.00 ps, which the
search had taken as 10 ps or less. The long searches had moved by the old -2 ns/V slope, which sent
them far past one period, and each later move waited ten reads for the bias. With the present start the first move
lands within 15 ps in most samples, and a miss is seen six reads after the move. Only sample 9,
which reads 2.55 ns at the start, moved three times: the tail rule put its settled delay 40 ps too
high after the 97 mV first move, because its bias follows faster than 0.6 a cycle. The fourteen
samples that gave a figure in both runs agree to within 0.23 ps except sample 13 (12.79 against
13.27 ps). That sample ended 12.6 ps short of one period and rising in c_spacing_mc and 9.4 ps short
and falling in the CI run, and the scaling to one period moves a step by up to 0.06 ps for every
picosecond of delay (see the spacing bench above).

`make spacing-300` has not been run. At the CPU of the samples above it would take about 9 CPU
hours (300 samples at 1.8 minutes).

## Supply tone by rail

`signoff sim benches/supply.toml supply_rx supply_bias supply_buf supply_rest supply_none
--corner tt -j 2` (as `make supply-rails SUPPLY_CORNERS=tt`, this round's bench, line of 7f5d884,
12.3 CPU minutes for the five runs) put the tone on one pin of dll_core_rails at a time, the others
on clean vdd. The first line's figures (8382397, receiver at 71 pF, the 25-edge window) are given
beside them:

| tone on | dj_pp at phase[15] | first line | plan's share at ss |
|---|---|---|---|
| receiver (vdd_rx) | 4.4 ps | 2.2 ps | 2 ps |
| line_bias and so vddl (vdd_bias) | 29.4 ps | 12.0 ps | 4.7 ps |
| phase buffers (vdd_buf) | 10.5 ps | 7.9 ps | 6 ps |
| every other block (vdd) | 4.6 ps | 1.6 ps | |
| none | 4.3 ps | 1.9 ps | |
| all four (the row, supply bench) | 35.1 ps | 15.4 ps | 13 ps |

The shares do not add, since each is a peak-to-peak of an eight-cycle pattern with its own phase.
The receiver's and the other blocks' pins give no more than the tone-free pattern, so line_bias
sets the figure, and the phase buffers come second at about twice their share.

## Running the benches

| target | what it runs |
|---|---|
| `make spacing CORNER=tt` | spacing bench at one corner, no mismatch |
| `make supply CORNER=tt` | supply bench at one corner |
| `make drift CORNER=tt` | drift bench at one corner |
| `make spacing-300` | 300 mismatch samples of the spacing bench at tt and their summary |
| `make supply-rails SUPPLY_CORNERS=ss` | the tone on the receiver, line_bias, buffer and other pins alone, and on none |
