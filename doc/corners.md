# Phase spacing, supply tone and drift over the corners

Three benches carry the specification's rows on the spacing of the phases, the supply tone and the
drift of the control voltage with temperature. The spacing and supply benches simulate all of
dll_core on transistors, so every phase carries exactly the loads that dll_core gives it, and the
drift bench works from the line table and band search of the model's tools. Every figure below
comes from the schematic (kit devices with junction areas and estimated wire loads).

## Spacing bench

benches/spacing.py fills benches/spacing.sp and runs it in one ngspice process, so a mismatch
sample keeps its draw from the first cycle to the last. The deck drives dll_core as the loop bench
does: a 500 MHz reference from two 50 ohm legs with 1 pF pads and 80 ps edges, every phase into
20 fF of wire and a clkbuf_4 input, and the logic inputs into kit flip-flops and inverters. The
pump is off, the preset switch is open, and the bench sets vc through 50 ohm onto the loop
capacitor.

The search (benches/spacing.ctl, shared with the supply deck) then looks for a cycle at which the
line delay D is one period T. D is read every cycle by following one ref_buf rising edge through
phase0 .. phase15, each phase's first rising edge after the one before. The line bias settles in
5 to 10 ns after a step of vc (failures/spacing-bias-settling.md), so the search moves vc only
when the delay has nearly stopped, at least four reads after its last move. It ends at a cycle
that moves by 10 ps or less and either crosses T or lies within 15 ps of it, and not before its
fourth read, because the spacings themselves take about 10 ns to settle after the operating point.
A run starts from its corner's band and vc below, taken from the nominal run of the repaired line.
A corner without one starts from the band rule, band 0 upward at code 26 until a band reads past T.

| corner | start band | start vc |
|---|---|---|
| tt | 1 | 0.845 V |
| ss | 0 | 0.904 V |
| ff | 2 | 0.806 V |

meas.spacing takes the chains of the last two cycles. When they straddle T, the fifteen adjacent
spacing errors (phase0 to phase15, the wrap-around step left out) are interpolated linearly to
D = T. Otherwise both cycles' spacings are scaled by T/D and averaged. Scaling treats the phase
buffers' own differences as if they scaled with the cells, which we estimate at under 0.3 ps for
buffer differences of 25 ps and D within 25 ps of T. A search that fails, a log that differs from
the waveform by more than 0.5 ps, or a last cycle that moves by more than 10 ps gives no figure.

| figure | meaning |
|---|---|
| error_max_ps | worst adjacent spacing error against T/16, the row's figure |
| step0_ps .. step14_ps | each step's error, phase k to phase k+1 |
| delay_error_ps | D - T in the last cycle |
| delay_change_ps | change of D over the last cycle |
| scaled | 1 when the last cycle was scaled, 0 when two cycles were interpolated |
| vc_v, band, search_reads | where the search ended and how many cycles it read |

## Supply bench

benches/supply.py runs the same dll_core, search and loads, but from a copy of dll_core made at run
time (dll_core_rails) whose receiver, line_bias and phase buffers take their own supply pins. Every
other block stays on vdd. For the row all four pins sit on vtoned. Once the search has ended, the
bench opens the 50 ohm preset path (alter to 1e12 ohm), so vc is held on the loop capacitor with
the pump off, and starts a 40 mV peak-to-peak sine at 62.5 MHz (an eighth of the reference) on
vtoned from zero phase.

meas.supply takes the 24 reference edges after the first cycle of the tone (three tone periods)
and the phase15 rising edge nearest to each, at a common offset. The offsets are fitted with a
cubic trend over the window and a pattern that repeats every eight cycles. The trend takes up the
settling of the receiver's supply filter and of the line bias, and dj_pp_ps is the peak-to-peak of
the pattern. The search ends at its first slow cycle within 30 ps of T, since the jitter hardly
depends on the last few picoseconds of D. trend_ps and residual_rms_ps show how much the fit took out and left.

With no tone on any pin the bench still finds a pattern of 1.9 ps at tt. It has the period of
clk_div, so the divider's load on clk is its likely source, and it is part of every figure below.

## Drift bench

benches/drift.py runs `python3 -m model.line_table` at the corner's process and supply for every
band at 27 C, then `python3 -m model.search` on that table at 27 C for 250 and 500 MHz, and then
the line table again for the two kept bands only, at -40 and 125 C. For each reference and
temperature, meas.drift interpolates the kept band's curve linearly to D = T. A lock vc outside
the table's 0.4 to 1.4 V, a curve that meets T twice, or a failed calibration gives no figure.
vc_min_v and vc_max_v are the extremes over the six points, and the bench prints each point as
well (vc_500mhz_m40c_v and so on).

## Results

The runs below are `signoff sim signoff/dll.toml BENCH --corner C` (spacing with `--samples 0`)
on the repaired line of 523f963 and the dll_core of 6f122f7 (tap buffers and the phase[9]
sampler). The receiver's filter was 108 pF in the rx runs and the ss and ff supply runs, and 71 pF
in the others, which moves nothing but the receiver's own share. CPU is the run's user time.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| spacing_corners, worst spacing error | 8 ps or less | SPACING_TT | 14.1 ps | 14.4 ps |
| supply_jitter, dj_pp at phase[15] | 16 ps or less | 34.9 ps | 28.1 ps | 40.0 ps |
| drift_low, lowest lock vc | 0.4 V or more | 0.613 V | no figure | no figure |
| drift_high, highest lock vc | 1.4 V or less | 0.817 V | no figure | no figure |
| rx_supply_tone (project row) | 2 ps or less | 1.31 ps | RX_SS | RX_FF |

| bench | tt | ss | ff | ended at |
|---|---|---|---|---|
| spacing | SPACING_TT_DETAIL | band 0, 0.904 V, 21 reads, 5.6 min | band 2, 0.809 V, 18 reads, 8.0 min | ss and ff started from the band rule |
| supply | band 1, 0.845 V, 6.6 min | band 0, 0.904 V, 6.2 min | band 2, 0.806 V, 8.0 min | |
| drift | bands 5 and 1, 4.5 min | 2.9 min, table failed | bands 7 and 2, 6.0 min | |
| rx | 6.4 min | RX_SS_CPU | RX_FF_CPU | |

The drift bench gives no figure at ss because the model's line table stops its slowest point
before band 7 arrives (failures/drift-ss-table.md), and none at ff because band 7, kept at 27 C
for 250 MHz, reaches only 2.80 ns at 0.4 V and 125 C (failures/drift-ff-hot.md). Each lock point
at tt:

| reference | band | -40 C | 27 C | 125 C |
|---|---|---|---|---|
| 250 MHz | 5 | 0.797 V | 0.781 V | 0.613 V |
| 500 MHz | 1 | 0.817 V | 0.806 V | 0.768 V |

The spacing errors alternate in sign from step to step and grow along the line at every corner
(failures/spacing-odd-even-steps.md), which the delay line has to repair. A 40 ns run at tt with vc
held at 0.845 V showed the worst error settling from 33 ps at 7 ns to between 35.0 and 36.3 ps
after 11 ns, with a pattern of about 1 ps that repeats every two cycles, so the search ends no
earlier than its fourth read and averages two cycles.

Before the line repair (line of 8382397, receiver at 36 pF) the same benches gave 19.5 ps of
spacing error at tt and 44.2 ps at ff, 15.3 ps of supply tone at tt, and lock vc from 0.643 to
0.846 V at tt.

## Supply tone by rail

`make supply-rails SUPPLY_CORNERS=tt` on the first line (8382397, receiver at 71 pF) put the tone on
one pin of dll_core_rails at a time, the others on clean vdd:

| tone on | dj_pp at phase[15] | plan's share at ss |
|---|---|---|
| receiver (vdd_rx) | 2.2 ps | 2 ps |
| line_bias and so vddl (vdd_bias) | 12.0 ps | 4.7 ps |
| phase buffers (vdd_buf) | 7.9 ps | 6 ps |
| every other block (vdd) | 1.6 ps | |
| none | 1.9 ps | |
| all four (the row) | 15.4 ps | 13 ps |

The shares do not add, since each is a peak-to-peak of an eight-cycle pattern with its own phase.
With no tone at all the pattern is already 1.9 ps (see above), so the receiver and the other blocks
add little of their own. Each of these runs took about 6.5 CPU minutes.

On the repaired line (523f963) the line_bias pin alone gives 29.9 ps at tt (6.6 min), which is most
of the 34.9 ps of the row. Its follower gate now sits at 1600/1625 of vdd, about 27 mV below vdd
at tt, so with vddl near 1.45 V the native follower sits at the edge of saturation, where its drain
passes the tone (by the netlist, vds about 0.35 V against vgs about 0.32 V). The earlier line kept
the gate about 0.1 V below vdd for that reason (failures/line-follower-triode.md). The other
rails have not been rerun on the repaired line.

## Mismatch

`signoff sim signoff/dll.toml spacing --corner tt --samples 20 -j 2` (seeds 1 to 20, the repaired
line, commit d6ea22c) took 74 CPU minutes for the nominal run and the twenty samples. Nineteen
samples gave a figure and one did not:

| figure over the nineteen samples | value |
|---|---|
| worst error_max_ps | 58.9 ps (sample 16) |
| best error_max_ps | 27.7 ps (sample 9) |
| largest sigma of one step over the samples | 23.6 ps |
| largest mean of one step over the samples | 25.7 ps |
| CPU a sample | 2.5 to 5.2 minutes, 3.5 on average |

The summary comes from `python3 -m meas.spacing summary` on the run's folder, as in
`make spacing-300`. The sigma of a step is as large as its mean because the sign of the odd and
even pattern changes from sample to sample. The nominal run in the same job gave 35.7 ps.

Sample 4's search ran out of its 24 reads. Its line delay started 218 ps long at the tt start
point, the first move (with a slope guess of 1.25 D per volt) overshot to 1.89 ns, and the later
moves closed in too slowly. The slope guess is now 2 D per volt, about the tt slope of band 1, and
the search has 32 reads. Sample 4's own deck, rerun with these settings in its folder (same seed),
ended after 13 reads at 36.2 ps in 3.9 CPU minutes. The other samples were not rerun.

`make spacing-300` has not been run. At the CPU of the samples above it would take about
18 CPU hours (nine hours on two cores), and with every nominal corner already at two to five times the
specification's 8 ps it would only confirm the failure.

## Running the benches

| target | what it runs |
|---|---|
| `make spacing CORNER=tt` | spacing bench at one corner, no mismatch |
| `make supply CORNER=tt` | supply bench at one corner |
| `make drift CORNER=tt` | drift bench at one corner |
| `make spacing-300` | 300 mismatch samples of the spacing bench at tt and their summary |
| `make supply-rails SUPPLY_CORNERS=ss` | the tone on the receiver, line_bias, buffer and other pins alone, and on none |

The spacing and supply benches print the CPU minutes of their ngspice run to their log.
