# Extra up current five times too large

The first extra-charge legs were a 0.42/2 um pfet on pref and a 0.42/8.75 um nfet on ngm, each
meant to carry 0.6 % of the pump current. The first pdcp runs with them (tt and ss) showed the
late side's branch 0.7 fC above the early side's at tt, and the static up/down mismatch at vc
0.9 V rose from 0.1 % to 2.6 %. A scratch operating-point deck of the pump alone gave 29.7 per
mille for the up leg and 6.1 per mille for the down leg at 40 uA of ipump, and 14.2 against 5.1
per mille at 290 uA. The narrow pfet sits in weak inversion with a lower threshold than the wide
diode, so the ratio moved with the current too.

The up leg is now a 2 um wide pfet. At 2/13 um the same deck gave 5.4 to 7.5 per mille up and
4.5 to 8.3 per mille down over tt, ss and ff and 40 to 290 uA of ipump. The pdcp runs with those
legs then showed the pump's own offset near 15 ps of I_cp at ff (0.27 fC against an extra charge
of 0.16 fC), with 3 wrong-sign steps, so both legs were doubled (pfet 2/6.5 um, nfet 1/10 um and
1/6.7 um on the boost gate), which gave 10.8 to 15.3 per mille up and 10.1 to 14.8 per mille
down. That made the locked error swing at 250 MHz (loop-limit-cycle-lag.md), and the legs went
back to 0.9 % and then to 0.45 % (pfet 2/17.4 um, nfet 1/26.6 um as two 13.3 um devices in
series because a single device that long is outside the model's bins, 1/17.8 um on the boost
gate). The deck now gives 3.6 to 5.6 per mille over tt, ss and ff and 40 to 290 uA of ipump,
up and down within 1.1 per mille of each other.
