# vddl follower passes the supply tone

An AC run of line_bias alone (scratch deck, 1.2 mA load on vddl, 1 V tone on vdd) gave only 2.9x
attenuation at 62.5 MHz at tt, 1.8x at ss and 4.1x at ff, against the 8x needed at every corner.
The native follower's gate was the RC-filtered vdd itself, so its drain-source voltage equalled
its gate-source voltage. With the native threshold near zero the device sat in triode and its
channel coupled vdd straight onto vddl.

The gate is now taken from a res_high_po divider (25 kohm over 400 kohm, 3.2 pF on the tap), about
0.1 V below vdd, the follower length went from 0.5 to 0.7 um for output resistance, and vddl has
20 pF of MIM decoupling. The same run gives 9.7x at tt, 10.5x at ss and 9.0x at ff, with vddl at
1.38, 1.33 and 1.45 V under that load. A longer native (0.9 um) reached 11x but dropped vddl to
1.24 V at tt, too low for the cells and the phase buffer inputs.
