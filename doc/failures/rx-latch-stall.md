# ref_receiver: clk stuck behind a strong latch

The first receiver put the cross-coupled inverters directly on the first restoring stage (c1, c2), behind the NMOS pair. In a tt transient of the receiver with the bench loads, c1 and c2 did not toggle at all: the pair outputs swung only about 140 mV because the tail and load currents, set from the inverter-threshold node, were near 10 uA. With the pair currents raised the outputs swung +- 0.17 V, and the inverters then flipped the latch about 370 ps late.

The inverters on the pair outputs see a small swing around their threshold and drive weakly, so they cannot overpower a latch of similar size. We raised the tail to about 100 uA, added a second inverter stage, and put the cross-coupled pair on that full-swing stage (d1, d2), where it keeps clk and clkb complementary without holding them back.
