# Spacing and supply benches: operating point stalls in the divider

The first mismatch sample of the spacing bench at tt (seed 1, dll_core of main) spent over four
minutes in its operating point. ngspice gave up on dynamic and true gmin stepping and on source
stepping, and fell back to its transient operating point (15,000 iterations). A scratch copy with
the divider taken out of dll_core found its operating point in 400 iterations.

The TSPC divider keeps its state on dynamic nodes, and with the reference still at t = 0 some of
them (q1, a2 and q3 with clk low) are held only by leakage, so the Newton iteration has almost
nothing to work with. The balanced reference at t = 0 made it worse, because the receiver's latch
and the whole line then sit at their metastable points.

Both benches now set `.ic` on q1, a2 and q3 to one consistent state of the divider with clk low,
and start the reference 5 mV off balance (refp low), which leaves the coupling capacitors within
5 mV of their running average. The operating point then takes about 500 iterations and a few
seconds. The loop bench and any other deck that holds the divider with a still reference will
meet the same stall.
