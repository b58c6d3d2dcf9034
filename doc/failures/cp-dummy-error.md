# Dummy node off vc at the ends of the range

The second tt run of the pdcp bench (through a scratch configuration) printed
dummy_error_mv = 1367.8. That reading came from the static pumps of the bench, where one side
is held on and the other side's whole current flows through the dummy, which the followers
cannot supply. The bench now reads the dummy of a third, idle pump, as it sits between pulses.

The idle reading was still 46 mV at vc 0.35 V and 27 mV at vc 0.5 V. The dummy error returns
as charge sharing on su and sd at every switch edge, which is a static phase offset. The two
followers had short (0.5 um) and narrow devices, so their loop gain was near 15 and the output
tracked vc with a gain of about 0.93. With 1 um devices, twice the tail current and wider input
pairs, the scratch dc probe (a scratch deck) gave
21 mV at 0.35 V, 12 mV at 0.5 V and 13 mV at 1.45 V at tt, and 33 mV at 1.45 V at ss.
