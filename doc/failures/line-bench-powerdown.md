# Power-down run of the line bench

The line bench reads the current of the line_bias pin with pdn high. Two versions of that run
failed before the present one.

The first version set pdn before the run, so the operating point was solved in power-down. With
the tails off, every tap, the dummy's outputs and each cell's sensed level float, and Newton
wandered during gmin stepping until the voltage-dependent body term of a res_xhigh_po resistor (the
dummy cell's vddl/2 divider) overflowed: "Error: -2.15945e+156, 2 out of range for ^". signoff
voids a run with any ngspice error, so run cell_line_tt gave no figures at all. The divider is
now res_high_po, and pdn rises during the run instead.

The second version raised pdn at 5 ns and averaged the current from 30 to 60 ns. The line_bias
pin current was still falling through that window, from 102 uA (30 to 35 ns) to 76 uA (55 to
60 ns) at tt, because vddl creeps up for about 100 ns once the follower loses its load, and
meas.line refused both records (93 then 78 uA at tt, 115 then 86 uA at ss; runs cell_line_tt and
cell_line_ss, first versions). A scratch run at tt with pdn rising at 5 ns (build/scratch/pdq_tt,
vc 0.9 V, band 1) settled to 154.5 uA by 100 ns and stayed within 0.5 uA of it to 300 ns, with
vddl at 1.622 V. The bench now runs 200 ns with a 20 ns clock and averages the second half.
