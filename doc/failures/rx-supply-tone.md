# ref_receiver: supply tone above its share

The receiver is given 2 ps of the 16 ps deterministic-jitter limit for a 40 mV peak-to-peak vdd tone at an eighth of the reference. With a 500 ohm, 7 pF supply filter the rx bench at tt (through a scratch configuration, then with kit-inverter stand-ins as loads) gave 12.5 ps peak-to-peak of clk delay at 500 MHz. A static step of vdd showed 0.64 ps/mV at the output, most of it in the two restoring stages, which run from a small swing around the inverter threshold. The filter only halved the 62.5 MHz tone.

We raised the filter to about 800 ohm and 36 pF (twenty 30 by 30 um MIM caps, corner near 5.5 MHz), which brought the figure to 3.2 ps at tt, 2.2 ps at ss and 3.2 ps at ff in the rx bench with the real line input cell, divider and monitor as loads, at a cost of about 0.2 V of headroom on the filtered rail (1.47 V at ss). That was still above the 2 ps share.

The caps are now 42 by 42 um (71 pF in all, corner near 2.8 MHz), with the same resistor, so the headroom does not change. The rx bench in signoff/dll.toml at tt then gives 1.6 ps, down from 3.1 ps with the 36 pF filter in the same bench, with duty, delay and power within 1 % of before (49.7 %, 388 ps, 347 uW). The ss and ff corners of the rx bench have not been rerun with the larger filter.

In the whole supply bench at tt the change moved the last phase's jitter from 15.3 to 15.4 ps, so the receiver is not what sets that figure (see doc/corners.md for the share of each rail).
