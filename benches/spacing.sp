spacing: buffered phases of dll_core with the line delay at one period
* Fields between at-signs are filled in by benches/spacing.py before the run.
.include "@HEADER@"
.include "@NETLIST@"
.include "kit_cells.spice"
.include "@ROOT@/circuits/delay_line.spice"
.include "spacing_core.spice"
.option method=trap klu

* supplies
vdd vdd 0 {vdd}
vload vload 0 {vdd}

* reference pins, 50 ohm legs with 1 pF pads
vsrcp srcp 0 pwl(@PWLP@)
vsrcn srcn 0 pwl(@PWLN@)
rsrcp srcp refp 50
rsrcn srcn refn 50
cpadp refp 0 1p
cpadn refn 0 1p

* band pins from kit inverters, as the logic drives them; the search alters the sources
vb0 b0_n 0 dc {vdd}
vb1 b1_n 0 dc {vdd}
vb2 b2_n 0 dc {vdd}
xib0 b0_n 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1
xib1 b1_n 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
xib2 b2_n 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_1

* pump off, preset open, line on, comparator idle
vhigh high_n 0 {vdd}
xicpen high_n 0 0 vdd vdd cp_en sky130_fd_sc_hd__inv_1
xiboost high_n 0 0 vdd vdd cp_boost sky130_fd_sc_hd__inv_1
xipreset high_n 0 0 vdd vdd preset sky130_fd_sc_hd__inv_1
xipdn high_n 0 0 vdd vdd pdn sky130_fd_sc_hd__inv_1
xistrobe high_n 0 0 vdd vdd cmp_strobe sky130_fd_sc_hd__inv_1
xid0 high_n 0 0 vdd vdd d0 sky130_fd_sc_hd__inv_1
xid1 high_n 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_1
xid2 high_n 0 0 vdd vdd d2 sky130_fd_sc_hd__inv_1
xid3 high_n 0 0 vdd vdd d3 sky130_fd_sc_hd__inv_1
xid4 high_n 0 0 vdd vdd d4 sky130_fd_sc_hd__inv_1
xid5 high_n 0 0 vdd vdd d5 sky130_fd_sc_hd__inv_1

* the IP
xdut refp refn
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ clk_div b0 b1 b2 d0 d1 d2 d3 d4 d5 preset cp_en cp_boost pdn cmp_strobe
+ pd_late coarse_q coarse9_q cmp_out ref_lost vdd 0 dll_core

* control voltage preset onto the loop capacitor through 50 ohm, set by the search
vpre vpre 0 dc 0.9
rpre vpre xdut.vc 50

* phase loads: 20 fF of wire and a clkbuf_4 input each
cw0 phase0 0 20f
cw1 phase1 0 20f
cw2 phase2 0 20f
cw3 phase3 0 20f
cw4 phase4 0 20f
cw5 phase5 0 20f
cw6 phase6 0 20f
cw7 phase7 0 20f
cw8 phase8 0 20f
cw9 phase9 0 20f
cw10 phase10 0 20f
cw11 phase11 0 20f
cw12 phase12 0 20f
cw13 phase13 0 20f
cw14 phase14 0 20f
cw15 phase15 0 20f
xl0 phase0 0 0 vload vload lo0 sky130_fd_sc_hd__clkbuf_4
xl1 phase1 0 0 vload vload lo1 sky130_fd_sc_hd__clkbuf_4
xl2 phase2 0 0 vload vload lo2 sky130_fd_sc_hd__clkbuf_4
xl3 phase3 0 0 vload vload lo3 sky130_fd_sc_hd__clkbuf_4
xl4 phase4 0 0 vload vload lo4 sky130_fd_sc_hd__clkbuf_4
xl5 phase5 0 0 vload vload lo5 sky130_fd_sc_hd__clkbuf_4
xl6 phase6 0 0 vload vload lo6 sky130_fd_sc_hd__clkbuf_4
xl7 phase7 0 0 vload vload lo7 sky130_fd_sc_hd__clkbuf_4
xl8 phase8 0 0 vload vload lo8 sky130_fd_sc_hd__clkbuf_4
xl9 phase9 0 0 vload vload lo9 sky130_fd_sc_hd__clkbuf_4
xl10 phase10 0 0 vload vload lo10 sky130_fd_sc_hd__clkbuf_4
xl11 phase11 0 0 vload vload lo11 sky130_fd_sc_hd__clkbuf_4
xl12 phase12 0 0 vload vload lo12 sky130_fd_sc_hd__clkbuf_4
xl13 phase13 0 0 vload vload lo13 sky130_fd_sc_hd__clkbuf_4
xl14 phase14 0 0 vload vload lo14 sky130_fd_sc_hd__clkbuf_4
xl15 phase15 0 0 vload vload lo15 sky130_fd_sc_hd__clkbuf_4

* The divider's dynamic nodes float while the reference is still, which stalls the operating
* point in gmin and source stepping. This is one consistent state of theirs with clk low.
.ic v(xdut.xdiv.q1)=0 v(xdut.xdiv.a2)={vdd} v(xdut.xdiv.q3)=0

* Every cell holds a latch, so the line has many operating points. Mismatch sample 8 at tt failed
* gmin and source stepping without a guess; the taps get the state of clk low, as the reference
* starts 5 mV below its common mode.
.nodeset v(xdut.t0p)=0 v(xdut.t0n)=1.4 v(xdut.t1p)=0 v(xdut.t1n)=1.4 v(xdut.t2p)=0 v(xdut.t2n)=1.4 v(xdut.t3p)=0 v(xdut.t3n)=1.4
+ v(xdut.t4p)=0 v(xdut.t4n)=1.4 v(xdut.t5p)=0 v(xdut.t5n)=1.4 v(xdut.t6p)=0 v(xdut.t6n)=1.4 v(xdut.t7p)=0 v(xdut.t7n)=1.4
+ v(xdut.t8p)=0 v(xdut.t8n)=1.4 v(xdut.t9p)=0 v(xdut.t9n)=1.4 v(xdut.t10p)=0 v(xdut.t10n)=1.4 v(xdut.t11p)=0 v(xdut.t11n)=1.4
+ v(xdut.t12p)=0 v(xdut.t12n)=1.4 v(xdut.t13p)=0 v(xdut.t13n)=1.4 v(xdut.t14p)=0 v(xdut.t14n)=1.4 v(xdut.t15p)=0 v(xdut.t15n)=1.4
+ v(xdut.t16p)=0 v(xdut.t16n)=1.4

* The phase buffers' a/b latches get the state that goes with the taps. Without it mismatch
* sample 2 at tt failed gmin and source stepping and went on to the transient operating point,
* as sample 3 of the CI run of 19142d1 did until its time-out.
.nodeset v(xdut.xbref.a)=0 v(xdut.xbref.b)={vdd} v(xdut.xb0.a)=0 v(xdut.xb0.b)={vdd} v(xdut.xb1.a)=0 v(xdut.xb1.b)={vdd} v(xdut.xb2.a)=0 v(xdut.xb2.b)={vdd}
+ v(xdut.xb3.a)=0 v(xdut.xb3.b)={vdd} v(xdut.xb4.a)=0 v(xdut.xb4.b)={vdd} v(xdut.xb5.a)=0 v(xdut.xb5.b)={vdd} v(xdut.xb6.a)=0 v(xdut.xb6.b)={vdd}
+ v(xdut.xb7.a)=0 v(xdut.xb7.b)={vdd} v(xdut.xb8.a)=0 v(xdut.xb8.b)={vdd} v(xdut.xb9.a)=0 v(xdut.xb9.b)={vdd} v(xdut.xb10.a)=0 v(xdut.xb10.b)={vdd}
+ v(xdut.xb11.a)=0 v(xdut.xb11.b)={vdd} v(xdut.xb12.a)=0 v(xdut.xb12.b)={vdd} v(xdut.xb13.a)=0 v(xdut.xb13.b)={vdd} v(xdut.xb14.a)=0 v(xdut.xb14.b)={vdd}
+ v(xdut.xb15.a)=0 v(xdut.xb15.b)={vdd}

* logic inputs
cwdiv clk_div 0 10f
xsync_late clk_div pd_late 0 0 vload vload sync_late sky130_fd_sc_hd__dfxtp_1
xllost ref_lost 0 0 vload vload lo_lost sky130_fd_sc_hd__inv_1

* Only what the search and meas.spacing read is stored, which saves the memory and time of
* some 7,000 vectors.
.save v(xdut.ref_buf) v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6)
+ v(phase7) v(phase8) v(phase9) v(phase10) v(phase11) v(phase12) v(phase13) v(phase14) v(phase15)
+ v(xdut.vc) v(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* search settings
let period = @PERIOD@
let vsup = @VDD@
let startband = @START_BAND@
let startvc = @START_VC@
let startslope = @START_SLOPE@
let creep = @CREEP@
let settle0 = 2
let settle_band = 3
let needslow = 1
let maxrate = 10e-12
let settlerate = 3e-12
let minwait = 4
let maxwait = 10
let tailwait = 6
let tailgain = 1.5
let minreads = 5
let tolerance = 15e-12
let maxreads = 32
let tstep = @TSTEP@
let tstop = @TSTOP@
let tmax = @TMAX@
.include "@ROOT@/benches/spacing.ctl"

let ref_buf = v(xdut.ref_buf)
let vc = v(xdut.vc)
wrdata spacing.txt ref_buf phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 vc vdd
quit
.endc
.end
