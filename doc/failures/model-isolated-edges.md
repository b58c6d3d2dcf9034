# Line delay of isolated edges against a running line

The line table, like the line bench, times one edge from a settled operating point. A scratch
deck of the whole line at tt, band 0 and vc 0.9 V, clocked continuously at 562 MHz for 45 ns, gave
1.881 ns once settled (after about 25 ns) against 1.782 ns for an isolated edge. vddl fell from
1.456 to 1.371 V under the switching current, and vbp followed it.

The model therefore puts the lock vc at the top of the reference range lower than the transistor
loop does, where the line's gain is higher. This is still open: a table taken on a running line
would need a continuous clock at each point and about 25 ns to settle, over ten times the CPU of
the isolated edges. The agreement bench measures what the difference costs.

On the repaired line the agreement bench at tt (agree_tt2, commit 97d66cc) preset both loops to
code 29 in band 1. Before the step the transistors sat at 0.850 V and the model at 0.805 V, 44 mV
apart, and the transistors' settled change after the 50 ps step was -17.3 mV against the model's
-14.2 mV. vc_error_pct came to 48.8 % (54.1 % in the 90-cycle run agree_tt1 at commit 3411c3b).

The model bench's own bias deck shows the same thing on the short line. Its edges in band 0 at
0.80 V, clocked at 500 MHz for 10 ns before the vc step, take 1680, 2120 and 1272 ps at tt, ss and
ff (model_tt2, model_ss1, model_ff1), against 1638, 2053 and 1247 ps for the isolated edges of
the same run's line table at that level, 2.6, 3.3 and 2.0 % longer, and still growing when the
step comes. A table taken on a running line at the reference, or a correction for the running
rail fitted from such a deck, would move the model's lock points towards the transistors'. Neither
is built, and either changes every model figure, so it needs its own runs at the three corners.

## The line in the core is slower still

The running line alone does not account for the whole gap. At tt in band 1 with vc held at
0.8454 V (the level of code 30), scratch decks under build/scratch gave these delays from t0 to t16,
all on the whole line with its phase buffers and loads, clocked at 500 MHz:

| deck | clock into the line | t0 to t16 |
|---|---|---|
| run_tt_full_1_0.84544_2.0_40p1, first edge | kit clkbuf_4 from 50 ohm, 80 ps edges | 1809.6 ps (isolated) |
| the same, settled | the same | 1848 ps |
| run_tt_full_1_0.84544_2.0_40p11 | ref_receiver from the loop bench's 50 ohm, 1 pF source | 1953 ps after about 35 ns |
| p2_nodiv | dll_core without its divider, preset, pump off, 10 ps cap | 1961 ps |
| preset_tt10 and p2_div | dll_core as drawn, preset, pump off, 10 ps cap | 1976.7 and 1980.2 ps in turn |

The receiver's outputs reach only 1.60 V, rise in 155 ps and fall in 100 ps (10 to 90 %), and clk
crosses clkb 19 ps early. The cells' common-mode trims take that into every stage, and the line
runs 5.7 % slower than when the same line is clocked from kit buffers. It also needs about 35 ns to
settle, against 6 ns on kit buffers. The divider's load on clk adds 18 ps and a 3.5 ps alternation
(doc/failures/loop-period-two-ripple.md). In all, at this point the line in the core runs 9 % slower
than the model's table of isolated edges, and phase[15] comes another 20 ps after ref_buf because
t16 drives the dummy cell while t0 drives a counted one.

A table that follows all of this must be taken in the core itself. The agreement bench now does so
at one point: it reads the loop's own delay while the preset holds vc, before the release, and
scales the model's band by it (doc/model.md). The model bench still runs on isolated edges of the
short line (signoff/pending, model_line_running).
