# Measurements

The benches write raw tables into their run folder, and the Python package `meas` turns them into
figures. A bench's post script runs `python3 -m meas.MODULE [DIR]`, where DIR defaults to
`$SIGNOFF_DIR`. Each module prints its figures as `name = number` lines on stdout, and the sign-off
command adds the bench prefix (`line.min_delay_ns`) and holds them to the limits. Diagnostics go to
stderr.

A measurement that cannot be made never prints a figure. A missing file or column, a ragged,
non-numeric or NaN row, time running backwards, too few edges or a missing control-voltage step
makes the module print the reason on stderr and exit with status 1, before any figure is printed.

## Input files

Waveforms come from ngspice `wrdata` with `set wr_singlescale` and `set wr_vecnames`, which gives
one header line of names and one row per time point with the time first. A `let` vector appears
under its own name (`vin`) and a node voltage as `v(node)` or, when written by bare node name, as
the node name. The readers accept `name` and `v(name)` alike. Note that a column name must not
contain spaces, so an expression such as `v(a) - v(b)` has to go through `let` first.
`tests/cases/meas/wrdata_sample.txt` is a real file of this kind.

wrdata prints nine significant digits, so two time points that lie very close together late in a
long run can print alike. The reader keeps the later row of such a pair.

| module | file | columns |
|---|---|---|
| `meas.line` | `line_band0.txt` .. `line_band7.txt` | time, vin, vout, vc |
| `meas.line` | `line_skew0.txt`, `line_skew20.txt` | time, clk, clkb, t4p, t4n, vddl |
| `meas.line` | `line_pdn.txt` | time, ibias (current into the line_bias pin, positive) |
| `meas.loop` | `loop.txt` | time, ref_buf, phase0 .. phase15, preset, ivdd, vdd (vc optional, for the plot) |
| `meas.pdcp` | `pdcp_low.txt`, `pdcp_high.txt` | err_ps, q_fc (plain tables, 21 rows from -20 to +20 ps and 7 from -6 to +6 ps) |
| `meas.sar` | `cmp.txt` | vc_v, code, vdd_v (plain table) |

In the line files vin and vout are differential voltages that cross zero at the edges, and vc is a
staircase from 0.4 to 1.4 V with at least two input rising edges on each step. The input period
must be longer than the longest line delay, because each input edge is paired with the next output
edge. In the loop file ivdd is the current that the IP draws from vdd, positive (the bench writes
`-i(vdd)`).

## Line bench

Each rising zero crossing of vin is paired with the first rising zero crossing of vout after it.
An edge counts only when vc stays within 1 mV while it is in flight. Edges are grouped by vc
rounded to 10 mV, and the last edge of each step gives D(band, vc), so the first edge after a step
can settle. D must fall strictly with vc on every band, and every band must be slower than the one
below it at 0.9 V. The module writes `line_curves.csv` (band, vc_v, delay_ns).

| figure | definition |
|---|---|
| min_delay_ns | smallest D over all bands at vc = 1.4 V |
| max_delay_ns | largest D over all bands at vc = 0.4 V |
| band_overlap_pct | least overlap of adjacent bands, in percent of the 1.0 V control range (see below) |
| tuning_ratio_min | smallest D(0.4 V) / D(1.4 V) over the bands |
| band_step_max | largest D(k+1) / D(k) at vc = 0.9 V over adjacent bands |

For bands k and k+1, we take two spans. On band k it runs from 0.4 V up to the vc where band k
reaches D(k+1, 1.4 V). On band k+1 it runs from the vc where band k+1 reaches D(k, 0.4 V) up to
1.4 V. Both crossings are interpolated linearly in vc between steps, and extrapolated from the end
segment when they fall outside the staircase. The smaller span of the pair, divided by 1.0 V, is
that pair's overlap, and the figure is the minimum over the seven pairs. Two bands that do not
overlap at all give a negative figure, which is clipped at -100. For example, with D = 1.6 ns at
0.4 V and 0.6 ns at 1.4 V on band k, linear in vc, and band k+1 1.25 times slower throughout, the
two spans are 0.85 V and 0.68 V and the overlap is 68 %.

### Leg skew and power-down current

The leg skew of a differential pair of nodes is the time at which the minus leg crosses its mid
level less the time at which the plus leg crosses it, on the same edge of the differential signal.
On a rising edge of t4p - t4n, for example, it is the fall of t4n through vddl/2 less the rise of
t4p through vddl/2. clk and clkb are taken at the middle of clk's swing. Each leg must cross
within 0.5 ns of the differential crossing. The module averages the last two rising and the last
two falling edges of each record, separately.

The bench runs band 1 at vc 0.9 V with a 3 ns clock twice, once as it is and once with clkb's
source 20 ps late. Both legs keep their 50 ohm source and clkbuf_4, so the skew that reaches clk
and clkb is the buffers' own. The clkbuf_4 pair has a rise and fall skew of its own (about
20 ps of opposite sign on the two edges at tt), so every skew is read against the run without
the delay.

| figure | definition |
|---|---|
| leg_skew_in_ps | change of the skew at clk/clkb between the two runs, smaller of the two edge directions; it must lie within 5 ps of 20 ps or the record is refused |
| leg_skew_t4_ps | change of the skew at t4 between the two runs, larger magnitude of the two edge directions |
| pdn_current_ua | mean current into the line_bias pin over the second half of a 200 ns run in which pdn rises at 5 ns with a 20 ns clock running; the means of its two quarters must agree within 10 % |

Five cells (0 to 4) lie between clk and t4, so leg_skew_t4_ps / 20 ps is the fifth power of the
skew gain of one cell. The project row skew_gain holds it to 2 ps, a gain of 0.63 a cell or less.

## Closed loop

All edges are taken at vdd/2, with vdd the median of the vdd column. The loop is released at the
last falling crossing of preset. The reference edges are the rising crossings of ref_buf after
release, and T is their median spacing. Each reference edge r whose window r +- T/2 lies inside the
record gets an error, namely the nearest rising crossing of phase15 within that window minus r.
A positive error means phase[15] is late. At least 40 such edges are needed, and a reference edge
with no phase15 edge in its window is an error. The module writes `loop_errors.csv` (cycle,
time_ns, error_ps).

| figure | definition |
|---|---|
| start_error_ps | magnitude of the error at the first reference edge after release |
| phase_error_ps | magnitude of the mean error over the last 20 reference edges |
| held_cycles | number of trailing consecutive errors within +-15 ps |
| duty_min_pct, duty_max_pct | smallest and largest duty over phase0 .. phase15, each the mean over its last 20 whole cycles (rising edge to rising edge) |
| power_mw | time average of ivdd times vdd over the last 20 whole reference periods |

The power average is weighted by time, because ngspice steps are uneven and cluster around edges.
A negative mean power is treated as a sign error in the deck.

`meas.loop.spacing_errors(edges, period)` serves the spacing bench. It takes the rising-edge times
of phase0 .. phase15 and builds each cycle from a phase0 edge and, for every later phase, its first
edge after the previous phase's one. It returns the 15 adjacent spacing errors against T/16,
averaged over the complete cycles, and the largest magnitude among them. The step from phase15 to
the next phase0 is left out.

## Phase detector and charge pump

Rows are sorted by err_ps. There must be exactly 21 distinct errors from -20 to +20 ps.

| figure | definition |
|---|---|
| sign_errors | rows with a nonzero error whose charge does not have the sign of the error (zero charge counts) |
| min_step_ratio | smallest charge step between adjacent rows, divided by the magnitude of the mean step (q_last - q_first) / 20 |
| gain_fc_per_ps | least-squares slope of charge against error |

A positive error (phase[15] late) must give positive charge. A curve that falls overall gives a
negative min_step_ratio.

## Comparator and SAR

| figure | definition |
|---|---|
| code_error_max | largest abs(code - floor(64 vc / vdd)) over the rows, the ideal code clipped to 0 .. 63 |
| points | number of rows |

Codes must be integers from 0 to 63.

## Loop gain at the lock points

`python3 -m meas.beta CURVES.csv|LINE_DIR MODEL_DIR LOOP_DIR [LOOP_DIR ...]` gives beta = |K_line| I_cp / C
for each loop run folder and prints one CSV row a lock point. The band and fref come from the first
line of the loop run's `command.log`, and the lock vc is the mean of vc over the last ten
reference periods of its `loop.txt`. K_line is the slope at that vc of the parabola through the
three nearest points of the band's curve in `line_curves.csv`, or in the band's own record when
a line run folder is given in its place (for a run whose post refused another band). I_cp is the mean of the static up
and down currents in normal mode, `pump_bN_up.txt` and `pump_bN_dn.txt` of the model bench's run
at the same corner, fitted the same way, and C is `LOOP_CAP_FF` of its `dll_tables.svh`. A lock vc
outside the curve, a curve that rises with vc there or a pump current of the wrong sign is an
error.

## Plots

`python3 -m meas.plots tuning CSV [CSV ...] --out PNG` draws delay against vc, one line per band
and one panel per `line_curves.csv`, titled by the folder name or by one `--label` per file.
`python3 -m meas.plots lock DIR --out PNG` draws the phase error per cycle from `loop_errors.csv`,
and vc against time when `loop.txt` has a vc column. Both give PNGs of 800 by 500 pixels.

## Tests

`python3 -m pytest -q tests` runs the package tests (`tests/test_meas_*.py`). They build synthetic
waveforms with known delays, errors, duties and currents in the wrdata layout, place the worst value
at either end wherever a figure picks a worst, and check that missing, garbled and short inputs fail
on the command line without printing a figure.
