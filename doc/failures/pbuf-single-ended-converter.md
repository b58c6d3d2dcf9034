# phase_buffer: slow, lopsided first cut

The first phase_buffer was an NMOS pair on a shared footer with a cross-coupled PMOS load (a DCVSL level shifter), then an inverter on each side and the output driver on one side. In the pbuf bench at tt (through a scratch configuration, emulated 1.4 V taps) it gave 419 ps rising and 390 ps falling delay and a 48.5 % output duty, against the 50 +- 0.5 % target.

The cause was the load. Each internal node falls fast through its input transistor but rises only through the weak cross-coupled PMOS after the other side has fallen, so the output edge from one side took one extra slow step on one of its two transitions. Widening the cross-coupled inverters behind it helped the duty (49.6 %) but the latch fight pushed the delay to 345 ps.

We replaced the input stage by two plain inverters (3 um NMOS, 1.5 um PMOS) with their own headers and footers, so both edges of each internal node are driven, and kept a cross-coupled inverter pair near the strength of the restoring inverters behind them. With that pair at half strength the duty was still 51.7 % at tt and 51.3 % at ff, because the emulated taps have a slow rising leg and a fast falling leg and the output followed its own leg. Near full strength each output edge averages both legs, and the bench gives 49.7 to 50.2 % at tt, ss and ff.
