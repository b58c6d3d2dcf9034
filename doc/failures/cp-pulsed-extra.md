# Pump offset at ff larger than any extra charge we could add

pd_sign fails at ss (1 wrong step) and ff (4) with the steady extra current of 0.45 % of the pump
current (build/loop3/pdcp_ss_d, pdcp_ff_d). The two failures have different causes.

- At ss the pump alone balances near +0.5 ps, but the sampler already reads late at -2 ps, so
  the -2 ps step gets the late side's extra charge (+0.017 fC).
- At ff the pump alone balances near -12 ps, which is +0.36 fC a cycle at zero error, the pump
  current for about 32 ps. The extra charge (0.11 fC) cannot pull the curve's zero past it, so
  the steps from -8 to -2 ps read late.

## Attempts

1. A pulsed extra leg of 12 % of the pump current, steered into vc by the sampler's decision and
   gated by the pump's own pulse through an or2 (up) and an and2 (down) in the pump, with the leg
   on the dummy otherwise. The or2's slow falling output ate most of the up pulse (gxu low for
   81 ps against 188 ps of upb at tt, scratch probe build/loop3/t0/probe.sp). pdcp gave extra_fc
   0.059 fC at tt and 0.078 fC at ff, sign_errors 0 at tt and 4 at ff, and 5.9 % up/down mismatch
   at vc 0.5 V (build/loop3/pdcp_tt_x, pdcp_ff_x).
2. The same legs reaching vc through a static decision switch in series with a switch on the
   pump's own upb or dn, and reaching the dummy through switches on the main dummy gates or the
   other decision. The dummy paths conduct together with the vc paths during the main pump's
   switch overlap and have less resistance, so most of the leg went to the dummy. pdcp gave
   extra_fc 0.036 fC at tt and 0.012 fC at ff, sign_errors 2 at tt and 6 at ff
   (build/loop3/pdcp_tt_y, pdcp_ff_y). The deck is kept as build/loop3/scratch/charge_pump_pulsed.spice.
3. The width difference of the up and dn pulses (vdd/2 crossings of upb and dn at zero error,
   scratch decks in build/loop3/t0 from the pdcp bench) is +5.1 ps at tt, +0.7 ps at ss and
   +12.9 ps at ff. The kit gates in the switch drivers use hvt pfets. The final dn inverter and
   the up nor2 were redrawn from transistors with the kit's sizes and then with standard-vt pfets
   in one, the other or both:

| drivers | tt | ss | ff | spread ss to ff |
|---|---|---|---|---|
| kit cells | +5.1 ps | +0.7 ps | +12.9 ps | 12.2 ps |
| drawn, hvt | +13.3 ps | +9.9 ps | +19.4 ps | 9.5 ps |
| standard-vt nor2 | -1.0 ps | -11.3 ps | +6.7 ps | 18.0 ps |
| standard-vt inverter | +7.5 ps | +0.7 ps | +14.3 ps | 13.6 ps |
| both standard-vt | -6.8 ps | -20.5 ps | +1.6 ps | 22.1 ps |

None narrows the spread between ss and ff, and the width difference explains only about 13 of
the 32 ps of pump current that the ff offset amounts to. The rest is still not accounted for
(see cp-pump-offset.md and pd-corner-offset.md). With a fixed extra charge the offset can only be
covered by a leg of about 30 % of the pump current at ff, which is the pump current for about
55 ps a cycle at tt, and the earlier 1.2 % steady current (24 ps a cycle) already made the locked
error swing by 24 ps peak-to-peak. The pump and pulse generator are left as they were, with the
steady extra current. Still open.
