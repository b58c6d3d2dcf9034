* RC step for wrdata_sample.txt (ngspice 45, run with ngspice -b)
v1 in 0 pulse(-1 1 0.2n 0.2n 0.2n 1n 2.4n)
r1 in out 1k
c1 out 0 0.2p
.control
set num_threads=1
tran 0.2n 2.4n 0 10p
linearize
let vd = v(in) - v(out)
set wr_singlescale
set wr_vecnames
wrdata wrdata_sample.txt v(in) v(out) vd
.endc
.end
