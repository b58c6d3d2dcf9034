# Comparator: kickback inverted the input difference on the DAC side

The first SAR sweep on benches/cmp.sp at tt (through a scratch configuration) had
5 uA native followers, a 4/0.5 um input pair and nothing else on the follower outputs. Its codes
came out two to three high between 1.1 and 1.45 V (1.375 V gave code 51 where 48 is right).

When the tail switch closed, the pair's gate charge pulled both follower outputs (fp,
fn) down by about 0.3 V. The follower on vinp sits on the 2 pF loop capacitor and barely moved its
gate, but the one on vinn is driven by the DAC's 6 kohm, so vdac itself dropped 30 mV and fn fell
further than fp. A 42 mV difference shrank to 9 mV before the latch fired, and weaker ones changed
sign.

We put a 100 fF MIM capacitor on each follower output, cut the pair to 2/0.5 um and raised the
follower current to about 10 uA. The kick on vdac fell to about 12 mV and the difference now keeps its
sign through the decision.
