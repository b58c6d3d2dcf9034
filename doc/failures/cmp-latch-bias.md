# Comparator: state-dependent latch load biased decisions at high common mode

The SAR sweep on benches/cmp.sp at tt after the kickback fix still had a code error of 2 at vc
from 1.375 to 1.425 V.

With the inputs near 1.45 V the pair is strongly on and the 2 um tail switch emptied dp
and dn before op and on had separated, so the latch resolved on its own imbalance. The SR latch was
two NAND gates on op and on, and a NAND input's capacitance depends on the state of its other
input, so the previous result loaded one side more than the other.

Equal kit inverters now buffer op and on, and a NOR latch follows them. The tail switch
went to 1/0.3 um so the pair integrates longer before the latch takes over. The first try wired
the NOR latch with set and reset swapped (out inverted), which the single-point debug run showed;
it was corrected before the sweep. The sweep then gave a code error of at most 1 at tt.
