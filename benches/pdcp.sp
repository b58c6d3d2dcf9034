pdcp: sampler, pulse generator and charge pump, charge per cycle against phase error
.param tper=2n
.param phdel=0.1n
.param phper=2n

* supplies, one per block under test
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}

* ref and ph from 50 ohm sources through clkbuf_4, as the phase buffers drive them
vref refs 0 pulse(0 {vdd} 0.1n 80p 80p {tper/2-80p} {tper})
rref refs refin 50
xbref refin 0 0 vdd vdd ref sky130_fd_sc_hd__clkbuf_4
vph phs 0 pulse(0 {vdd} {phdel} 80p 80p {phper/2-80p} {phper})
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
xpulse reftap phtap late vdd up upb dn dnb xup xdn vddp 0 pulse_gen
xpump up upb dn dnb xup xdn vdd 0 ipump vc vddc 0 charge_pump

* synchroniser input on late, gate load on the unused sampler output
clate late 0 10f
xlsync late 0 0 vdd vdd late_sync sky130_fd_sc_hd__inv_1
xqdet det_q 0 0 vdd vdd det_q_load sky130_fd_sc_hd__inv_1

* ipump through a pmos mirror, at the lowest and then the highest lock-point pump current (24.5 uA
* at ff and 250 MHz, 131.5 uA at ss and 500 MHz), which the pump's one-unit diode passes on whole
.param ibias_ua=24.5
.csparam ibias_low_a={ibias_ua*1e-6}
.csparam ph_delay_s={phdel}
.csparam ph_period_s={phper}
ibias pbias 0 {ibias_ua*1e-6}
xmpb pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xmpo ipump pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4

* vc held by a fixture, so its current is the pump output
vhold vc 0 0.9

* static pump, its switches set from sources for each operating point
xmps ips pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=4
xpumps su sub sd sdb sxu sxd vdd sbst ips vcs vdd 0 charge_pump
vsu su 0 0
vsub sub 0 {vdd}
vsd sd 0 0
vsdb sdb 0 {vdd}
vsxu sxu 0 {vdd}
vsxd sxd 0 0
vsbst sbst 0 0
vcs vcs 0 0.9

.option method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let vhigh_dc = v(vdd)
set vh = $&vhigh_dc

* pump currents and dummy tracking over the control range
* Both extra legs run into the dummy while the up and down currents are read.
set dum_err = 0
foreach v 0.35 0.5 0.9 1.3 1.45
  alter vcs dc=$v

  * idle, extra current up: dummy error and the extra up current
  alter vsu dc=0
  alter vsub dc=$vh
  alter vsd dc=0
  alter vsdb dc=$vh
  alter vsxu dc=$vh
  alter vsxd dc=0
  op
  let dum = abs(v(xpumps.dum) - $v)*1e3
  if dum > $dum_err
    set dum_err = $&dum
  end
  set dum = $&dum
  let xup = i(vcs)*1e9
  set xup = $&xup

  * idle, extra current down
  alter vsxu dc=0
  alter vsxd dc=$vh
  op
  let xdn = -i(vcs)*1e9
  set xdn = $&xdn

  * down on
  alter vsxd dc=0
  alter vsd dc=$vh
  alter vsdb dc=0
  op
  let idn = -i(vcs)*1e6
  set idn = $&idn

  * up on
  alter vsd dc=0
  alter vsdb dc=$vh
  alter vsu dc=$vh
  alter vsub dc=0
  alter vsxu dc=0
  alter vsxd dc=0
  op
  let iup = i(vcs)*1e6
  set iup = $&iup

  * Every op is a plot of its own, so the figures are carried in variables.
  let mis = 200*($iup - $idn)/($iup + $idn)
  echo "Pump at vc $v V: up $iup uA, down $idn uA, idle dummy off by $dum mV"
  if $v = 0.5
    set mis_0p5 = $&mis
  end
  if $v = 0.9
    set extra_up_na = $xup
    set extra_dn_na = $xdn
    set mis_0p9 = $&mis
    set iup_0p9 = $iup
    set idn_0p9 = $idn
  end
  if $v = 1.3
    set mis_1p3 = $&mis
  end
end

* boosted currents at vc 0.9 V
alter vcs dc=0.9
alter vsbst dc=$vh
op
let boost_up = i(vcs)*1e6/$iup_0p9
set boost_up = $&boost_up
alter vsu dc=0
alter vsub dc=$vh
alter vsd dc=$vh
alter vsdb dc=0
alter vsxu dc=0
alter vsxd dc=0
op
let boost_dn = -i(vcs)*1e6/$idn_0p9
set boost_dn = $&boost_dn

* static pump back to idle without boost for the transients
alter vsbst dc=0
alter vsd dc=0
alter vsdb dc=$vh
alter vsxu dc=$vh
alter vsxd dc=0

* clock to output, data toggling every cycle
let ph_high = 2e-9 - 80e-12
alter @vph[pulse] = [ 0 $vh 1.1e-9 80e-12 80e-12 $&ph_high 4e-9 ]
tran 1p 5.6n 0 5p
let vhalf = $vh/2
set vhalf = $&vhalf
meas tran tcq_fall_s trig v(ref) val=$vhalf rise=2 targ v(late) val=$vhalf fall=1 td=2.1n
meas tran tcq_rise_s trig v(ref) val=$vhalf rise=3 targ v(late) val=$vhalf rise=1 td=4.1n

* charge per cycle against error, one staircase a side at each current
* ph slips 2 ps a cycle against ref, from beyond the far end of a side toward 0 ps, and every
* cycle after the first runin - 1 cycles is read. A cycle's extra charge follows the decision of the edge
* before, and a wrong one leaves the dummy off for about four cycles at the low current (2.9 ns
* at ss) and two at the high one. The first cycle pumps on the sampler's operating-point state,
* so the run-in waits most of that out. Every later decision already lies on the next cycle's
* side.
* At ss the sampler decides 0 ps by the side it comes from, so both sides read 0 ps and the table
* keeps the left one unless it decided late.
* The 3 ps cap at the low current keeps every charge within about 0.003 fC of a read at reltol
* 1e-4, where 5 ps is off by up to 0.012 fC.
save i(vhold) i(vdds) i(vddp) i(vddc) v(late) v(up) v(upb) v(dn) v(dnb)
foreach level 1 2
  if $level = 1
    alter ibias dc=$&ibias_low_a
    set span = 20
    set level_name = low
    set table = pdcp_low.txt
    set stair_step = 3p
    set runin = 5
  else
    alter ibias dc=131.5e-6
    set span = 6
    set level_name = high
    set table = pdcp_high.txt
    set stair_step = 5p
    set runin = 3
  end
  set qleft = ( )
  set qright = ( )
  foreach side -1 1
    let count = $runin + $span/2
    set count = $&count
    let first_ps = $side*($span + 2*($runin - 1))
    set errlist = ( )
    let k = 0
    while k < count
      let error_ps = first_ps - 2*$side*k
      set errlist = ( $errlist $&error_ps )
      let k = k + 1
    end

    * ph slips 2 ps a cycle against ref
    let ph_delay = ph_delay_s + first_ps*1e-12
    let ph_period = ph_period_s - 2e-12*$side
    let ph_high = ph_period/2 - 80e-12
    alter @vph[pulse] = [ 0 $vh $&ph_delay 80e-12 80e-12 $&ph_high $&ph_period ]
    let tstop = (count - 1)*ph_period_s + ph_delay_s + 1.5e-9
    tran 1p $&tstop 0 $stair_step

    let k = 0
    foreach error_ps $errlist
      let from = ph_delay_s + k*ph_period_s - 0.5e-9
      let to = from + ph_period_s
      let k = k + 1
      if k >= $runin
        meas tran qcycle integ i(vhold) from=$&from to=$&to
        let q = qcycle*1e15
        echo "Offset $error_ps ps, $level_name current: charge $&q fC"
        if k < $count
          if $side = -1
            set qleft = ( $qleft $&q )
          else
            set qright = ( $&q $qright )
          end
        end
      end
    end
    meas tran late_zero find v(late) at=$&to
    if $side = -1
      set q_left_zero = $&q
      set left_late = 0
      if late_zero > $vh/2
        set left_late = 1
      end
    else
      set q_right_zero = $&q
    end

    * detector power and pulse widths on the left side's 0 ps cycle at the low current
    if $level = 1
    if $side = -1
      meas tran isam avg i(vdds) from=$&from to=$&to
      meas tran ipg avg i(vddp) from=$&from to=$&to
      meas tran icp avg i(vddc) from=$&from to=$&to
      let p_sampler = -isam*$vh*1e6
      let p_pulse = -ipg*$vh*1e6
      let p_pump = -icp*$vh*1e6
      set p_sampler = $&p_sampler
      set p_pulse = $&p_pulse
      set p_pump = $&p_pump
      meas tran t0_dn_s trig v(dn) val=$vhalf rise=1 td=$&from targ v(dn) val=$vhalf fall=1 td=$&from
      meas tran t0_upb_s trig v(upb) val=$vhalf fall=1 td=$&from targ v(upb) val=$vhalf rise=1 td=$&from
      let t0_dn = t0_dn_s*1e12
      let t0_up = t0_upb_s*1e12
      set t0_dn = $&t0_dn
      set t0_up = $&t0_up
    end
    end
  end

  set q_zero = $q_left_zero
  if $left_late
    set q_zero = $q_right_zero
  end
  echo "Zero error, $level_name current: late $left_late, charge $q_zero fC"
  set qlist = ( $qleft $q_zero $qright )

  setplot new
  let count = 2*$span/2 + 1
  let err_ps = vector(count)
  let q_fc = vector(count)
  let k = 0
  foreach q $qlist
    let q_fc[k] = $q
    let err_ps[k] = 2*k - $span
    let k = k + 1
  end
  setscale err_ps
  wrdata $table q_fc
end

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
