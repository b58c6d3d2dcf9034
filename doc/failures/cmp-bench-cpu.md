# Comparator bench over its CPU budget

The comparator bench has a budget of 2 CPU minutes a corner, and in the CI run of a7d7632 it
took 6.7 to 8.0. It runs 45 points of vc with six trials each, and every trial is a transient of
its own from the operating point, so the bench is 270 transients of 3.5 ns. A single trial at tt
(scratch copy of the tt deck, vc at 0.9 V) took 1.3 s of transient analysis for 364 time points
and 3 Newton iterations a point. Reading the deck takes about 1.4 s once, and each trial's
operating point about 25 iterations, so the cost is the length of the transients.

The strobe edge comes at 0.5 ns, and the result was read at 3.5 ns. A scratch copy of the deck
that also measured, for each trial, when the selected latch split by vdd/2 and when `out` last
crossed vdd/2 gave these times over all 270 trials:

| corner | latest latch decision | latest output edge |
|---|---|---|
| tt | 1.39 ns | 1.77 ns |
| ss | 1.55 ns | 1.96 ns |

So nothing moves after about 2 ns, and the bench now reads at 2.5 ns. The time points up to
2.5 ns are the same as before, because the step cap stays at 10 ps, so each trial decides exactly
as it did. The trials of the first point still run to 3.5 ns, because static_power_uw is taken at
the end of the last of them.

| corner | before | CPU | after | CPU |
|---|---|---|---|---|
| tt | b_cmp_tt | 5.3 min | c_cmp_tt | 3.6 min |
| ss | b_cmp_ss | 5.0 min | c_cmp_ss | 3.7 min |
| ff | b_cmp_ff | 5.3 min | c_cmp_ff | 3.6 min |

All runs are `signoff sim signoff/dll.toml cmp --corner C -j 1` on the schematic, with their run
folders under build/signoff, on a machine where other simulations ran. Every corner gave the same
code at each of the 45 points (cmp.txt compared line by line), code_error_max 1, no undecided
strobe, and the same kickback_max_mv (0.105, 0.078 and 0.116 mV) and static_power_uw (57.9, 40.8
and 49.3 uW at tt, ss and ff).

We did not move the strobe earlier than 0.5 ns. That shifts every time point, so the trials at
the three points that sit exactly on a code edge (0.45, 0.9 and 1.35 V) could decide the other
way, and it would save only another tenth.

Open. The bench is still above its 2 minutes a corner. Fewer points would cut it further, but the
row covers 0.35 to 1.45 V, and the 25 mV grid is already less than one LSB (28 mV at 1.8 V).

## Operating points of the trials

Each of the 270 trials starts its transient from its own operating point. At tt, plain Newton
converges on every trial but the first, while at ss and ff it fails on every trial before dynamic
gmin stepping converges (270 notes each in the CI run of dda9746, against one at tt). Skipping the
plain Newton with `.option noopiter` was tried on the sign-off decks of that CI run, run by hand
one at a time next to other simulations (build/scratch/cmpop):

| corner | as now | with noopiter | figures |
|---|---|---|---|
| tt | 87.0 s | 97.2 s | the same codes and kickback, static_power_uw 45.0644 against 45.0649 uW |
| ss | 105.9 s | 99.0 s | the same to the printed digit |
| ff | 143.9 s | 132.9 s | the same to the printed digit |

The deck is the same at every corner, so the option would cost tt 10 s and move its static power
in the fifth digit to save 7 and 11 s at ss and ff. It was not taken. In the CI run of dda9746 the
bench took 1.5, 1.6 and 2.0 minutes at tt, ss and ff.
