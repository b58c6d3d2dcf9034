# Charge offset at zero error moves with corner

The pdcp bench (through a scratch configuration, schematic, vc held at
0.9 V, 500 MHz) gives a curve that is linear and monotonic at every corner, but its zero
crossing moves: about -1.6 ps at tt, +3.0 ps at ss and -7.2 ps at ff. The bench counts a sign
error for each 2 ps row on the wrong side of zero, so ss shows 1 and ff shows 3 (tt shows 0).
In the loop this offset is a static phase error of the same size.

Known parts of it, from the runs and the scratch probe at zero error:

- The up and dn switch pulses differ in width because the up vc switch is driven by a nor2
  and the dn vc switch by a nor2 and an inverter. dn is wider by 6 ps at tt and 16 ps at ss,
  and 3.5 ps narrower at ff.
- The pump's up/down mismatch at vc 0.9 V is +0.1 % at tt, +0.95 % at ss and -0.47 % at ff,
  which moves the offset by at most 3 ps with t0 between 150 and 280 ps.
- A remaining charge near +0.4 fC a cycle at ff is not yet explained. Switch charge injection
  and the timing of the dummy switches are the first suspects.

This is not fixed. Ways forward are a driver structure that is the same gate type on both
sides, a shorter t0, and half-size dummy devices on vc against injection.
