# Loop points at 250 MHz over their CPU budget

A loop point may take 10 CPU minutes, line table and search included. At 500 MHz the bench takes
about 6 to 7 minutes, but at 250 MHz it took 12.0, 11.0 and 14.9 minutes at tt, ss and ff in the
last CI run, and the ss point held only 22 cycles against the 25 that we want as margin.

## Where the CPU goes

The tt point at 250 MHz on commit 3475496 (build/signoff/lc_tt250_base, 11.1 CPU minutes) spent
100 s on the line table and search and 554 s in the loop deck. The loop deck has 10,036 time
points for 58 cycles of 4 ns, no rejected point and 4.9 Newton iterations a point. Loading the
devices took 417 s of the 554, factoring 47 s and solving 15 s. The 25 ps step limit sets almost
every point, so the cost is about 11 s a cycle at tt and 15 s at ff, and nothing in the deck that
no row reads is large enough to matter (the biggest static block, the DAC, has 29 devices).

The run length is set by the loop, not by the start error. The error trace at tt shows three
parts. The line bias settles for about eight cycles after the reference starts, and the line's
error keeps growing for three cycles after the release (375, 424, 450 and 458 ps). The pull-in
then runs at up to 45 ps a cycle. Last, the approach overshoots to -20 to -22 ps, because the
sampler's extra current slews vc against the bias lag (loop-limit-cycle-lag.md), and takes about
eight cycles to come back within 15 ps. Scratch decks made from the bench's deck (band 5, tt)
locked at the same edge whatever we changed at the start:

| change | run | start error | first held edge |
|---|---|---|---|
| none (code 27, 6 cycles of preset) | build/signoff/lc_tt250_base | 375 ps | 31 |
| 4 cycles of preset | build/scratch/tt250_s4 | 179 ps | 31 |
| code 28, 8 cycles of preset | build/scratch/tt250_c28 | 198 ps | 29 |
| boost until the first late and early decisions, as dll_ctrl's ACQUIRE state does (a second synchroniser flop, two flops and a nand2 from the kit) | build/scratch/tt250_boost | 375 ps | 33 |

The boosted pull-in reached zero ten cycles sooner but rang to -99 ps, so boost is not used in
the bench. A run that stops once enough cycles are held was not used either, because
held_cycles would then read the bench's own stop rule.

## What was changed

- The band search now runs on a table of codes 25 to 27 (three levels a band are the least the
  table reader accepts, and the search reads code 26 alone), and the start code on codes 23 to
  29 of the band found. At tt the table and search took 73 s in place of 100 s, with more
  load on the machine (build/signoff/lc_tt250), and the search found the same band at every
  corner.
- At 250 MHz the preset runs 8 cycles, so the line has settled at the release, and the start
  estimate adds 6.5 % of the period. The loop's line was then later than the table by 7.4 % (tt),
  6.1 % (ss) and 7.8 % (ff) of the period. The code comes nearer 150 ps where the DAC step
  allows it. The ss point starts 154 ps late in place of 296 ps and holds 26 cycles in place of
  22 with the same 58 cycles in all (8 and 50 in place of 6 and 52).

| corner | band, code | start error | held | CPU | run |
|---|---|---|---|---|---|
| tt | 5, 28 | 198.1 ps | 28 | 12.9 min | build/signoff/lc_tt250 |
| ss | 4, 29 | 153.9 ps | 26 | 12.0 min | build/signoff/lc_ss250_x |
| ff | 7, 27 | 441.2 ps | 28 | 14.3 min | build/signoff/lc_ff250_x |

CPU times on this machine moved by up to 30 % with the load of other runs. The tt loop deck took
554 s of analysis in the first run and 717 s in the last, for the same 10,036 time points and
48,900 iterations, so the counts are the firmer figures. At equal load the cut is the line table
(about 40 s a point at 250 MHz and 15 s at 500 MHz), and the run length stays at 58 cycles.

## Earlier attempts

At tt and 250 MHz unless named, on older loops:

| change | run | CPU | result |
|---|---|---|---|
| 4 settling cycles, 44 after the release (from 8 and 60), 2 pF | build/loop3/tt_250_a | 11.8 min | the first edge after the release read 104 ps and the next 451 ps, the line had not started; held 2 |
| as above with a 40 ps step | build/loop3/tt_250_s40 | 10.9 min | 1,164 rejected points, held 2 |
| as above with reltol 3e-3 | build/loop3/tt_250_r3 | 11.3 min | same error trace, held 2 |
| 6 settling cycles, 40 after, 3 pF, full line table | build/loop3/tt_250_b | 11.5 min | held 17 |
| the same with the table at codes 23 to 29 | build/loop3/tt_250_c | 10.1 min | held 17, same trace |
| 48 cycles after the release | build/loop3/tt_250_f | 10.3 min | held 25 |
| 4.5 pF loop capacitor, 48 cycles after | build/loop3/tt_250_g | 10.4 min | held 22, ss held 18 (build/loop3/ss_250_g) |
| 52 cycles after the release | build/loop3/tt_250_h | 12.3 min | held 26, ss held 22 |

## Stored vectors, run length and step

This round looked again at what the tt point at 250 MHz pays for, with the ngspice counts
that the deck prints (`rusage all`). The run on the bench of c620a49 (build/signoff/b_loop_tt250,
12.2 CPU minutes) spent 671 s in the loop transient: 508 s loading the devices, 62 s factoring,
19 s solving, 18 s in the truncation error, and 64 s on the rest, most of it storing all 8,413
vectors at every time point. The preset phase holds 1,429 of the 9,864 time points of the new
run, so about 15 % of the transient.

| change | run | time points | iterations | figures | taken |
|---|---|---|---|---|---|
| none | build/signoff/b_loop_tt250 | 10,036 | 48,853 | 198.1 ps, 2.66 ps, held 28 | |
| store only the 21 vectors that meas.loop reads, and 49 cycles after the release | build/signoff/a_loop_tt250 | 9,864 | 48,013 | every error the same to the printed 0.001 ps, 2.71 ps, held 27 | yes |
| stored vectors only, 50 cycles, ngspice run by hand without the kit's compatibility mode | scratch/loop/save | 10,036 | 48,848 | 197.8 ps, 2.66 ps, held 28 | |
| as the last, with a 30 ps step cap | scratch/loop/save30 | 8,567, 27 rejected | 43,349 | 198.4 ps, 3.95 ps, held 26 | no |
| as a_loop_tt250, Gear in place of trap, run by hand | scratch/loop/gear | 12,160, 1,662 rejected | 56,345 | 212.0 ps, 4.14 ps, held 28 | no |

Storing only what is read left every time point and iteration as it was and cut the rest from
64 s to 38 s. The 30 ps step cut the iterations by 11 %, but the locked error then swung between
-0.1 and -10.9 ps with a period of about ten cycles, where the 25 ps run dithers between -1.3 and
-4.0 ps, so the step is still part of the result. Gear rejected 1,662 time points, needed 17 %
more iterations than trap and moved the start and static errors.

The run is as long as the latest lock needs. At ss the error is within 15 ps from the 25th edge
after the release, so 49 cycles hold 25, the row's 20 and five more. At tt every error of the 49
cycles is the same as with 50, and one cycle fewer is held.

| corner | before | held | CPU | after | held | CPU |
|---|---|---|---|---|---|---|
| tt | build/signoff/b_loop_tt250 | 28 | 12.2 min | build/signoff/a_loop_tt250 | 27 | 11.4 min |
| ss | build/signoff/lc_ss250_x | 26 | 12.0 min | build/signoff/a_loop_ss250 | 25 | 10.9 min |
| ff | build/signoff/lc_ff250_x | 28 | 14.3 min | build/signoff/a_loop_ff250 | 27 | 15.5 min |

The ss and ff before runs are the previous round's, on the same bench. The start errors are as
before (198.1, 153.9 and 441.2 ps), the static errors 2.71, 4.95 and 2.30 ps against 2.7, 4.7 and
2.4 ps, because the 20-cycle mean now ends a cycle earlier, and the duties and powers are the
same to 0.01. The ff run shared the machine with more runs than the others (12.1 ms a device load
against 10.1 ms at ss), and its counts fell as at tt, by one cycle of time points (9,892 against
10,064) and 5.55 iterations a point as before. The tt point at 500 MHz on the new deck
(build/signoff/a_loop_tt500) gave the same 4,826 time points and the same figures as before
(171.7 ps, 3.7 ps, 33 held, 9.27 mW).

Open. About 32 edges to lock and 25 held cycles at 11 to 15 s a cycle put the three points at 250
MHz at 10.9 to 15.5 CPU minutes on this shared machine, above the 10 that a point may take. The lock comes at about the
same edge whatever the start error, and the DAC step at band 5 is about 250 ps at tt, so a code
nearer 100 ps is not there to choose. Shorter runs need a faster approach without the -20 ps
overshoot, which belongs to the pump's extra current and the bias lag, or a cheaper device
evaluation.

The 49-cycle run was not kept. With the pump at a sixth of ipump (cp-headroom.md, third attempt)
the tt and ff points at 250 MHz hold 24 and 23 of 50 cycles (build/signoff/p4_loop_tt250,
build/signoff/p3_loop_ff250), so a cycle fewer would leave too little over the row's 20. The bench
runs 50 cycles after the release again, with the stored vectors cut as above.

## Counts in the CI run of dda9746

The counts below are from the logs of that run's loop points (ngspice's `rusage all`) and from
the time column of each loop.txt. The table and search time runs from the bench's start to the
loop deck.

| point | time points | at the 25 ps cap | shorter | rejected | before the release | iterations a point | operating point | table and search | loop deck |
|---|---|---|---|---|---|---|---|---|---|
| tt, 250 MHz, 64 cycles | 12,451 | 10,945 | 1,505 | 0 | 1,428 | 4.92 | 13 s | 50 s | 484 s |
| ss, 250 MHz, 72 cycles | 13,827 | 12,183 | 1,643 | 6 | 1,428 | 4.57 | 9 s | 33 s | 515 s |
| ff, 250 MHz, 56 cycles | 11,100 | 8,879 | 2,220 | 33 | 1,433 | 5.76 | 46 s | 69 s | 548 s |

Device loading is 80 % of the loop deck. The 25 ps cap sets 80 to 88 % of the steps, and at tt
and ss nearly every shorter step lies within a twentieth of a period of a reference edge (1,529
of 2,220 at ff). The reference's PWL corners are breakpoints, after which ngspice cuts the step
to a tenth and starts again at first order, so at tt they cost 891 points more than a flat 25 ps
grid (7 %). A reference without breakpoints would move every time point near the edges and the
figures with it, so it was not tried. The 8 cycles of preset before the release take 11 % of the
points, and they set the start error (4 cycles moved it from 375 to 179 ps in
build/scratch/tt250_s4, above). Every cycle after the release counts for held_cycles, which is
read back from the end of the run, so a shorter run lowers that figure one for one.

What could be cut without moving a figure is the operating point at ff. There, dynamic and true
gmin stepping both fail before source stepping converges (5,561 iterations). With
`.option gminsteps=0` at ff only, source stepping starts at once. An `op` of the ff 250 MHz deck
gave all 6,662 node voltages and branch currents the same to the last bit as with gmin stepping
(build/scratch/optest, 80 s against 148 s of CPU). In the loop run at ff and 250 MHz
(build/signoff/k_loop_ff250) the operating point took 2,514 iterations and 21.0 s against 46.0 s,
and the 1,433 time points up to the release are the same to the last bit as in the CI run. At tt
and ss dynamic gmin stepping converges, and the option is not used there.

## Boost counts of the present line

The boost counts read again on the present line (loop-boost-counts-run-length.md) are 40 cycles
at every corner at 250 MHz, and at ss the loop comes within 15 ps only five cycles after boost
ends. The run after the release is now boost and 30 cycles, 70 at every 250 MHz point, against
64, 72 and 56 at tt, ss and ff before. These runs shared the 8 cores with four to six other
simulations:

| point | run | cycles after the release | time points | iterations | operating point | CPU | held | start error | static error |
|---|---|---|---|---|---|---|---|---|---|
| tt | CI run of dda9746 | 64 | 12,451 | 61,227 | 13 s | 8.9 min | 28 | 391.7 ps | 3.96 ps |
| tt | build/signoff/m_loop_tt250 | 70 | 13,483 | 66,240 | 16 s | 10.9 min | 34 | 391.7 ps | 4.09 ps |
| ss | CI run of dda9746 | 72 | 13,827 | 63,167 | 9 s | 9.1 min | 26 | 291.4 ps | 2.01 ps |
| ss | build/signoff/k_loop_ss250 | 64 | 12,451 | 56,940 | 9 s | 8.5 min | **19** | 291.4 ps | 3.46 ps |
| ss | build/signoff/m_loop_ss250 | 70 | 13,483 | 61,591 | 8 s | 9.6 min | 25 | 291.4 ps | 2.04 ps |
| ff | CI run of dda9746 | 56 | 11,100 | 63,972 | 46 s | 10.2 min | 32 | 439.8 ps | 1.72 ps |
| ff | build/signoff/k_loop_ff250 | 70 | 13,509 | 77,697 | 21 s | 11.7 min | 46 | 439.8 ps | 1.25 ps |

The CPU is what the bench reports. The shared machine took 3 to 13 % longer an iteration than
the CI run (8.7 against 7.7 ms at tt), so the counts are the firmer figures. Scaled by the number
of cycles, and at ff less the 25 s saved on the operating point, the three points would take
about 9.6, 8.9 and 12.0 minutes in a CI run like that of dda9746. The duties and powers are the same to 0.01 % and 0.01 mW as in the CI run.

Open. The points at 250 MHz are still over their 10 minutes at tt and ff on the shared machine,
and by the estimate above the ff point would be in a CI run too. What is left to cut moves a figure: the run's length (held_cycles), the run-in (the
start error), the step cap (the locked error, 30 ps above) or the reference's breakpoints (every
edge's time points). A faster approach at ss, without the -32 ps overshoot and its slow tail,
would let the run end sooner at every corner.
