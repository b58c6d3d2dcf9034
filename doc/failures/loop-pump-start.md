# Pump pulled vc the wrong way after the release

In the tt run at 250 MHz (loop bench, band 5, code 26, build/loop/tt_250e6_b) the error at the
release was 350 ps late, yet vc fell from 0.730 to 0.690 V over the next ten cycles and the error
grew to 706 ps before the loop turned. The first ff runs at 500 MHz showed the same growth from
598 to 770 ps.

The pump's enable switched its mirror gates. While disabled, the pmos diode pref was clamped to
vdd, and on enable it had to slew about 0.8 V down on the quarter-ipump current that XMn2 sinks.
With about 2 pF of gate on pref (the diode and XMp1, 16/2 um, four units each) and 27 uA at
250 MHz that takes some 60 ns, while the nmos side (ngm, shared from the ipump diode) was on
within a nanosecond. For those cycles only the down current flowed.

The mirror gates are now always biased. Enable holds both pulses off in the pulse generator
(nand3 with en) and switches only the small gates of the extra-charge legs.
