# Extra up current five times too large

The first extra-charge legs were a 0.42/2 um pfet on pref and a 0.42/8.75 um nfet on ngm, each
meant to carry 0.6 % of the pump current. The first pdcp runs with them (tt and ss) showed the
late side's branch 0.7 fC above the early side's at tt, and the static up/down mismatch at vc
0.9 V rose from 0.1 % to 2.6 %. A scratch operating-point deck of the pump alone gave 29.7 per
mille for the up leg and 6.1 per mille for the down leg at 40 uA of ipump, and 14.2 against 5.1
per mille at 290 uA. The narrow pfet sits in weak inversion with a lower threshold than the wide
diode, so the ratio moved with the current too.

The up leg is now a 2/13 um pfet. The same deck gives 5.4 to 7.5 per mille up and 4.5 to 8.3 per
mille down over tt, ss and ff and 40 to 290 uA of ipump, which is 9 to 17 ps of pump current
a cycle at 500 MHz.
