# Detector bench over its CPU budget

The detector bench took 10.7 to 11.7 CPU minutes a corner against a budget of 3. It ran 21
transients of 8.1 ns, one for each error step, and measured the fourth cycle. Every transient
also carried five static pumps, which are only there for the operating points of the mismatch,
dummy and extra-current figures.

Scratch decks at tt with one 8.1 ns transient (build/loop3/pdx) showed where the time went:

| deck | analysis time |
|---|---|
| the bench's circuit | 27.6 s |
| without the five static pumps | 9.9 s |
| without them, with KLU | 8.0 s |

We tried three ways to cut it further.

1. All 21 steps in one transient, with ph made of two pulse trains in series that each slip 2 ps
   a pulse, so the error is held for two cycles and then steps. It failed at tt with "Timestep too
   small" at 31.49 ns (build/loop3/pdcp_tt_a). A scratch copy without any static pump and one with
   a 10 ps print step failed at the same time, and one with a pulse width 0.3 ps shorter failed at
   37.49 ns instead. The failures fall on the falling-edge breakpoints of the slipping pulse trains,
   one double rounding step from the time already reached, so the staircase was dropped.
2. The device bypass option (`.option bypass=1`) cut the transient time by a third, but the
   charges moved by up to 0.28 fC and the tt run read min_step_ratio -3.58 and one wrong sign
   (build/loop3/pdcp_tt_byp). It is not used.
3. A time step of at most 6 ps in place of 4 ps moved the charges by up to 0.005 fC and
   min_step_ratio from 0.737 to 0.702 at tt (build/loop3/pdcp_tt_s6 against pdcp_tt_b).

The bench now keeps one static pump, whose switch inputs are set from sources between the
operating points, uses KLU, and measures the third cycle of a 5.6 ns transient with the reference
starting at 0.1 ns. The third cycle gives the same charges as the fourth to 0.005 fC at tt and ff
(build/loop3/pdcmp_tt, pdcmp_ff). The second cycle does not: its extra charge still comes from the
decision at the first edge after the operating point, which put +0.33 fC at -2 ps
(build/loop3/pdcp_tt_c2). The step is at most 5 ps. The static figures are the same as before to
the printed digits (mismatch 3.44, 0.29 and -0.73 % at tt).

## Staircases

The third-cycle read above still took 3.5 to 3.6 minutes a corner in the CI run of 19142d1, with
28 transients each from its own operating point, and its run-in was not clean near zero error at
ss (doc/failures/pd-flat-zone-ss.md). The bench now runs one transient a side and current, four
in all, with ph slipping 2 ps a cycle against ref as a single pulse train, and reads every cycle
after a run-in of four cycles (two at the high current). That is 30 cycles at the low current
and 12 at the high one, 84 ns in place of 157 ns, and four operating points in place of 28.

A first version built ref and ph as piecewise-linear sources with a point at every edge. It ran at
a 3 ps cap but stopped with "Timestep too small" at 14.1 ns, on a ref edge, with a 4 ps cap
(build/scratch/b/s4.log), like the two pulse trains in series above. A single slipping pulse
train on ph with ref left as it was has run at every cap and corner tried.

The low current's transients are held to a 3 ps cap, which sets almost every time point (10244
rows for 29.6 ns), and the high current's to 5 ps. The static pump still rides through them.
A `.if` around it, dropped with alterparam and reset after the static figures, stopped the parse
of the kit's models with undefined parameters (rrdl, cp1f and others), so it stays.

With seven other simulations on the 8 cores, the staircase deck used 133 s of CPU at tt and 126 s
at ss, where the deck before it (dda9746), run just before on the same machine, used 211 and
166 s (build/scratch/cpu_tt and build/scratch/cpu, ngspice alone under /usr/bin/time). The load
moves such figures by a third between runs (125 and 160 s at ss in pd3_f_ss and pd3_g_ss, which
differ only in the high current's run-in), so only the paired ratios, 0.63 and 0.76, are taken
further. Applied to the 3.5 and 3.6
minutes of the CI run of 19142d1 they give about 2.2 and 2.7 minutes against the budget of 3. The
CI run of 2f58860 then took 2.6, 2.3 and 2.1 minutes at tt, ss and ff, inside the budget.
