# Period-2 ripple of the locked loop at tt and 500 MHz

Locked at tt and 500 MHz, the transistor loop's phase error alternates from one cycle to the next
(-1, -5, -1, -5 ps in the CI run's loop trace). We looked at it node by node in scratch decks made
from the agreement bench's transistor deck (band 1, code 29 or 30, every block on transistors) with
the internal nodes saved. The source is the divider's load on clk, not the pump or the sampler.

| run (build/scratch) | what it is | line delay, cycle to cycle |
|---|---|---|
| ripple_tt | closed loop, 40 ps cap, cycles 23 to 44 | phase[15] against the previous ref_buf: about 1993 and 1998 ps in turn |
| preset_tt40, preset_tt10 | preset held (pump off, vc at code 30, 0.8454 V), 40 and 10 ps caps | t0 to t16: 1980.2 and 1976.7 ps at 10 ps |
| p2_div | as preset_tt10, with t1, t8 and t15 saved | 1979.5 and 1976.0 ps |
| p2_nodiv | as p2_div, divider taken out of dll_core | 1960.6 rising smoothly to 1961.2 ps, no alternation |
| run_tt_full_1_0.8485_2.0_10p | the whole line alone at a held vc, clocked from kit buffers at 500 MHz | 1831.4 ps, flat to 0.05 ps |

In the closed loop vc, sampled half a period after each edge, drifts by 0.3 mV a cycle or less with
no steady alternation, while the error alternates by 4 to 5 ps, which would take about 1.5 mV at
the line's slope of about 2.8 ps/mV near lock. The pump
is not needed for the ripple at all: with the preset holding vc and the pump off, the line still
alternates by 3.5 ps. vbn alternates by 0.04 mV and vbp and vddl by about 0.1 mV, together worth
well under 1 ps, so the bias is not the path either. The pump's dummy node and the sampler (pd_late
stays low) hold steady.

What does alternate is clk. The divider's first TSPC stage toggles on every reference edge, and
the gate capacitance of its four clocked devices depends on their drain and source levels, so the
load on clk changes from one cycle to the next. In p2_div the clk rising edge moves by 0.8 ps, its
20 to 80 % rise by 1.0 ps (106.6 and 105.6 ps) and its high time by 1.2 ps (977.2 and 978.4 ps)
every other cycle. The fixed replica gates on clkb (XMDCN, XMDCP in dll_core) balance the mean load
but cannot follow the state. The line passes that on and grows it, as it grows the skew between its
rising and falling legs (doc/failures/spacing-odd-even-steps.md): of the 3.5 ps, 0.7 ps is in
stages 1 to 8, 2.1 ps in stages 8 to 15 and 0.8 ps in the last stage. Without the divider the
alternation is gone, and the line is also 18 ps faster, so the divider's load on clk slows the
line by about 1 %.

The ripple is a property of the circuit, not of the time grid. The agreement bench's loop at tt
with a 20 ps cap (h_agr_tt_s20) alternates between about -8 and -4 ps from cycle 40 to the step. The 10 ps runs show it as cleanly
as the 40 ps ones, and the whole line clocked from kit buffers shows none at either cap. The grid
does add scatter of its own: at the 40 ps cap the same held line runs 4.6 ps slower (1836.0 against
1831.4 ps) and wanders by 0.2 ps, and ref_buf's period in the loop wanders by 1.5 ps around the
reference's exact 2000 ps.

A clock for the divider taken from its own buffer on clk, or the divider moved behind ref_buf's tap,
would remove the ripple. Both change dll_core and the divider's bench and are left to those blocks
(signoff/pending, divider_clock_load). The agreement bench reads vc in means over pairs of cycles,
so that the ripple cancels (doc/model.md).
