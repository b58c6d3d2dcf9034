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
