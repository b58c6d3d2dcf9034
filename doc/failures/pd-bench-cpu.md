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
