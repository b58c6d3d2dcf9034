loop: whole transistor DLL from a preset band and control voltage
* Fields between at-signs are filled in by benches/loop.py before the run.
.include "@HEADER@"
.include "@NETLIST@"
.include "kit_cells.spice"
.include "@ROOT@/circuits/delay_line.spice"
.include "@ROOT@/circuits/dll_core.spice"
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

* control pins from kit inverters, as the logic will drive them
vb0 b0_n 0 {(1-@B0@)*vdd}
vb1 b1_n 0 {(1-@B1@)*vdd}
vb2 b2_n 0 {(1-@B2@)*vdd}
xib0 b0_n 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1
xib1 b1_n 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
xib2 b2_n 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_1
vd0 d0_n 0 {(1-@D0@)*vdd}
vd1 d1_n 0 {(1-@D1@)*vdd}
vd2 d2_n 0 {(1-@D2@)*vdd}
vd3 d3_n 0 {(1-@D3@)*vdd}
vd4 d4_n 0 {(1-@D4@)*vdd}
vd5 d5_n 0 {(1-@D5@)*vdd}
xid0 d0_n 0 0 vdd vdd d0 sky130_fd_sc_hd__inv_1
xid1 d1_n 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_1
xid2 d2_n 0 0 vdd vdd d2 sky130_fd_sc_hd__inv_1
xid3 d3_n 0 0 vdd vdd d3 sky130_fd_sc_hd__inv_1
xid4 d4_n 0 0 vdd vdd d4 sky130_fd_sc_hd__inv_1
xid5 d5_n 0 0 vdd vdd d5 sky130_fd_sc_hd__inv_1

* preset released and pump enabled at @TREL@
vpreset preset_n 0 pwl(0 0 @TREL@ 0 @TREL_END@ {vdd})
xipreset preset_n 0 0 vdd vdd preset sky130_fd_sc_hd__inv_1
vcpen cp_en_n 0 pwl(0 {vdd} @TREL@ {vdd} @TREL_END@ 0)
xicpen cp_en_n 0 0 vdd vdd cp_en sky130_fd_sc_hd__inv_1
* cp_boost from the release for as many cycles as dll_ctrl boosts in the model's cold start at this
* corner and reference, since the logic does not act in this bench yet. benches/loop.py sets the
* window. Decks that leave it as it is get a boost at 1 ns, while cp_en is still low.
.param t_boost_on=1n t_boost_off=1.2n
vboost boost_n 0 pwl(0 {vdd} {t_boost_on} {vdd} {t_boost_on+80p} 0 {t_boost_off} 0 {t_boost_off+80p} {vdd})
xiboost boost_n 0 0 vdd vdd cp_boost sky130_fd_sc_hd__inv_1
vlow low_n 0 {vdd}
xipdn low_n 0 0 vdd vdd pdn sky130_fd_sc_hd__inv_1
xistrobe low_n 0 0 vdd vdd cmp_strobe sky130_fd_sc_hd__inv_1

* the IP
xdut refp refn
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ clk_div b0 b1 b2 d0 d1 d2 d3 d4 d5 preset cp_en cp_boost pdn cmp_strobe
+ pd_late coarse_q coarse9_q cmp_out ref_lost vdd 0 dll_core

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

* logic inputs: synchroniser flops and gate inputs
cwdiv clk_div 0 10f
xsync_late clk_div pd_late 0 0 vload vload sync_late sky130_fd_sc_hd__dfxtp_1
xsync_coarse clk_div coarse_q 0 0 vload vload sync_coarse sky130_fd_sc_hd__dfxtp_1
xsync_coarse9 clk_div coarse9_q 0 0 vload vload sync_coarse9 sky130_fd_sc_hd__dfxtp_1
xlcmp cmp_out 0 0 vload vload lo_cmp sky130_fd_sc_hd__inv_1
xllost ref_lost 0 0 vload vload lo_lost sky130_fd_sc_hd__inv_1

* Only what meas.loop reads is stored, which saves the memory and time of some 8,400 vectors.
.save v(xdut.ref_buf) v(phase0) v(phase1) v(phase2) v(phase3) v(phase4) v(phase5) v(phase6)
+ v(phase7) v(phase8) v(phase9) v(phase10) v(phase11) v(phase12) v(phase13) v(phase14) v(phase15)
+ v(preset) i(vdd) v(vdd) v(xdut.vc)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @TSTEP@ @TSTOP@ 0 @TMAX@
rusage all
let ref_buf = v(xdut.ref_buf)
let vc = v(xdut.vc)
let ivdd = -i(vdd)


wrdata loop.txt ref_buf phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 preset ivdd vdd vc
quit
.endc
.end
