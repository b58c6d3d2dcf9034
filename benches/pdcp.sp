pdcp: sampler, pulse generator and charge pump, charge per cycle against phase error
.param err=0
.param tper=2n
.param phdel=0.5n
.param phper=2n

* supplies, one per block under test
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}

* ref and ph from 50 ohm sources through clkbuf_4, as the phase buffers drive them
vref refs 0 pulse(0 {vdd} 0.5n 80p 80p {tper/2-80p} {tper})
rref refs refin 50
xbref refin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
vph phs 0 pulse(0 {vdd} {phdel+err} 80p 80p {phper/2-80p} {phper})
rph phs phin 50
xbph phin 0 0 vdd vdd ph sky130_fd_sc_hd__clkbuf_4

* phase-output loads as in dll_core: 20 fF of wire, an output clkbuf_4 and a tap clkbuf_2 each
cref ref 0 20f
xrefout ref 0 0 vdd vdd refout sky130_fd_sc_hd__clkbuf_4
xreftap ref 0 0 vdd vdd reftap sky130_fd_sc_hd__clkbuf_2
cph ph 0 20f
xphout ph 0 0 vdd vdd phout sky130_fd_sc_hd__clkbuf_4
xphtap ph 0 0 vdd vdd phtap sky130_fd_sc_hd__clkbuf_2

* tap loads as in dll_core: the coarse clock buffer on reftap and its twin on phtap
xrefck reftap 0 0 vdd vdd coarse_ck sky130_fd_sc_hd__clkbuf_1
xphload phtap 0 0 vdd vdd phload sky130_fd_sc_hd__clkbuf_1
creftap reftap 0 3f
cphtap phtap 0 3f

* detector under test
xsdet phtap reftap det_q late 0 vdds 0 sampler
xpulse reftap phtap late up upb dn dnb xup xdn vddp 0 pulse_gen
xpump up upb dn dnb xup xdn vdd 0 ipump vc vddc 0 charge_pump

* synchroniser input on late, gate load on the unused sampler output
clate late 0 10f
xlsync late 0 0 vdd vdd late_sync sky130_fd_sc_hd__inv_1
xqdet det_q 0 0 vdd vdd det_q_load sky130_fd_sc_hd__inv_1

* ipump from a 40 uA bench current through a pmos mirror
ibias pbias 0 40u
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xmpo ipump pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4

* vc held by a fixture, so its current is the pump output
vhold vc 0 0.9

* static pumps: up on, down on, and idle for the dummy follower
* The extra charge goes with each static side, so both currents carry it alike.
xmpi ipi pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xpumpi 0 vdd 0 vdd vdd 0 vdd 0 ipi vci vdd 0 charge_pump
vci vci 0 0.9
xmpu ipu pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xmpd ipd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xpumpu vdd 0 0 vdd vdd 0 vdd bst ipu vcu vdd 0 charge_pump
xpumpd 0 vdd vdd 0 0 vdd vdd bst ipd vcd vdd 0 charge_pump
vbst bst 0 0

* extra charge alone: main switches idle, extra current up or down into vc
xmpx ipx pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xmpy ipy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xpumpx 0 vdd 0 vdd vdd 0 vdd 0 ipx vcx vdd 0 charge_pump
xpumpy 0 vdd 0 vdd 0 vdd vdd 0 ipy vcy vdd 0 charge_pump
vcx vcx 0 0.9
vcy vcy 0 0.9
vcu vcu 0 0.9
vcd vcd 0 0.9

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* pump currents and dummy tracking over the control range
set dum_err = 0
foreach v 0.35 0.5 0.9 1.3 1.45
  alter vcu dc=$v
  alter vcd dc=$v
  alter vci dc=$v
  op
  let iup = i(vcu)*1e6
  let idn = -i(vcd)*1e6
  let mis = 200*(iup - idn)/(iup + idn)
  let dum = abs(v(xpumpi.dum) - $v)*1e3
  if dum > $dum_err
    set dum_err = $&dum
  end
  echo "Pump at vc $v V: up $&iup uA, down $&idn uA, idle dummy off by $&dum mV"
  if $v = 0.5
    set mis_0p5 = $&mis
  end
  if $v = 0.9
    let xup = i(vcx)*1e9
    let xdn = -i(vcy)*1e9
    set extra_up_na = $&xup
    set extra_dn_na = $&xdn
    set mis_0p9 = $&mis
    set iup_0p9 = $&iup
    set idn_0p9 = $&idn
  end
  if $v = 1.3
    set mis_1p3 = $&mis
  end
end

* boosted currents at vc 0.9 V
alter vcu dc=0.9
alter vcd dc=0.9
let vboost = v(vdd)
alter vbst dc=$&vboost
op
let boost_up = i(vcu)*1e6/$iup_0p9
let boost_dn = -i(vcd)*1e6/$idn_0p9
set boost_up = $&boost_up
set boost_dn = $&boost_dn
alter vbst dc=0

* charge per cycle over the fourth cycle, errors -20 to +20 ps
set qlist = ( )
foreach e -20 -18 -16 -14 -12 -10 -8 -6 -4 -2 0 2 4 6 8 10 12 14 16 18 20
  alterparam err = {$e*1e-12}
  reset
  tran 1p 8.1n 0 4p
  linearize i(vhold) i(vdds) i(vddp) i(vddc) v(vdd) v(up) v(upb) v(dn) v(dnb) v(ref) v(late)
  let ivc = i(vhold)
  let window = ivc[6000,7999]
  let q = mean(window)*2e-9*1e15
  set qlist = ( $qlist $&q )
  echo "Offset $e ps: charge $&q fC"
  if $e = 0
    let isam = i(vdds)
    let ipg = i(vddp)
    let icp = i(vddc)
    let p_sampler = -mean(isam[6000,7999])*v(vdd)[0]*1e6
    let p_pulse = -mean(ipg[6000,7999])*v(vdd)[0]*1e6
    let p_pump = -mean(icp[6000,7999])*v(vdd)[0]*1e6
    set p_sampler = $&p_sampler
    set p_pulse = $&p_pulse
    set p_pump = $&p_pump
    let vhalf = v(vdd)[0]/2
    set vhalf = $&vhalf
    meas tran t0_dn_s trig v(dn) val=$vhalf rise=1 td=6n targ v(dn) val=$vhalf fall=1 td=6n
    meas tran t0_upb_s trig v(upb) val=$vhalf fall=1 td=6n targ v(upb) val=$vhalf rise=1 td=6n
    let vlow = v(vdd)[0]*0.1
    let vhigh = v(vdd)[0]*0.9
    set vlow = $&vlow
    set vhigh = $&vhigh
    meas tran rise_dn_s trig v(dn) val=$vlow rise=1 td=6n targ v(dn) val=$vhigh rise=1 td=6n
    meas tran fall_upb_s trig v(upb) val=$vhigh fall=1 td=6n targ v(upb) val=$vlow fall=1 td=6n
    let t0_dn = t0_dn_s*1e12
    let t0_up = t0_upb_s*1e12
    set t0_dn = $&t0_dn
    set t0_up = $&t0_up
  end
end

* clock to output, data toggling every cycle
alterparam err = 0
alterparam phdel = 1.5n
alterparam phper = 4n
reset
tran 1p 10.5n 0 4p
meas tran tcq_fall_s trig v(ref) val=$vhalf rise=4 targ v(late) val=$vhalf fall=1 td=6.5n
meas tran tcq_rise_s trig v(ref) val=$vhalf rise=5 targ v(late) val=$vhalf rise=1 td=8.5n

setplot new
let err_ps = vector(21)
let q_fc = vector(21)
let k = 0
foreach q $qlist
  let q_fc[k] = $q
  let err_ps[k] = 2*k - 20
  let k = k + 1
end
setscale err_ps
wrdata pdcp.txt q_fc

echo "mismatch_pct_0p5 = $mis_0p5"
echo "mismatch_pct_0p9 = $mis_0p9"
echo "mismatch_pct_1p3 = $mis_1p3"
echo "dummy_error_mv = $dum_err"
echo "i_up_ua = $iup_0p9"
echo "i_dn_ua = $idn_0p9"
echo "extra_up_na = $extra_up_na"
echo "extra_dn_na = $extra_dn_na"
echo "boost_up_ratio = $boost_up"
echo "boost_dn_ratio = $boost_dn"
echo "t0_dn_ps = $t0_dn"
echo "t0_up_ps = $t0_up"
echo "p_sampler_uw = $p_sampler"
echo "p_pulse_gen_uw = $p_pulse"
echo "p_pump_uw = $p_pump"
.endc
.end
