# Reset test missed a flop without a reset

The first reset test ran its three input settings one after another in one simulation, each with a
reset pulse, and reported no unknown output. With the reset of cp_en_reg deleted from a scratch copy
of dll_ctrl it still reported 0. Clock edges before the first reset pulse ran the state machine with
an unknown state, and its default branch loaded cp_en_reg with 0, so the flop was known before reset
ever came. Later settings inherited known values from the earlier ones.

The test now runs each setting in a simulation of its own, with rst_n asserted at time zero, and
samples the outputs during reset as well as 4 and 64 cycles after it. The same scratch copy then
gave one unknown bit in reset for every setting.
