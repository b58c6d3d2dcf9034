# Phase spacing alternates between odd and even steps

The spacing bench misses the specification's 8 ps at every corner where it runs, and the errors
alternate in sign from one step to the next. With dll_core after the tap buffers went in, tt gives
+15.3, -12.5, +17.7, -14.9 ps for the first four steps and 19.5 ps at worst. At ff (band 2,
0.814 V) the alternation grows along the line from about 12 ps to 44 ps. The delay line's sum is
right, since the errors cancel in pairs.

The line's own taps show the same pattern, so it does not come from the phase buffers. A scratch
run of the spacing deck at tt (vc 0.85 V, band 0) that saved the taps gave differential crossing
steps of 138.5, 119.8, 134.9 and 118.0 ps from t0 to t4. The common mode of the taps alternates
between about 0.63 and 0.69 V, and the skew between the rising and falling legs of a tap grows from
about 30 ps at t0 to about 80 ps at t16, with its sign alternating from tap to tap. Each
complementary cell inverts its input common mode, and the common-mode trim (two 0.42/4 um devices,
about 1 uA) does not pull the odd and even taps back to one crossing level.

Before the tap buffers, phase[15] also carried the detector, the pulse generator and a trim
sampler, which added a 28 ps step from phase[14] to phase[15] at tt (F5). That step is gone.

This is open and belongs to the delay line. The spacing rows stay pending until it is repaired.
