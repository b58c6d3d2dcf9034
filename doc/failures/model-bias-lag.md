# Model without the line bias lag

The first agreement run at tt (run agree_tt2) preset the whole transistor loop and the model to
code 29 at 500 MHz and lengthened the period by 50 ps at cycle 45. The transistors' vc fell 24.6 mV
by cycle 58 and then rang about a settled change of -17.6 mV with a limit cycle of about +-13 ps,
while the model fell smoothly to -16.7 mV. The largest difference was 45 % of the settled change.

A scratch deck of the model's short line, clocked at 500 MHz, with vc stepped from 0.82 to 0.86 V,
showed the delay of each edge reaching 19 % of its final change after 3.4 ns and 90 % after 12.7
ns: the cells' tails follow vc through the line bias mirrors and their capacitors in a few ns,
two to four reference cycles, and the model had taken the new delay at once.

The model bench now measures that response at every corner (the bias deck) and the model's line
sees vc through two lags fitted to it (4.6 and 2.9 ns at tt, 0.006 of the step rms). A rerun of the
model alone on the same step with a first fit of 3.5 and 3.45 ns rang like the transistors: from
the second edge after the step to cycle 66 its errors stayed within 6 ps of theirs (the first edge
differs by 19 ps, because the transistors' limit cycle had them 21 ps early when the step came).
