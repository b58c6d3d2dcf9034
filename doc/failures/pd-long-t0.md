# Minimum pulse too long

In the first pdcp run at tt the minimum pulse t0 was 266 ps (meas t0_dn_s), against a target
near 100 ps. The pump's up/down mismatch turns into static phase error in proportion to t0, so
a long t0 spends the error budget.

The reset latch was built from and2, or2 and a21o cells, five stages from the later edge to the
reset, while the pulse start took two. The latch is now a nor2 on the inverted inputs into an
a21oi whose output is the active-low reset, which leaves about one and a half stages of t0 in
the core. The switch drivers add two stages of overlap on top (see pd-switch-gap.md).

It is still long. The last pdcp runs give t0 (dn high, upb low) of 204 and 198 ps at tt, 280
and 264 ps at ss, and 149 and 153 ps at ff. The kit cells take 30 to 60 ps a stage here, so a
t0 near 100 ps needs a transistor-level latch and drivers.
