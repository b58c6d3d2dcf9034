# ref_receiver: supply tone above its share

The receiver is given 2 ps of the 16 ps deterministic-jitter limit for a 40 mV peak-to-peak vdd tone at an eighth of the reference. With a 500 ohm, 7 pF supply filter the rx bench at tt (through a scratch configuration, then with kit-inverter stand-ins as loads) gave 12.5 ps peak-to-peak of clk delay at 500 MHz. A static step of vdd showed 0.64 ps/mV at the output, most of it in the two restoring stages, which run from a small swing around the inverter threshold. The filter only halved the 62.5 MHz tone.

We raised the filter to about 800 ohm and 36 pF (twenty 30 by 30 um MIM caps, corner near 5.5 MHz), which brought the figure to 3.2 ps at tt, 2.2 ps at ss and 3.2 ps at ff in the rx bench with the real line input cell, divider and monitor as loads, at a cost of about 0.2 V of headroom on the filtered rail (1.47 V at ss). That was still above the 2 ps share.

The caps then went to 42 by 42 um (71 pF in all, corner near 2.8 MHz), with the same resistor, so the headroom did not change. The rx bench in signoff/dll.toml at tt gave 1.6 ps, down from 3.1 ps with the 36 pF filter in the same bench, with duty, delay and power within 1 % of before (49.7 %, 388 ps, 347 uW).

The repaired delay line doubled the input pairs of every cell, so the line's input cell loads clk and clkb harder. With it the same bench at tt gave 448 ps of delay, 48.6 % duty, -27 ps of clk to clkb skew and 2.01 ps of tone, just over the share. The bench also took its tone delays as differences of two measured times near 100 ns, which ngspice keeps to seven digits (0.1 ps), and now measures each as one trig-targ interval.

The caps are now 52 by 52 um (108 pF in all, about 54,000 um2 of MIM, corner near 1.8 MHz), and the rx bench at tt gives 1.31 ps with 445 ps of delay and 371 uW. The filter's time constant is now about 86 ns, which stays short against a cold start. The ss and ff corners of the rx bench with this filter are in doc/corners.md.

In the whole supply bench at tt on the first line, the 71 pF filter moved the last phase's jitter from 15.3 to 15.4 ps, and the tone on the receiver's pin alone gave 2.2 ps against 1.9 ps with no tone at all, so the receiver does not set that figure (see doc/corners.md for the share of each rail).
