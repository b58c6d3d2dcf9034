* line bench: tuning curves of the delay line over band and control voltage

.param tedge=80p vcstep=0.5 pfirst=9n pratio=1.14

* supplies
VDD vdd 0 {vdd}
VBIAS vddb 0 {vdd}

* differential clock from 50 ohm through kit buffers
VCKP ckps 0 PULSE(0 {vdd} 1n {tedge} {tedge} 4n 10n)
VCKN ckns 0 PULSE({vdd} 0 1n {tedge} {tedge} 4n 10n)
RCKP ckps ckpi 50
RCKN ckns ckni 50
XCKP ckpi 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
XCKN ckni 0 0 vdd vdd clkb sky130_fd_sc_hd__clkbuf_4
CWCK clk 0 5f
CWCKB clkb 0 5f

* control voltage, a staircase written per band by the control block
VVC vc 0 PWL(0 0.4 1n 0.4)

* bench settings carried into the control block as node voltages
VSTEP vcstep 0 {vcstep}
VPFIRST pfirst 0 {pfirst * 1e9}
VPRATIO pratio 0 {pratio}

* band bits and power-down at CMOS levels
VB0 b0s 0 {vdd}
XIB0 b0s 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1
VB1 b1s 0 {vdd}
XIB1 b1s 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
VB2 b2s 0 {vdd}
XIB2 b2s 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_1
VPD pds 0 {vdd}
XIPD pds 0 0 vdd vdd pdn sky130_fd_sc_hd__inv_1

* bias and line
.include "$ROOT/circuits/delay_line.spice"
XBIAS vc b0 b1 b2 pdn vbn vbp vddl ipump vddb 0 line_bias
XLINE clk clkb t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n vbn vbp vddl 0 delay_line

* pump input stand-in, a diode like the pump's own
VIPUMP ipump ipx 0
XMPUMP ipx ipx 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2

* phase buffers on every tap, each with 20 fF of wire and a clkbuf_4
XPB0 t0p t0n ph0 0 vdd 0 phase_buffer
CWPH0 ph0 0 20f
XLD0 ph0 0 0 vdd vdd ld0 sky130_fd_sc_hd__clkbuf_4
XPB1 t1p t1n ph1 0 vdd 0 phase_buffer
CWPH1 ph1 0 20f
XLD1 ph1 0 0 vdd vdd ld1 sky130_fd_sc_hd__clkbuf_4
XPB2 t2p t2n ph2 0 vdd 0 phase_buffer
CWPH2 ph2 0 20f
XLD2 ph2 0 0 vdd vdd ld2 sky130_fd_sc_hd__clkbuf_4
XPB3 t3p t3n ph3 0 vdd 0 phase_buffer
CWPH3 ph3 0 20f
XLD3 ph3 0 0 vdd vdd ld3 sky130_fd_sc_hd__clkbuf_4
XPB4 t4p t4n ph4 0 vdd 0 phase_buffer
CWPH4 ph4 0 20f
XLD4 ph4 0 0 vdd vdd ld4 sky130_fd_sc_hd__clkbuf_4
XPB5 t5p t5n ph5 0 vdd 0 phase_buffer
CWPH5 ph5 0 20f
XLD5 ph5 0 0 vdd vdd ld5 sky130_fd_sc_hd__clkbuf_4
XPB6 t6p t6n ph6 0 vdd 0 phase_buffer
CWPH6 ph6 0 20f
XLD6 ph6 0 0 vdd vdd ld6 sky130_fd_sc_hd__clkbuf_4
XPB7 t7p t7n ph7 0 vdd 0 phase_buffer
CWPH7 ph7 0 20f
XLD7 ph7 0 0 vdd vdd ld7 sky130_fd_sc_hd__clkbuf_4
XPB8 t8p t8n ph8 0 vdd 0 phase_buffer
CWPH8 ph8 0 20f
XLD8 ph8 0 0 vdd vdd ld8 sky130_fd_sc_hd__clkbuf_4
XPB9 t9p t9n ph9 0 vdd 0 phase_buffer
CWPH9 ph9 0 20f
XLD9 ph9 0 0 vdd vdd ld9 sky130_fd_sc_hd__clkbuf_4
XPB10 t10p t10n ph10 0 vdd 0 phase_buffer
CWPH10 ph10 0 20f
XLD10 ph10 0 0 vdd vdd ld10 sky130_fd_sc_hd__clkbuf_4
XPB11 t11p t11n ph11 0 vdd 0 phase_buffer
CWPH11 ph11 0 20f
XLD11 ph11 0 0 vdd vdd ld11 sky130_fd_sc_hd__clkbuf_4
XPB12 t12p t12n ph12 0 vdd 0 phase_buffer
CWPH12 ph12 0 20f
XLD12 ph12 0 0 vdd vdd ld12 sky130_fd_sc_hd__clkbuf_4
XPB13 t13p t13n ph13 0 vdd 0 phase_buffer
CWPH13 ph13 0 20f
XLD13 ph13 0 0 vdd vdd ld13 sky130_fd_sc_hd__clkbuf_4
XPB14 t14p t14n ph14 0 vdd 0 phase_buffer
CWPH14 ph14 0 20f
XLD14 ph14 0 0 vdd vdd ld14 sky130_fd_sc_hd__clkbuf_4
XPB15 t15p t15n ph15 0 vdd 0 phase_buffer
CWPH15 ph15 0 20f
XLD15 ph15 0 0 vdd vdd ld15 sky130_fd_sc_hd__clkbuf_4
XPB16 t16p t16n ph16 0 vdd 0 phase_buffer
CWPH16 ph16 0 20f
XLD16 ph16 0 0 vdd vdd ld16 sky130_fd_sc_hd__clkbuf_4

* Each band's operating point starts from the end of the previous band's run, where an edge may
* still be in the line. Without a nodeset it can land on the balanced state of the chain.
.nodeset v(t0p)=0 v(t0n)=1.3 v(t1p)=0 v(t1n)=1.3 v(t2p)=0 v(t2n)=1.3 v(t3p)=0 v(t3n)=1.3
+ v(t4p)=0 v(t4n)=1.3 v(t5p)=0 v(t5n)=1.3 v(t6p)=0 v(t6n)=1.3 v(t7p)=0 v(t7n)=1.3
+ v(t8p)=0 v(t8n)=1.3 v(t9p)=0 v(t9n)=1.3 v(t10p)=0 v(t10n)=1.3 v(t11p)=0 v(t11n)=1.3
+ v(t12p)=0 v(t12n)=1.3 v(t13p)=0 v(t13n)=1.3 v(t14p)=0 v(t14n)=1.3 v(t15p)=0 v(t15n)=1.3
+ v(t16p)=0 v(t16n)=1.3

* Device bypass with trtol=2, reltol=2e-3, vntol=1e-4 and abstol=1e-9 keeps the line delay within
* 0.6 % of a run with 2 ps steps and reltol=1e-4 (band 0 and band 7 at tt and vc 1.0 V), at a
* tenth of its CPU.
.option method=trap klu bypass=1 trtol=2 reltol=2e-3 vntol=1e-4 abstol=1e-9
.save v(vdd) v(t0p) v(t0n) v(t16p) v(t16n) v(vc) i(vipump) v(vcstep) v(pfirst) v(pratio)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let step = v(vcstep)
let pfirst = v(pfirst) * 1n
let pratio = v(pratio)
let levels = 1 + floor(1.0 / step + 0.5)
set supplylevel = "$&supply"
set steplevel = "$&step"
set firstperiod = "$&pfirst"
set periodratio = "$&pratio"
set levelcount = "$&levels"
foreach band 0 1 2 3 4 5 6 7
  let code = $band
  let bit2 = floor(code / 4)
  let bit1 = floor((code - 4 * bit2) / 2)
  let bit0 = code - 4 * bit2 - 2 * bit1
  let level0 = $supplylevel * (1 - bit0)
  let level1 = $supplylevel * (1 - bit1)
  let level2 = $supplylevel * (1 - bit2)
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2

  * clock period matched to the band's slowest delay, two periods a step
  let period = $firstperiod * $periodratio ^ code
  let delay = 0.3 * period
  let width = period / 2 - 80p
  alter @vckp[pulse] = [ 0 $supplylevel $&delay 80p 80p $&width $&period ]
  alter @vckn[pulse] = [ $supplylevel 0 $&delay 80p 80p $&width $&period ]
  let segment = 2 * period
  set points = ( 0 0.4 )
  let k = 0
  while k < $levelcount
    let ramp = k * segment + 0.2n
    let hold = (k + 1) * segment
    let level = 0.4 + k * $steplevel
    set points = ( $points $&ramp $&level $&hold $&level )
    let k = k + 1
  end
  alter @vvc[pwl] = [ $points ]
  let stop = $levelcount * segment
  tran 20p $&stop 0 200p

  let vin = v(t0p) - v(t0n)
  let vout = v(t16p) - v(t16n)
  let vc = v(vc)
  let ipump = i(vipump)
  wrdata line_band{$band}.txt vin vout vc
  wrdata line_ipump{$band}.txt vc ipump
  destroy all
end
.endc
.end
