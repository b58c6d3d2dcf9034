# Supply tone through the line_bias pin

The supply bench missed the specification's 16 ps of deterministic jitter at every corner on the
repaired line (35.1, 28.1 and 38.0 ps at tt, ss and ff, doc/corners.md). `make supply-rails
SUPPLY_CORNERS=tt` on the line of 7f5d884 put 29.4 ps of it on the line_bias pin, 10.5 ps on the
phase buffers, and 4.4 and 4.6 ps on the receiver and the other blocks, against 4.3 ps with no
tone at all. We first blamed the vddl follower, which sits near vgs = vds, but an AC run of
line_bias alone gave 10x attenuation on vddl, which did not square with 29.4 ps.

## Cause

Two scratch runs of the supply bench's `supply_bias` rail at tt split the share:

| run | change to line_bias | line_bias pin |
|---|---|---|
| 7f5d884 | none | 29.4 ps |
| sup_held | follower drain and its gate divider on a clean source, everything else on the toned pin | 26.7 ps |
| sup_bias_c1 | legs switched at their sources by standard-threshold switches and cascoded to vbn, cascode diode under XMP0 | 34.7 ps |

So the follower carried about 3 ps and the legs' channel-length modulation was not the main path:
cascoding the legs made it worse. AC runs of line_bias alone (scratch, tt, band 1, vc 0.84 V, the
line held still, 2 mA on vddl, a probe tail at fixed drain voltage) found two paths from vdd into
vbn, whose ripple moves every tail:

- At low frequency the converter. XMVI and XMFL have their drains on pref, which follows vdd, and
  vfl passes the tone below the divider's 0.7 MHz corner. vbn moved 49 mV per volt of vdd at
  100 kHz and 1 MHz. A cascode on the converter's drain brought it to 2.3 mV/V at 1 MHz.
- At the tone frequency capacitive injection. Every PMOS drain on vbn has its junction to an
  n-well on vdd, and every device whose gate follows vdd couples through its gate-drain overlap.
  With the legs cascoded, the cascode gates must follow vdd to hold the legs' drain-source
  voltage, and their overlap into vbn gave 52 mV/V at 62.5 MHz. Cascode n-wells on vdd gave
  75 mV/V, and a still cascode gate 23 mV/V, because the legs' drain-source voltage then carries
  the tone.

A PMOS current source on vdd therefore injects the tone into vbn one way or the other. The repair
moves the reference XMP0 and the band legs onto vddl, which carries a tenth of the tone, and keeps
the cascodes (for the ipump split) with their gates and n-wells following vddl. With vddl held
still, vbn now moves 0.16 mV per volt of vdd, and a tone on vddl itself moves it 11.7 mV/V.

| attempt | run | line_bias pin at tt |
|---|---|---|
| reference and legs on vddl, 1 um cascode units (2ab0cfb) | sup_bias_c5 | 7.67 ps |
| 0.42 um cascode units, a third less overlap into vbn (efdabc8) | sup_bias_c6 | 7.32 ps |
| lvt switches, drivers on their own rail, faster cascode bias (00985b0) | sup_bias_c9 | 7.56 ps |
| no tone, 00985b0 | sup_none_c9 | 4.41 ps |
| no tone, same line | sup_none_c6 | 4.55 ps |

The switch drivers matter as well. On 00fd81a they sit on a 5 kohm / 5 pF rail. With them on vdd
(a scratch copy of 00fd81a, for the ff line bench's sake, line-ff-bias-start.md) the whole
supply bench gives 18.3 ps at tt (sup_tt_gv) against 13.8 ps (sup_tt_c8), and the row fails.

The whole supply bench on efdabc8 meets supply_jitter at every corner: 13.2 ps at tt
(sup_tt_c6), 13.2 ps at ss (sup_ss_c6) and 7.5 ps at ff (sup_ff_c6). With the lvt band switches
and larger legs of 030126c it gives 13.9, 12.9 and 9.3 ps (sup_tt_c7, sup_ss_c7, sup_ff_c7), and
on 00985b0, with the switch drivers on their own rail and the faster cascode bias, 13.9, 12.8 and
9.1 ps (sup_tt_c9, sup_ss_c9, sup_ff_c9). The line_bias pin's share is still above the 5 ps aimed
at. The no-tone run already reads 4.55 ps, because the
measurement fits three trend and seven tone terms to twelve edges and so takes part of the line's
own settling into the pattern. What is left of the tone comes through vddl: the cells' own vddl
sensitivity (about 3 ps in sup_held) and the bias' 11.7 mV/V of vddl.

The follower was left as it was. At ss and 125 C with 2.8 mA it has 0.33 V across it against a
vdsat of 0.18 V (scratch operating point), so it is saturated, and lowering its gate would lower
vddl, on which the bias now needs its headroom.
