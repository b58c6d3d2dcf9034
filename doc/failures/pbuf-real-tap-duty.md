# phase_buffer: duty on a real delay-line tap

The buffer tuned on the emulated taps of the pbuf bench gave 49.9 to 50.4 % there, but on tap 8 of the real delay line at tt (a scratch real-tap deck, line_bias at vc 0.9 V, band 0, vddl 1.40 V) it gave 58.4 % for a 50.0 % differential input.

The line's taps are far from mirror images. The falling leg is fast and the rising leg slow, so at mid swing the falling leg is about 200 ps ahead, and the two legs cross near 0.3 V instead of mid swing. Each side of the buffer followed its own leg, and the only averaging was a weak cross-coupled pair behind the restoring inverters, so the output rose with the fast leg and fell with the slow one.

We added a cross-coupled inverter pair on x and y, directly behind the input inverters, kept the pair on a and b near the strength of the restoring inverters, and widened the input PMOS to 3 um. The pbuf bench now carries a short piece of the real line as well (buffer on tap 2), and there the duty is 49.6 % at tt, 49.8 % at ss and 49.6 % at ff. The price is power: while both legs are low the two latches fight, and the buffer on the real tap draws 147 uW at tt against the 130 uW it was given (17 buffers, 2.5 mW against 2.2 mW).
