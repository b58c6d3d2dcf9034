* line bench: tuning curves of the delay line over band and control voltage

.param tedge=80p vcstep=0.5 pfirst=9n pratio=1.14 hold=0

* supplies
VDD vdd 0 {vdd}
VBIAS vddb 0 {vdd}

* differential clock from 50 ohm through kit buffers
* The clock starts high and falls one period before its first rising edge, so that a real edge
* has set every tap before the first measured one, whatever state the operating point found.
VCKP ckpx 0 PULSE(0 {vdd} 13n {tedge} {tedge} 4n 10n)
VCKN ckny 0 PULSE({vdd} 0 13n {tedge} {tedge} 4n 10n)
VSTARTP ckps ckpx PWL(0 {vdd} 3n {vdd} 3.08n 0)
VSTARTN ckns ckny PWL(0 {-vdd} 3n {-vdd} 3.08n 0)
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
VHOLD hold 0 {hold}

* band bits and power-down at CMOS levels
VB0 b0s 0 PWL(0 {vdd} 1 {vdd})
XIB0 b0s 0 0 vdd vdd b0 sky130_fd_sc_hd__inv_1
VB1 b1s 0 PWL(0 {vdd} 1 {vdd})
XIB1 b1s 0 0 vdd vdd b1 sky130_fd_sc_hd__inv_1
VB2 b2s 0 PWL(0 {vdd} 1 {vdd})
XIB2 b2s 0 0 vdd vdd b2 sky130_fd_sc_hd__inv_1
VPD pds 0 PWL(0 {vdd} 1 {vdd})
XIPD pds 0 0 vdd vdd pdn sky130_fd_sc_hd__inv_1

* bias and line
.include "$ROOT/circuits/delay_line.spice"
XBIAS vc b0 b1 b2 pdn vbn vbp vddl ipump vddb 0 line_bias
XLINE clk clkb t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n vbn vbp vddl 0 delay_line

* pump input stand-in, a diode like the pump's own
VIPUMP ipump ipx 0
XMPUMP ipx ipx 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58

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

* The operating point can land on the balanced state of the chain when Newton starts near it.
* Every band's run starts from a reset, the taps get a nodeset of the clock-high state, and the
* first falling edge settles the line in any case.
* Every run takes its operating point in band 0 and switches the band bits at 0.2 ns. At ff the
* operating point of bands 1 to 7 does not converge, and true gmin stepping ends on a point with
* the logic at mid-rail and vddl near 0.6 V, which is no solution of the circuit.
.nodeset v(t0p)=1.3 v(t0n)=0 v(t1p)=1.3 v(t1n)=0 v(t2p)=1.3 v(t2n)=0 v(t3p)=1.3 v(t3n)=0
+ v(t4p)=1.3 v(t4n)=0 v(t5p)=1.3 v(t5n)=0 v(t6p)=1.3 v(t6n)=0 v(t7p)=1.3 v(t7n)=0
+ v(t8p)=1.3 v(t8n)=0 v(t9p)=1.3 v(t9n)=0 v(t10p)=1.3 v(t10n)=0 v(t11p)=1.3 v(t11n)=0
+ v(t12p)=1.3 v(t12n)=0 v(t13p)=1.3 v(t13n)=0 v(t14p)=1.3 v(t14n)=0 v(t15p)=1.3 v(t15n)=0
+ v(t16p)=1.3 v(t16n)=0

* Device bypass with trtol=2, reltol=2e-3, vntol=1e-4 and abstol=1e-9 keeps the line delay within
* 0.6 % of a run with 2 ps steps and reltol=1e-4 (band 0 and band 7 at tt and vc 1.0 V), at a
* tenth of its CPU.
.option method=trap klu bypass=1 trtol=2 reltol=2e-3 vntol=1e-4 abstol=1e-9
* A 10 Gohm shunt on every node lets the operating point converge at ff, where gmin stepping
* otherwise ends on a point with vddl near 0.6 V and the logic at mid-rail. It adds 0.15 nA at
* 1.5 V, against the microamps of the smallest bias branch.
.option rshunt=1e10
.save v(vdd) v(t0p) v(t0n) v(t16p) v(t16n) v(vc) i(vipump) v(vcstep) v(pfirst) v(pratio) v(hold)
.save v(clk) v(clkb) v(t4p) v(t4n) v(vddl) i(vbias)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
let step = v(vcstep)
let pfirst = v(pfirst) * 1n
let pratio = v(pratio)
let holdin = v(hold)
let levels = 1 + floor(1.0 / step + 0.5)
set supplylevel = "$&supply"
set steplevel = "$&step"
set firstperiod = "$&pfirst"
set periodratio = "$&pratio"
set holdperiods = "$&holdin"
set levelcount = "$&levels"
foreach band 0 1 2 3 4 5 6 7
  reset
  let code = $band
  let bit2 = floor(code / 4)
  let bit1 = floor((code - 4 * bit2) / 2)
  let bit0 = code - 4 * bit2 - 2 * bit1
  let level0 = $supplylevel * (1 - bit0)
  let level1 = $supplylevel * (1 - bit1)
  let level2 = $supplylevel * (1 - bit2)
  alter @vb0[pwl] = [ 0 $supplylevel 0.2n $supplylevel 0.3n $&level0 ]
  alter @vb1[pwl] = [ 0 $supplylevel 0.2n $supplylevel 0.3n $&level1 ]
  alter @vb2[pwl] = [ 0 $supplylevel 0.2n $supplylevel 0.3n $&level2 ]

  * clock period matched to the band's slowest delay, two periods a step
  * The falling start edge comes one period ahead of the first rising edge.
  let period = $firstperiod * $periodratio ^ code
  let fall = 0.3 * period
  let fallend = fall + 80p
  let delay = 1.3 * period
  let width = period / 2 - 80p
  let negative = -$supplylevel
  alter @vckp[pulse] = [ 0 $supplylevel $&delay 80p 80p $&width $&period ]
  alter @vckn[pulse] = [ $supplylevel 0 $&delay 80p 80p $&width $&period ]
  alter @vstartp[pwl] = [ 0 $supplylevel $&fall $supplylevel $&fallend 0 ]
  alter @vstartn[pwl] = [ 0 $&negative $&fall $&negative $&fallend 0 ]
  * The first step can be held for extra held periods, because at the lowest currents the bias
  * takes several edges to move from the operating point to its level under switching.
  let segment = 2 * period
  let offset = ($holdperiods + 1) * period
  set points = ( 0 0.4 )
  let k = 0
  while k < $levelcount
    let ramp = k * segment + offset + 0.2n
    let hold = (k + 1) * segment + offset
    let level = 0.4 + k * $steplevel
    if k > 0
      set points = ( $points $&ramp $&level $&hold $&level )
    else
      set points = ( $points $&hold $&level )
    end
    let k = k + 1
  end
  alter @vvc[pwl] = [ $points ]
  let stop = $levelcount * segment + offset
  tran 20p $&stop 0 200p

  let vin = v(t0p) - v(t0n)
  let vout = v(t16p) - v(t16n)
  let vc = v(vc)
  let ipump = i(vipump)
  wrdata line_band{$band}.txt vin vout vc
  wrdata line_ipump{$band}.txt vc ipump
  destroy all
end

* leg skew, band 1 at vc 0.9 V with a 3 ns clock
* The second run delays clkb's source by 20 ps. Both legs keep their 50 ohm and clkbuf_4.
* Both runs start from band 0 at vc 0.4 V, the one operating point that converges at ff, and
* get three more periods for the bias to follow the step.
let period = 3n
let fall = 0.3 * period
let delay = 1.3 * period
let width = period / 2 - 80p
let stop = 1.3 * period + 8 * period
let negative = -$supplylevel
foreach late 0 20
  reset
  alter @vb0[pwl] = [ 0 $supplylevel 0.2n $supplylevel 0.3n 0 ]
  alter @vb1[pwl] = [ 0 $supplylevel 1 $supplylevel ]
  alter @vb2[pwl] = [ 0 $supplylevel 1 $supplylevel ]
  alter @vvc[pwl] = [ 0 0.4 0.2n 0.4 0.3n 0.9 ]
  let shift = $late * 1p
  let delayn = delay + shift
  let falln = fall + shift
  let fallendn = falln + 80p
  let fallend = fall + 80p
  alter @vckp[pulse] = [ 0 $supplylevel $&delay 80p 80p $&width $&period ]
  alter @vckn[pulse] = [ $supplylevel 0 $&delayn 80p 80p $&width $&period ]
  alter @vstartp[pwl] = [ 0 $supplylevel $&fall $supplylevel $&fallend 0 ]
  alter @vstartn[pwl] = [ 0 $&negative $&falln $&negative $&fallendn 0 ]
  tran 5p $&stop 0 20p
  let vddl = v(vddl)
  wrdata line_skew{$late}.txt v(clk) v(clkb) v(t4p) v(t4n) vddl
  destroy all
end

* power-down current of the line_bias pin, band 1 at vc 0.9 V, clock running with a 20 ns period
* pdn rises during the run, because an operating point in power-down leaves the taps floating.
* vddl then creeps up for about 100 ns as the follower unloads.
reset
let period = 20n
let negative = -$supplylevel
let fall = 0.3 * period
let fallend = fall + 80p
let delay = 1.3 * period
let width = period / 2 - 80p
alter @vckp[pulse] = [ 0 $supplylevel $&delay 80p 80p $&width $&period ]
alter @vckn[pulse] = [ $supplylevel 0 $&delay 80p 80p $&width $&period ]
alter @vstartp[pwl] = [ 0 $supplylevel $&fall $supplylevel $&fallend 0 ]
alter @vstartn[pwl] = [ 0 $&negative $&fall $&negative $&fallend 0 ]
alter @vpd[pwl] = [ 0 $supplylevel 5n $supplylevel 5.1n 0 ]
alter @vb0[pwl] = [ 0 $supplylevel 0.2n $supplylevel 0.3n 0 ]
alter @vb1[pwl] = [ 0 $supplylevel 1 $supplylevel ]
alter @vb2[pwl] = [ 0 $supplylevel 1 $supplylevel ]
alter @vvc[pwl] = [ 0 0.4 0.2n 0.4 0.3n 0.9 ]
tran 100p 200n 0 1n
let ibias = -i(vbias)
wrdata line_pdn.txt ibias
.endc
.end
