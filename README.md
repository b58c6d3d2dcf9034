# 16-phase delay-locked loop for SKY130

This IP takes a differential reference of 250 to 500 MHz and gives 16 buffered phases spaced T/16
to the sampling clock drivers of a time-interleaved ADC, on SKY130 at 1.8 V (1.71 to 1.89 V, -40 to
125 C). Seventeen current-starved differential cells span one reference period. A pulse generator on the
rising edges of the replica reference buffer and phase[15] drives a charge pump that locks the
360-degree edge to the reference edge, with a minimum pulse on both sides so there is no dead zone,
and a master-slave clocked-inverter sampler gives the sign of the error (pd_late) to the logic. A 3-bit band bank sets the coarse range, and a 6-bit R-2R DAC with a
clocked comparator presets and digitises the control voltage. Every analog block is a hand-written
SPICE subcircuit on the kit's devices. The control logic, the real-number model and the drawn delay
line come next (see signoff/pending).

## Block diagram

```
 refp/refn ─► ref_receiver ─► clk/clkb ─┬─► delay_line (cell 0 .. cell 16, on vddl) ─► t1..t16 ─► phase_buffer x16 ─► phase[15:0]
                                        │        ▲ vbn, vbp, vddl          │ t0                       │ phase[15]   │ phase[11]
                                        │        │                         ▼                          ▼             ▼
                                        │   line_bias ◄── vc, band    phase_buffer ─► ref_buf ─► sampler (det)  sampler (coarse) ─► coarse_q
                                        │        │ ipump                                    │              │
                                        │        ▼                                          ▼              ▼ pd_late
                                        │   charge_pump ◄──────────── up/dn ◄──────── pulse_gen ◄─ ref_buf, phase[15]
                                        │        │ vc (2 pF MIM)
                                        │        ├──► vc_comparator ◄── vdac ◄── vc_dac (preset switch onto vc)
                                        ├─► divider (TSPC /8) ─► clk_div
                                        └─► ref_monitor ─► ref_lost
```

dll_core (circuits/dll_core.spice) wires the blocks as drawn. phase[k] is the buffered output of
cell k+1, and ref_buf is a replica phase buffer on the line input t0, so the buffer delay cancels
in the detector. The design notes are in doc/, starting with doc/delay_line.md.

## Results

Every figure below comes from the schematic (kit devices with junction areas and estimated wire
loads), in the run named beside it. Rows of the specification that are not listed here are not
measured yet and stand on signoff/pending.

The runs are `.ci/run` on a clean clone of commit 2d9bb31, which runs `signoff run
signoff/dll.toml` (bench and, where set, fref named in each row), and `make line-k27` for the 27 C
record. The same figures came out of an earlier development run of the sign-off on these circuits.
Corners: tt is 1.8 V and 27 C, ss is 1.71 V and 125 C, ff is 1.89 V and -40 C.

| row | limit | tt | ss | ff | run |
|---|---|---|---|---|---|
| range_500mhz, shortest line delay at vc 1.4 V | 2.0 ns or less | 1.46 ns | 1.98 ns | 1.04 ns | line |
| range_250mhz, longest line delay at vc 0.4 V | 4.0 ns or more | 9.29 ns | 10.56 ns | 6.95 ns | line |
| band_overlap | 10 % or more | 70.9 % | 72.4 % | 75.3 % | line |
| lock_typical, cycles held within 15 ps at 500 MHz | 20 or more | 138 | | | loop |
| lock_corners at 500 MHz | 20 or more | 138 | 0 | not yet read | loop, fref 500e6 |
| lock_corners at 250 MHz | 20 or more | 2 | 66 | not yet read | loop, fref 250e6 |
| lock_start_error | 100 ps or more | 348 ps | 389 ps | not yet read | loop |
| static_phase_error | 15 ps or less | 5.0 ps | 158.7 ps | not yet read | loop |
| duty_low | 47.5 % or more | 49.08 % | 49.23 % | not yet read | loop |
| duty_high | 52.5 % or less | 50.05 % | 50.20 % | not yet read | loop |
| power, in lock at 500 MHz | 10 mW or less | 7.20 mW | | | loop |
| pd_sign (project row, R8) | 0 | 0 | 4 | 5 | pdcp |
| pd_no_flat_zone (project row, R8) | 0.25 or more | 0.94 | 0.95 | 0.85 | pdcp |
| sar_code (project row, R7) | 1 LSB or less | 1 | 1 | 1 | cmp |

At 27 C the line gives k27 = 1.96 (band 0 at 0.73 V, ss 1.71 V over ff 1.89 V), which is why the
band bank has decoded geometric legs. The 27 C band span of 2.3 to 2.6 is short of the 1.6 k27
that full coverage needs, and the ss27 run's own post failed on a flat curve top
(doc/delay_line.md). Phase spacing, supply jitter, drift, the model's rows and the logic's rows
have no bench yet. The loop at ss and 500 MHz does not lock because band 0 only reaches 1.98 ns
at the top of the control range, where the line's gain is nearly zero. At 250 MHz and tt the loop
settles 15 to 35 ps early and scatters by about 15 ps from cycle to cycle. Each open point is on
signoff/pending with its reason.

![lock transient at tt](doc/plots/lock_tt.png)

![tuning curves](doc/plots/tuning_corners.png)

## Running it

Setup (Python packages for the measurement code, plots and tests) and the main job, the closed
loop at tt with its lock-transient plot:

    make setup && make loop

The tests of the measurement code:

    make test

`make line` runs the tuning curves at tt, ss and ff with their plot, `make line-k27` records the
27 C curves at ss 1.71 V and ff 1.89 V with k27, `make pdcp` and `make cmp` run the detector and
comparator benches at tt, and `make ci` runs the tests and the whole sign-off as CI does.

## Required tools

- `signoff`, the project's sign-off command (`signoff help`). CI runs `signoff run` on every
  configuration in signoff/. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed is on signoff/pending, which CI prints.
- ngspice 45 with the SKY130 kit under $PDK_ROOT (sky130A).
- Python 3.11 with the packages in requirements.txt.

## Layout of the project

| folder | content |
|---|---|
| circuits/ | one subcircuit a block, dll_core and delay_line as parents |
| benches/ | ngspice decks, and the loop bench's script |
| meas/ | measurement code that turns bench output into figures |
| tests/ | tests of the measurement code (tests/cases holds inputs the project wrote) |
| signoff/ | dll.toml, the locked limits and the pending list |
| doc/ | design notes, the design review, measurement definitions and design failures |
