# Sampler decided 2 to 15 ps off zero error

Once the sampler steers the pump's extra charge, the loop settles where the sampler turns, so its
decision point must lie within about 2 ps of zero error at every corner. A scratch deck drove the
detector sampler from two 50 ohm sources through clkbuf_4 gates with the dll_core loads (20 fF,
clkbuf_4 and the tap clkbuf_2) and walked the error by 1 ps a cycle up and then down. The first
sampler turned at -6 ps at tt, -14.5 ps at ss and -2 ps at ff (phase[15] had to run ahead of ref_buf by
that much to be read as early).

The master's pull-down stack (XMm3 on ckb, XMm4 on the data) was 0.84 um on both devices. As ck
rises, ckb falls and throttles XMm3 while the rising data is still pulling m down, so the data
needed a head start, and more of one at ss where the stack is weakest. Moving the data to a NOR
stage like the clock's made it far worse (-80 ps at tt), because the data then reached m through
the slow pfet stack. A replica stage for ckb gave -21, -32 and -13.5 ps.

XMm3 is now three times XMm4 (2.52 um), and the always-on pass gate that makes ckb is narrowed to
0.6 um, which slows ckb slightly more at ss than at ff. The same sweep in 0.5 ps steps then gave
0.25 to 1.25 ps at tt, -3.25 to -0.25 ps at ss and 1.75 to 2.25 ps at ff (the two figures are the
up and down sweeps, so the spread is partly hysteresis from the slave's kick on m). The ss
and ff ends still sit at the edge of the 2 ps steps of the detector bench.
