* phase_buffer bench: emulated and real delay-line taps at 500 MHz

.param vtap=1.4 per=2n tedge=150p

* supplies
Vsup vdd_base 0 {vdd}
Vtone vdd vdd_base 0
Vtap vtap 0 {vtap}
Vload vload 0 {vdd}
Vpdn pdn 0 0

* tap emulation, two kit inverters on the tap rail
Vsrcp srcp 0 pulse(0 {vtap} 0.4n {tedge} {tedge} {per/2-tedge} {per})
Vsrcn srcn 0 pulse({vtap} 0 0.4n {tedge} {tedge} {per/2-tedge} {per})
Rsrcp srcp gp 50
Rsrcn srcn gn 50
Xtapp gn 0 0 vtap vtap tapp sky130_fd_sc_hd__inv_2
Xtapn gp 0 0 vtap vtap tapn sky130_fd_sc_hd__inv_2
Ctapp tapp 0 10f $ wire and next delay cell
Ctapn tapn 0 10f $ wire and next delay cell

* current probes on the buffer inputs
Vip tapp inp 0
Vin tapn inn 0

Xdut inp inn out pdn vdd 0 phase_buffer

* load: 20 fF wire and a clkbuf_4 input
Cwire out 0 20f
Xload out 0 0 vload vload loadout sky130_fd_sc_hd__clkbuf_4
Cnext loadout 0 10f

* real taps: input cell and three cells of the line, with its own bias
Vck ckp 0 pulse(0 {vdd} 0.4n 80p 80p {per/2-80p} {per})
Vckb ckn 0 pulse({vdd} 0 0.4n 80p 80p {per/2-80p} {per})
Rck ckp ckpi 50
Rckb ckn ckni 50
Xckp ckpi 0 0 vload vload lclk sky130_fd_sc_hd__clkbuf_4
Xckn ckni 0 0 vload vload lclkb sky130_fd_sc_hd__clkbuf_4
Vvc vc 0 0.9
Vlpdn lpdn 0 0
Xbias vc 0 0 0 lpdn vbn vbp vddl ipump vload 0 line_bias
XMpump ipump ipump 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xc0 lclk lclkb l0p l0n vbn vbp vddl 0 delay_cell
Xc1 l0p l0n l1p l1n vbn vbp vddl 0 delay_cell
Xc2 l1p l1n l2p l2n vbn vbp vddl 0 delay_cell
Xc3 l2p l2n l3p l3n vbn vbp vddl 0 delay_cell
Cl0p l0p 0 7f
Cl0n l0n 0 7f
Cl1p l1p 0 7f
Cl1n l1n 0 7f
Cl2p l2p 0 7f
Cl2n l2n 0 7f
Cl3p l3p 0 7f
Cl3n l3n 0 7f
Xl0 l0p l0n lph0 pdn vload 0 phase_buffer
Xl1 l1p l1n lph1 pdn vload 0 phase_buffer
Xl3 l3p l3n lph3 pdn vload 0 phase_buffer
* probed buffer on tap 2, on its own supply so that its power can be read
Vrp l2p rinp 0
Vrn l2n rinn 0
Vreal vreal 0 {vdd}
Xreal rinp rinn rout pdn vreal 0 phase_buffer
Cwl0 lph0 0 20f
Cwl1 lph1 0 20f
Cwr rout 0 20f
Cwl3 lph3 0 20f
Xll0 lph0 0 0 vload vload lld0 sky130_fd_sc_hd__clkbuf_4
Xll1 lph1 0 0 vload vload lld1 sky130_fd_sc_hd__clkbuf_4
Xlr rout 0 0 vload vload lldr sky130_fd_sc_hd__clkbuf_4
Xll3 lph3 0 0 vload vload lld3 sky130_fd_sc_hd__clkbuf_4

.option method=trap
.control
set num_threads=1

* nominal run
tran 1p 12.4n
let vdiff = v(inp) - v(inn)
let vo = v(out) - 0.5 * v(vdd)
meas tran tin_r when vdiff=0 rise=4 > meas.log
meas tran tin_f when vdiff=0 fall=4 > meas.log
meas tran tin_r2 when vdiff=0 rise=5 > meas.log
meas tran tout_r when vo=0 rise=1 td=$&tin_r > meas.log
meas tran tout_f when vo=0 fall=1 td=$&tin_f > meas.log
meas tran tout_r2 when vo=0 rise=1 td=$&tin_r2 > meas.log
meas tran ivdd avg i(vtone) from=$&tin_r to=$&tin_r2 > meas.log
let qfrom = tin_r - 0.4n
let qto = tin_r + 0.4n
meas tran qin integ i(vip) from=$&qfrom to=$&qto > meas.log
let v20 = 0.2 * v(vtap)[0]
let v80 = 0.8 * v(vtap)[0]
meas tran tap_rise trig v(inp) val=$&v20 rise=4 targ v(inp) val=$&v80 rise=4 > meas.log
let delay_r = (tout_r - tin_r) * 1e12
let delay_f = (tout_f - tin_f) * 1e12
let duty = 100 * (tout_f - tout_r) / (tout_r2 - tout_r)
let power = -1e6 * ivdd * v(vdd)[0]
let cin = 1e15 * qin / v(vtap)[0]
let tapedge = tap_rise * 1e12
echo "delay_rise_ps = $&delay_r"
echo "delay_fall_ps = $&delay_f"
echo "duty_pct = $&duty"
echo "power_uw = $&power"
echo "cin_ff = $&cin"
echo "tap_edge_2080_ps = $&tapedge"
set dr = $&delay_r

* real tap 2, same run
let rdiff = v(rinp) - v(rinn)
let vout = v(rout) - 0.5 * v(vreal)
meas tran rin_r when rdiff=0 rise=4 > meas.log
meas tran rin_f when rdiff=0 fall=1 td=$&rin_r > meas.log
meas tran rin_r2 when rdiff=0 rise=1 td=$&rin_f > meas.log
meas tran rout_r when vout=0 rise=1 td=$&rin_r > meas.log
meas tran rout_f when vout=0 fall=1 td=$&rin_f > meas.log
meas tran rout_r2 when vout=0 rise=1 td=$&rin_r2 > meas.log
meas tran rivdd avg i(vreal) from=$&rin_r to=$&rin_r2 > meas.log
let rqfrom = rin_r - 0.4n
let rqto = rin_r + 0.4n
meas tran rq integ i(vrp) from=$&rqfrom to=$&rqto > meas.log
meas tran rhigh max v(rinp) from=$&rin_r to=$&rin_r2 > meas.log
meas tran rlow min v(rinp) from=$&rin_r to=$&rin_r2 > meas.log
let real_delay_r = 1e12 * (rout_r - rin_r)
let real_delay_f = 1e12 * (rout_f - rin_f)
let real_duty_in = 100 * (rin_f - rin_r) / (rin_r2 - rin_r)
let real_duty = 100 * (rout_f - rout_r) / (rout_r2 - rout_r)
let real_power = -1e6 * rivdd * v(vreal)[0]
let real_cin = 1e15 * rq / (rhigh - rlow)
let real_vddl = mean(v(vddl))
echo "real_delay_rise_ps = $&real_delay_r"
echo "real_delay_fall_ps = $&real_delay_f"
echo "real_duty_in_pct = $&real_duty_in"
echo "real_duty_pct = $&real_duty"
echo "real_power_uw = $&real_power"
echo "real_cin_ff = $&real_cin"
echo "real_tap_high_v = $&rhigh"
echo "real_tap_low_v = $&rlow"
echo "real_vddl_v = $&real_vddl"
set df = $&delay_f
let vnomv = v(vdd)[0]
set vnom = $&vnomv

* vdd raised by vstep
alter vtone dc = 0.02
tran 1p 12.4n
let vdiff = v(inp) - v(inn)
let vo = v(out) - 0.5 * v(vdd)
meas tran tin_r when vdiff=0 rise=4 > meas.log
meas tran tin_f when vdiff=0 fall=4 > meas.log
meas tran tout_r when vo=0 rise=1 td=$&tin_r > meas.log
meas tran tout_f when vo=0 fall=1 td=$&tin_f > meas.log
let sens_r = ((tout_r - tin_r) * 1e12 - $dr) / 20
let sens_f = ((tout_f - tin_f) * 1e12 - $df) / 20
echo "vdd_sens_rise_ps_per_mv = $&sens_r"
echo "vdd_sens_fall_ps_per_mv = $&sens_f"

* power-down
alter vtone dc = 0
alter vpdn dc = 1.8
tran 1p 8n
meas tran outmax max v(out) from=2n to=8n > meas.log
meas tran ipdn avg i(vtone) from=6n to=8n > meas.log
let pdn_power = -1e6 * ipdn * $vnom
echo "pdn_out_max_v = $&outmax"
echo "pdn_power_uw = $&pdn_power"
.endc
.end
