* vc_dac bench: levels, output resistance, power and preset settling into 2 pF

.param tpreset=2n
.csparam vdd_v={vdd}

Vdd vdd 0 {vdd}
Vdac vdddac 0 {vdd}

* bits and preset from bench sources through kit inverters
Vb0 b0 0 dc {vdd}
Vb1 b1 0 dc {vdd}
Vb2 b2 0 dc {vdd}
Vb3 b3 0 dc {vdd}
Vb4 b4 0 dc {vdd}
Vb5 b5 0 dc {vdd}
Vpre pre 0 pulse({vdd} 0 {tpreset} 80p 80p 1u 2u)
Rpre pre prein 50
Xi0 b0 0 0 vdd vdd d0 sky130_fd_sc_hd__inv_1
Xi1 b1 0 0 vdd vdd d1 sky130_fd_sc_hd__inv_1
Xi2 b2 0 0 vdd vdd d2 sky130_fd_sc_hd__inv_1
Xi3 b3 0 0 vdd vdd d3 sky130_fd_sc_hd__inv_1
Xi4 b4 0 0 vdd vdd d4 sky130_fd_sc_hd__inv_1
Xi5 b5 0 0 vdd vdd d5 sky130_fd_sc_hd__inv_1
Xip prein 0 0 vdd vdd preset sky130_fd_sc_hd__inv_1

Xdac d0 d1 d2 d3 d4 d5 preset vc vdac vdddac 0 vc_dac

* loads: the comparator on both nets, 2 pF loop capacitor on vc, test current into vdac
Xcmp vc vdac strobe out vdd 0 vc_comparator
Vstb strobe 0 0
Cout out 0 2f
Cvc vc 0 2p
Rvc vc 0 1g
Itest 0 vdac dc 0

.option method=trap
.control
set num_threads=1
let lsb = vdd_v / 64
let vh = 0.5 * vdd_v
let inl_max = 0
let ipeak = 0
let level_err = 0
let vbase = 0
let rout = 0
let pwr26 = 0
let pwr0 = 0
let vfinal = 0
let vlow = 0
let tp = 0
let tset = 0
let settle = 0
let cycles = 0

* static levels at every code
let code = 0
while code < 64
  foreach k 0 1 2 3 4 5
    let bit = floor(code / 2^$k) - 2 * floor(code / 2^($k + 1))
    let level = vdd_v * (1 - bit)
    alter vb$k dc = $&level
  end
  op
  let level_err = (v(vdac) - code * lsb) / lsb
  if abs(level_err) > inl_max
    let inl_max = abs(level_err)
  end
  if -i(vdac) > ipeak
    let ipeak = -i(vdac)
  end
  if code = 0
    echo "level_code0_v = $&v(vdac)"
    let pwr0 = -i(vdac) * vdd_v * 1e6
    echo "power_code0_uw = $&pwr0"
  end
  if code = 26
    echo "level_code26_v = $&v(vdac)"
    let pwr26 = -i(vdac) * vdd_v * 1e6
    echo "power_code26_uw = $&pwr26"
    let vbase = v(vdac)
    alter itest dc = 10u
    op
    let rout = (v(vdac) - vbase) / 10u / 1000
    echo "rout_code26_kohm = $&rout"
    alter itest dc = 0
  end
  if code = 38
    echo "level_code38_v = $&v(vdac)"
  end
  if code = 50
    echo "level_code50_v = $&v(vdac)"
  end
  if code = 63
    echo "level_code63_v = $&v(vdac)"
  end
  let code = code + 1
end
let ipeak_uw = ipeak * vdd_v * 1e6
echo "level_error_max_lsb = $&inl_max"
echo "power_max_uw = $&ipeak_uw"

* preset of 2 pF from 0 V to code 50
foreach k 0 1 2 3 4 5
  let bit = floor(50 / 2^$k) - 2 * floor(50 / 2^($k + 1))
  let level = vdd_v * (1 - bit)
  alter vb$k dc = $&level
end
op
let vfinal = v(vdac)
let vlow = vfinal - lsb / 4
tran 10p 200n
meas tran tp when v(preset)=$&vh rise=1 > /dev/null
meas tran tset when v(vc)=$&vlow rise=1 > /dev/null
let settle = (tset - tp) * 1e9
* clk_div cycles at 62.5 MHz
let cycles = settle / 16
echo "preset_settle_ns = $&settle"
echo "preset_settle_clkdiv_cycles = $&cycles"
.endc
.end
