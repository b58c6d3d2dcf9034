# Line collapses to one rail with the standard PMOS

The first tt run of the line bench (band 0, vc 0.9 V, 60 ns) showed t8 and t16 both stuck low a few
nanoseconds after the first edge, and the tail bias was a tenth of its design value (ipump 15 uA
instead of about 170 uA).

The standard sky130_fd_pr__pfet_01v8 has a threshold near 1.1 V in the kit's models (1 x 1 um
device at 1.0 V source-gate: 0.3 uA at tt, 0.04 uA at ff -40 C). The PMOS switches and mirrors in
line_bias therefore starved the band legs, and in the cells the pull-up half was much weaker than
the pull-down half. A complementary cell inverts its input common mode, so once the edges were slow
and unbalanced the chain settled with alternate stages at opposite rails and stopped passing edges.

Every PMOS in delay_cell and line_bias is now sky130_fd_pr__pfet_01v8_lvt (threshold near 0.55 V).
The same run then gave full-swing edges through all 17 stages and 2.30 ns from t0 to t16.
