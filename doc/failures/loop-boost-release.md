# Up current lags the end of boost

With boost driven from the release, the tt point at 500 MHz (build/signoff/s_loop_tt500, boost
for 48 cycles, 72 cycles in all) pulled in from 172 ps within 22 cycles and dithered between -11
and +7 ps while boost was on. Three to five cycles after boost ended the error went to -17 ps,
then came back to within 5 ps over about ten cycles, so the point held only the last 16 cycles.

The cause is the up side's mirror. Boost adds its current on the nmos side only, through XMn1b
to the down source and through XMn2b into the pmos diode XMp0. When cp_boost falls, ngb is clamped
at once and the down current drops within a nanosecond, but the 4 x 60/1 um diode (about 2 pF of
gate) has to rise on its own current, so the up current decays with a time constant of several
nanoseconds. A scratch deck of two static pumps at tt, one with the up switch held on and one with
the down switch, 60 uA of ipump and vc at 0.8 V (build/scratch/boostoff_b0.sp), gives:

| time after boost ends | up | down |
|---|---|---|
| 2 ns | 21.5 uA | 10.6 uA |
| 6 ns | 16.6 uA | 10.1 uA |
| 10 ns | 14.1 uA | 10.1 uA |
| 20 ns | 11.6 uA | 10.1 uA |
| 39 ns | 10.4 uA | 10.1 uA |

Over 40 ns the up side delivers 94 fC more than the down side with the switches held on. In the
loop the switches are on for t0 and the error each cycle, so a few fC of up charge arrive over
the first ten cycles after boost, which moves vc up and the error early, as seen.

A long clamp on ngb (0.42/8 um in place of 0.42/0.15 um, build/scratch/boostoff_b1.sp) slows the
down side's decay as well, but the difference of the two integrals stays the same (93 fC), since
the up side still lags by the diode's own time constant. Not taken.

## Repair

The up side now has its own boost leg, XMp1b, beside XMp1. Its gate is switched between pref and
vdd like ngb on the nmos side (a transmission gate on boosti and boostn and a pfet clamp), so the
diode XMp0 carries the same current in and out of boost and pref never moves. The boost leg of
the down side into the diode, XMn2b, is gone.

The first try gave the leg the size of XMp1 (4 x 60/1 um). Its channel charge, about 2 pF of gate
at 0.3 V of overdrive, leaves partly through su when the gate is lifted, and the pulse that
follows the end of boost carries it to vc. A drain switch in its place, with the gate left on pref,
was worse: the leg's gate charge changes from saturation to no current, which pulls pref and gave
141 fC less up charge than down over 40 ns with the switches held on (tt, 238 uA of ipump).
The leg is now 4 x 18/0.5 um, with a quarter of the gate area, sized for the current of XMp1 at
tt. The short device does not track the long one, so in boost the up current is 1.5, 10.7 and
-4.5 % off the down current at tt, ss and ff (build/scratch/boost/rs_C.sp, both switches held on,
an earlier copy of the pump without the leg's junction areas).

The scratch deck build/scratch/boost/pul_C.sp runs the old and the new pump side by side at
238 uA of ipump (the tt lock point at 500 MHz) with vc held at 0.8 V. One copy of each pump has
its up switch pulsed and the down switch off, the other the reverse, with 170 ps pulses every
2 ns starting 0.3 ns after boost ends. The table gives the up charge less the down charge over the
first five pulses after boost and over the fifteen after those, each less the same count of
pulses in the settled state (the pump's own offset).

| corner | old, first 5 pulses | old, next 15 | new, first 5 pulses | new, next 15 |
|---|---|---|---|---|
| tt | +18.9 fC | +0.4 fC | +1.5 fC | 0.0 fC |
| ss | +22.1 fC | +3.0 fC | +1.4 fC | +0.1 fC |
| ff | +16.0 fC | +0.1 fC | -0.6 fC | 0.0 fC |

With the leg as long as XMp1 the first five pulses still gave +13.4 fC at tt, and with the first
pulse 1.3 ns after the end of boost the old pump gave +21.6 fC and the short leg -2.1 fC.

In the loop at tt and 500 MHz (band 0, code 30, 239 ps start error, boost for 48 of 72 cycles)
the long leg held 27 cycles (build/signoff/w_loop_tt500) and the short leg 22 cycles with 2.5 ps
of static error (build/signoff/x_loop_tt500). Neither run shows a dip at the end of boost. Both
ring with a period of about 40 cycles through the whole run (peaks of +69, -22, +20 and -10 ps
in x_loop_tt500), which is what now limits the held count.
