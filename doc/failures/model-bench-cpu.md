# Model and agreement benches over their CPU budget

CI gives the model bench 6 CPU minutes a corner and the agreement bench 10. On the repaired line
the model bench took 7.6, 6.6 and 9.0 minutes at tt, ss and ff (model_tt2, model_ss1, model_ff1)
and the agreement bench 10.9, 7.7 and 12.1 (agree_tt2, agree_ss1, agree_ff2), from
`/usr/bin/time` around `signoff sim`.

What was tried, with its effect:

| change | effect | taken |
|---|---|---|
| line table points stop 5 % and 0.1 ns past the previous arrival, not 25 % and 0.2 ns | whole table at tt 194 to 178 s, delays unchanged | yes |
| line table with reltol 6e-3, trtol 3, bypass, Gear or without noopiter (bands 0 and 7 at tt) | 8 to 23 % faster for delay errors of 0.8 to 3.6 %, or slower | no |
| detector deck with a 20 ps step cap in place of 10 ps | half the CPU, pulse gains a third higher | no |
| cold starts every 10 MHz in place of 5 MHz | 55 to 30 cold starts, about 10 s at tt, same figures at tt | yes |
| agreement step at cycle 36 and end at 66, not 45 and 90 | agreement at tt 13.6 to 10.9 minutes | yes |
| table levels 0.82 and 1.15 V dropped (from the tt table, not run) | 18 % of the line table, model curve within 0.3 % but its slope up to 7 % off near the top of band 0 | no |
| agreement line table on bands 0 and 1, then each band the model's search reaches | table at tt 66 to 30 s, figures exactly the same (lc_agr_tt_base, lc_agr_tt) | yes |
| agreement released at cycle 4 and stepped at 32 (same 28 cycles between) | four cycles less, but at ff the loop still rang at the step and the figures moved to 39.5 % and 0.058 (lc_agr_ff) | no |

The rest of the model bench is the line table at the corner (148 s at tt, 240 s at ff), the
detector deck (71 to 86 s), the line table at the other temperature for the relock bands (41 to
87 s) and the pump, DAC and bias decks (about 90 s together). The agreement bench spends about 3
minutes on the same block decks and 4 to 9 minutes on the transistor loop.

Open. Each remaining cut moves the model's parameters, and we did not take one without a run that
shows the figures stay where they are.

## Wall time with both workers busy

CI runs the agreement bench at ff for the longest time of any run, and the fault on the pump's
down leg runs the model bench twice in a row, so we also cut the wall time of one run. Each bench
runs two decks at a time, but the old order left a worker idle for long stretches. At tt the model
bench ran the line table (157 s) on one worker and the pump, detector, DAC and bias decks (198 s)
on the other. The line table at the other temperatures (85 s) then ran alone, and the model's runs
(49 s) came last. The agreement bench at ff ran its line table on bands 0 and 1 (53 s) and waited
four minutes for the other decks before the search asked for band 2 and the transistor loop could
start, 5.0 minutes into a 16.3 minute run (a_model_tt, a_agreement_ff).

The benches now hand their decks and model runs to a queue that starts each one as soon as a
worker is free and its inputs are in (model/jobs.py):

- The relock plan is made first on a model of the line table and the DAC alone, and the line table
  at the other temperatures starts on its bands beside the remaining block decks. The plan made
  later on the full model decides, and its bands are measured if the first plan missed them.
- The cold starts and the bandwidth runs start on the corner-temperature build as soon as the
  blocks are in, while the other temperatures are still running.
- The agreement bench runs the DAC beside its line table, grows the table as the first search on
  the line table and the DAC asks, and starts the transistor loop on that search's band and code.
  The full search later stops and reruns the loop if it picks another band or code. At ff the loop
  now starts 79 s into the run.
- The agreement loop deck saves only the four vectors it reads. Its time points and iterations are
  unchanged (8,136 and 49,421 at ff), and it needs 1.07 GB in place of 1.32 GB.

Every figure stayed exactly the same, and the first plan and search picked the same bands and codes
as the full ones at every corner. Runs are `signoff sim signoff/dll.toml BENCH --corner C -j 1`
under `/usr/bin/time`, before on commit c620a49 (build/signoff/a_BENCH_C) and after on commit
9b52455, or 79024d2 for the agreement bench at ss and the model bench at ss and ff, which only drops
unused imports (build/signoff/c_BENCH_C). Four to six other simulations shared the eight cores.

| bench | corner | run | relock_cycles | cold_start_cycles | false_locks | bandwidth_fraction | step_bandwidth_fraction | CPU | wall |
|---|---|---|---|---|---|---|---|---|---|
| model | tt | a_model_tt | 34 | 273 | 0 | 0.157885 | 0.0379253 | 8.6 min | 5.6 min |
| model | tt | c_model_tt | 34 | 273 | 0 | 0.157885 | 0.0379253 | 8.1 min | 4.2 min |
| model | ss | a_model_ss | 85 | 242 | 0 | 0.133152 | 0.055846 | 8.2 min | 4.8 min |
| model | ss | c_model_ss | 85 | 242 | 0 | 0.133152 | 0.055846 | 7.3 min | 4.0 min |
| model | ff | a_model_ff | 26 | 336 | 0 | 0.213716 | 0.0467279 | 10.8 min | 6.2 min |
| model | ff | c_model_ff | 26 | 336 | 0 | 0.213716 | 0.0467279 | 9.8 min | 5.4 min |

| bench | corner | run | vc_error_pct | bandwidth_fraction | CPU | wall |
|---|---|---|---|---|---|---|
| agreement | tt | a_agreement_tt | 26.25 | 0.0365108 | 11.6 min | 11.2 min |
| agreement | tt | c_agreement_tt | 26.25 | 0.0365108 | 13.5 min | 10.3 min |
| agreement | ss | a_agreement_ss | 61.5762 | 0.0596125 | 8.9 min | 8.3 min |
| agreement | ss | c_agreement_ss | 61.5762 | 0.0596125 | 8.7 min | 5.5 min |
| agreement | ff | a_agreement_ff | 32.7084 | 0.0619525 | 16.8 min | 16.3 min |
| agreement | ff | c_agreement_ff | 32.7084 | 0.0619525 | 14.9 min | 11.2 min |

The CPU moved both ways, although every deck and its iteration count stayed the same. The
transistor loop at tt took 464 s before and 567 s after for the same 32,623 iterations, and at ff
674 s before and 596 s after for the same 49,421, so these differences come from the load of the
other simulations on the machine and are neither a saving nor a cost. The loop now runs beside the
detector, pump and bias decks, which also slows it a little.

Two other cuts were measured and not taken. A line table split into two decks of four bands
(b_model_tt, commit 32e9971) kept the figures but cost about 9 s of reading the models for each extra deck and ran
each half slower beside the other, so the model bench at tt took 302 s and 9.4 CPU minutes. A
detector deck that saves only its six vectors wrote the same files but took 78 s in place of 73 s
(build/scratch/det), because vectors cost little on a deck of this size.

Open. The model bench still takes more than 4 minutes (254, 242 and 321 s at tt, ss and ff), because
the line table at the corner and the line table at the other temperatures follow each other (157 and
75 s at tt, 247 and 59 s at ff) while the other worker has run out of decks. Splitting the line
table at ff, or the line table at the other temperature by band, would shorten that path for about 9
s of CPU a deck, and was not run. The agreement bench at ff misses 11 minutes by 0.2, and it is set
by the transistor loop itself (596 s), whose time step cannot change without moving its figures
(agreement-time-step.md).

## The present line

In the CI run of dda9746 the model bench took 6.8, 5.5 and 7.4 CPU minutes at tt, ss and ff. Those
runs took some decks from the cache (bands 0 to 4 at tt, 0 and 2 at ss and 2 and 6 at ff from the
drift bench, and the DAC deck from the agreement bench), so we ran the bench again on its own with
an empty cache, before and after the change below. About six other simulations of the project
shared the eight cores the whole time, and the same deck took 33 s in one run and 54 s in another,
so a single figure moves by several percent from run to run.

Where the time goes, in seconds of each deck (from its files, one deck at a time):

| step | b_model_tt | m3_model_tt | m3_model_ss | b_model_ff | m3_model_ff |
|---|---|---|---|---|---|
| line table at the corner, a deck a band, 11 levels | 156 | 168 | 172 | 203 | 206 |
| DAC deck | 10 | 10 | 9 | 16 | 15 |
| detector deck, three ramps of 32 ns | 69 | 75 | 72 | 88 | 78 |
| pump deck, 72 DC sweeps and an ac point | 46 | 44 | 33 | 62 | 61 |
| bias deck | 28 | 28 | 20 | 32 | 30 |
| line table at the other temperatures | 124 | 74 | 36 | 54 | 33 |
| model builds and Icarus runs | 36 | 32 | 30 | 29 | 27 |
| whole run | 469 | 431 | 373 | 484 | 450 |

ngspice takes about 93 % of the run. Reading the corner's models costs little (0.2 s for a
one-transistor deck with the same header), so fewer, larger decks would not save anything. The
time lies in the transients themselves.

The one waste was the first relock plan. It ran on the line table and the DAC alone and started
the line table at the other temperatures on its bands, so that with two workers the table could run
beside the other decks. The bench now runs one deck at a time, so this gained nothing, and at tt
the first plan picked bands 1 and 4 where the full plan picks 0 and 4. Band 1 was then measured at
-13 and 67 C in vain, and band 0 in two more decks. The table at the other temperatures now waits
for the full plan and runs in one deck. At ss and ff the first plan had been right.

| run | commit | relock_cycles | cold_start_cycles | false_locks | bandwidth_fraction | step_bandwidth_fraction | unlocked_starts | assertions | cpu_minutes |
|---|---|---|---|---|---|---|---|---|---|
| b_model_tt | dda9746 | 31 | 251 | 0 | 0.029004 | 0.032495 | 1 | 0 | 7.79 |
| m3_model_tt | f26425d | 31 | 251 | 0 | 0.029004 | 0.032495 | 1 | 0 | 7.17 |
| m3_model_ss | f26425d | 33 | 277 | 0 | 0.015991 | 0.025587 | 0 | 0 | 6.21 |
| b_model_ff | dda9746 | 30 | 312 | 0 | 0.040854 | 0.030256 | 0 | 2 | 8.04 |
| m3_model_ff | f26425d | 30 | 312 | 0 | 0.040854 | 0.030256 | 0 | 0 | 7.48 |

The dll_tables.svh of both tt runs are the same to the last digit, and those of the m3 runs are
the same as those of the CI run of dda9746 at every corner. The two assertions at ff came from the
bandwidth points at 0.3 V, which f26425d moves to the table's first level (doc/model.md). At ff
the cut changes no deck, and the 0.6 minute between b_model_ff and m3_model_ff is the load on the
machine.

Open. The line table at the corner alone takes 2.6 to 3.4 minutes, and the detector, pump and bias
decks another 2.1 to 3.0, so the 6 minutes of the budget cannot be reached without fewer points or
looser decks, and the earlier cuts above show that those move the delays and the pulse gains. In
CI the bench takes some decks that the drift and agreement benches have run, but which bench pays
for a shared deck depends on which one reaches it first.
