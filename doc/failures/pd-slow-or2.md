# Slow kit or2 stretched the dn pulse

While fixing the switch gap, the dn vc switch was driven by a sky130_fd_sc_hd__or2_2 and the up
vc switch by a nor2_2. In the scratch probe at tt with zero error, dn stayed high 415 ps and upb
low 273 ps. The or2 cell's first stage is a minimum nor with a stacked pmos, and its falling
output took 226 ps.

The dn switch is now driven by a nor2_2 and an inv_2, as the up side uses a nor2_2, and the
widths came within 6 ps of each other (dn 237 ps, upb 231 ps). We keep and2 and or2 cells out
of every timing path in the pulse generator.
