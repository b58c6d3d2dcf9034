# Halved bias: the vbp branch slows the loop's settling

These line_bias changes stay on the branch pwr and are not in the design, so the power row is still missed (signoff/pending).

To cut the loop's power at tt and 500 MHz, everything in line_bias that carries a multiple of the
vbn diode current was halved at once: the legs with their cascodes and switches, the vbn diode
XMN0 (8 to 4 units), the vbp branch XMNP and XMPD (8 to 4 units each), the cascode copy, and the
pump's own diode XMn0 (4 to 2 units), so that vbn, vbp and the pump current stay where they were
(commit 028db5e).

DC operating points of line_bias with the pump's diode and a mirror of XMn1 (scratch ib_half_tt,
tt, 2.9 mA on vddl) kept the pump current and a 20-unit tail within 2.5 % of the old bias at every
band and vc. The line_bias pin fell by 0.43 mA at band 0 and vc 0.8 V in a transient of the whole
line at 500 MHz (scratch lag_be against lag_base).

| run | figure | before (p0_loop_tt, z_line_ss) | halved |
|---|---|---|---|
| p1_loop_tt | power | 10.67 mW | 9.96 mW |
| p1_loop_tt | lock_typical, cycles held | 26 | 14 |
| p1_loop_tt | static_phase_error | 0.8 ps | 5.0 ps |
| p1_line_ss | range_500mhz | 1.896 ns | 1.853 ns |
| p1_line_ss | range_250mhz | 11.19 ns | 8.00 ns |
| p1_line_ss | band_overlap | 78.9 % | 63.1 % |

The loop still locks, but it rings after boost with about 20 cycles a period and decays more
slowly than before (-24 ps at cycle 31 against -4 ps), so only 14 cycles are held within 15 ps.

The cause is the vbp pole. In the scratch step of vc from 0.80 to 0.85 V (band 0, 500 MHz, whole
line, schematic) the line's delay reached 72 % of its step four edges after the vc step before,
and 60 % with the halved bias. vbn moved as fast as before, because the slower diode is offset by
the faster pref and pcas, but vbp reached only 39 % of its step 6 to 8 ns after the vc step
against 59 %. The vbp diode drives about 430 units of PMOS tail gate in the 18 cells, so its time
constant doubles when its current is halved.

The ff line bench gave no value on the same commit (p1_line_ff): its operating point in band 0 at
vc 0.4 V failed dynamic gmin stepping, and true gmin stepping ended on the false point with vddl at
0.61 V. A scratch operating point of the same deck converged with the cascode copy back at its full
current, and also with the vbp branch back at 8 units.
