# ref_receiver: reference duty passes through

The receiver restores the reference edges and does not correct their duty. The rx bench at tt (through a scratch configuration, 500 MHz, loads of the line input cell, divider and monitor) gives these clk duties from the schematic:

| reference duty | clk duty |
|---|---|
| 47 % | 47.5 % |
| 50 % | 49.7 % |
| 53 % | 51.8 % |

The small pull toward 50 % comes from the AC coupling, which moves the crossing point along the 80 ps edges. Since every phase inherits the clk duty through the line and the buffers, a 47 % reference already puts clk at the 47.5 % edge of the specification's phase duty limit of 50 +- 2.5 %, before the line, the buffers and their corners add anything. The spacing is not affected, because the line is locked on rising edges only.

With the 108 pF supply filter and the repaired line's input cell as load, benches/rx_duty.sp
(`make rx-duty`, runs of this round) gives:

| reference duty | tt | ss | ff |
|---|---|---|---|
| 47 % | 46.5 % | 47.5 % | 45.7 % |
| 50 % (rx bench) | 48.6 % | 49.3 % | 48.0 % |
| 53 % | 50.7 % | 51.1 % | 50.2 % |

The receiver now also takes about 1.4 % off the duty at tt and 2 % at ff, so a 47 % reference puts
clk below 47.5 % at tt and ff before the line and the buffers add anything. This is still open.

## Proposed correction

We propose, and have not built, a duty loop around the receiver. Two res_high_po and cap_mim_m3_1 low-pass filters (corner near 1 MHz) take the averages of clk and clkb, and a small transconductor (an NMOS pair with a tail of a few uA) turns their difference into opposite currents into gp and gn. Through the 50 kohm bias resistors those currents offset the pair input, which moves the rising and falling clk edges in opposite directions. A 3 % duty error at 500 MHz is 30 ps on each edge. The differential reference crosses zero at roughly 3 mV/ps (400 mV over an edge of about 130 ps after the pads), so the correction is about 90 mV, or near 2 uA in each resistor, and the loop needs a gain of a few to bring 3 % below 0.5 %. It must stay below 1 MHz to keep out of the jitter budget, and it needs its own start-up check. We did not add it, because it touches the supply-tone figure, which is already above its share, and it needs corner runs of its own.
