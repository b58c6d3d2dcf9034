* vc_comparator and vc_dac bench: 6-step successive approximation of vc from 0.35 to 1.45 V

.param tstrobe=0.1n
.csparam vdd_v={vdd}

Vdd vdd 0 {vdd}
Vcmp vddcmp 0 {vdd}

* vc held on the loop capacitor, fed through 1 Mohm so kickback shows
Vvc vcsrc 0 dc 0.35
Rvc vcsrc vc 1meg
Cvc vc 0 2p

* DAC bits and preset from bench sources through kit inverters
Vb0 b0 0 dc {vdd}
Vb1 b1 0 dc {vdd}
Vb2 b2 0 dc {vdd}
Vb3 b3 0 dc {vdd}
Vb4 b4 0 dc {vdd}
Vb5 b5 0 dc {vdd}
Vpre pre 0 dc {vdd}
Xi0 b0 0 0 vdd vdd d0 sky130_fd_sc_hd__inv_1
Xi1 b1 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_1
Xi2 b2 0 0 vdd vdd d2 sky130_fd_sc_hd__inv_1
Xi3 b3 0 0 vdd vdd d3 sky130_fd_sc_hd__inv_1
Xi4 b4 0 0 vdd vdd d4 sky130_fd_sc_hd__inv_1
Xi5 b5 0 0 vdd vdd d5 sky130_fd_sc_hd__inv_1
Xip pre 0 0 vdd vdd preset sky130_fd_sc_hd__inv_1

Xdac d0 d1 d2 d3 d4 d5 preset vc vdac vdd 0 vc_dac

* one strobe edge, 50 ohm source with 80 ps edges and a kit inverter
Vstb stbsrc 0 pulse({vdd} 0 {tstrobe} 80p 80p 20n 40n)
Rstb stbsrc stbin 50
Xistb stbin 0 0 vdd vdd strobe sky130_fd_sc_hd__inv_2
Cstb strobe 0 3f

Xcmp vc vdac strobe out vddcmp 0 vc_comparator

* load: wire and one flip-flop data input
Cout out 0 5f
Xff ckff out 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
Vckff ckff 0 0
Cq ffq 0 1f

.option method=trap klu
.control
set num_threads=1
save v(out) v(xcmp.opq) v(xcmp.onq) v(xcmp.op) v(xcmp.on) v(xcmp.seln) v(vc) i(vcmp)
let vh = 0.5 * vdd_v
let kick_max = 0
let undecided = 0
let static_uw = 0
* raw table for meas.sar
echo "vc_v code vdd_v" > cmp.txt

* 45 points of vc, six trials each
let index = 0
while index < 45
  let vcin = 0.35 + 0.025 * index
  alter vvc dc = $&vcin
  let code = 0
  foreach weight 32 16 8 4 2 1
    let trial = code + $weight
    foreach k 0 1 2 3 4 5
      let bit = floor(trial / 2^$k) - 2 * floor(trial / 2^($k + 1))
      let level = vdd_v * (1 - bit)
      alter vb$k dc = $&level
    end

    * One strobe edge at 0.1 ns, result read 2 ns later. At ss the last output edge comes 1.46 ns
    * after the strobe edge. The last trial of the first point runs 1 ns longer for static_power_uw.
    let tread = 2.1e-9
    if index = 0 & $weight = 1
      let tread = 3.1e-9
    end
    tran 10p $&tread
    let last = length(time) - 1
    let outv = v(out)[last]
    * A trial whose selected latch has not split by vdd/2 is counted, because the SR latch
    * would then hold the previous result.
    let split = abs(v(xcmp.opq)[last] - v(xcmp.onq)[last])
    if v(xcmp.seln)[last] > vh
      let split = abs(v(xcmp.op)[last] - v(xcmp.on)[last])
    end
    if split < vh
      let undecided = undecided + 1
      echo "undecided strobe at vc $&vcin V, trial code $&trial, op-on split $&split V"
    end
    * Trap rings on the supply current from one time point to the next, so the static current
    * is the integral mean over the last nanosecond, not its last sample.
    if index = 0 & $weight = 1
      meas tran icmp_static avg i(vcmp) from=2.1n to=3.1n > meas.log
      let static_uw = -icmp_static * vdd_v * 1e6
    end
    if outv > vh
      let code = trial
    end
    let kick = 1000 * vecmax(abs(v(vc) - vcin))
    if kick > kick_max
      let kick_max = kick
    end
    destroy all
  end
  echo "$&vcin $&code $&vdd_v" >> cmp.txt
  let index = index + 1
end

echo "kickback_max_mv = $&kick_max"
echo "undecided_strobes = $&undecided"
echo "static_power_uw = $&static_uw"
.endc
.end
