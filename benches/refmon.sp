* ref_monitor bench: timeout after the clock stops, release when it returns

.param fclk=500e6
.param tper={1/fclk}
.param npulse=60
.param tstart=1n
.param tgap=1u
.param base=0
.param swing={vdd}
.csparam vdd_v={vdd}
.csparam tper_v={tper}

Vdd vdd 0 {vdd}
Vmon vddmon 0 {vdd}

* two bursts of clock separated by the gap, 50 ohm source with 80 ps edges
Vburst1 clksrc mid pulse({base} {base+swing} {tstart} 80p 80p {tper/2-80p} {tper} {npulse})
Vburst2 mid 0 pulse(0 {swing} {tstart+npulse*tper+tgap} 80p 80p {tper/2-80p} {tper} {npulse})
Rclk clksrc clkin 50
Xinv clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2
Cclk clk 0 5f

Xdut clk ref_lost vddmon 0 ref_monitor

* load: wire and one flip-flop input
Cload ref_lost 0 5f
Xff ckff ref_lost 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
Vckff ckff 0 0
Cq ffq 0 1f

.option method=trap
.control
set num_threads=1
let vh = 0.5 * vdd_v
let worst_timeout = 0
let best_timeout = 1
let worst_release = 0
let worst_running = 0

* case 0 and 1 at 500 MHz with the clock stopping high and low, case 2 at 250 MHz
foreach case 0 1 2
  if $case = 1
    alterparam base=$&vdd_v
    alterparam swing=-$&vdd_v
  end
  if $case = 2
    alterparam base=0
    alterparam swing=$&vdd_v
    alterparam fclk=250e6
  end
  reset
  let per = tper_v
  let tend = 2 * 60 * per + 1u + 100n
  tran 10p $&tend

  let tlast = 0
  let tnext = 0
  let tlost = 0
  let tback = 0
  let runmax = 1
  let backmax = 1
  meas tran tlast when v(clk)=$&vh cross=120 > /dev/null
  meas tran tnext when v(clk)=$&vh cross=121 > /dev/null
  meas tran tlost when v(ref_lost)=$&vh rise=1 td=20n > /dev/null
  meas tran tback when v(ref_lost)=$&vh fall=1 td=$&tnext > /dev/null
  let tsettle = 40 * per
  let tback_settle = tnext + 10 * per
  meas tran runmax max v(ref_lost) from=$&tsettle to=$&tlast > /dev/null
  meas tran backmax max v(ref_lost) from=$&tback_settle to=$&tend > /dev/null

  let timeout = (tlost - tlast) * 1e9
  let release = (tback - tnext) / per
  let running = runmax
  if backmax > running
    let running = backmax
  end
  echo "case $case: last edge $&tlast s, ref_lost rises $&tlost s, timeout $&timeout ns, release $&release cycles, highest ref_lost while running $&running V"
  if timeout > worst_timeout
    let worst_timeout = timeout
  end
  if timeout < best_timeout * 1e9
    let best_timeout = timeout * 1e-9
  end
  if release > worst_release
    let worst_release = release
  end
  if running > worst_running
    let worst_running = running
  end
  if $case = 0
    meas tran imon avg i(vmon) from=$&tsettle to=$&tlast > /dev/null
    let power_uw = -imon * vdd_v * 1e6
    echo "power_uw = $&power_uw"
    echo "timeout_stop_high_ns = $&timeout"
  end
  if $case = 1
    echo "timeout_stop_low_ns = $&timeout"
  end
  if $case = 2
    echo "timeout_250mhz_ns = $&timeout"
    echo "lost_max_250mhz_v = $&running"
  end
end
let best_ns = best_timeout * 1e9
echo "timeout_min_ns = $&best_ns"
echo "timeout_max_ns = $&worst_timeout"
echo "release_max_cycles = $&worst_release"
echo "lost_max_running_v = $&worst_running"
.endc
.end
