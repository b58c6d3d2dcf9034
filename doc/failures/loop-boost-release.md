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

The fix has to switch the boost current at the up source's output rather than through the
diode, for example a separate pfet leg whose gate is switched between pref and vdd, or a slower
end of boost in dll_ctrl. Neither is built yet.
