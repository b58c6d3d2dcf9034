* divider bench: divide ratio, power at 500 MHz, start from arbitrary states

.param fclk=500e6
.param tper={1/fclk}
.param q1init=0 q2init=0 q3init=0 b1init=0 vstart={vdd}

Vdd vdd 0 {vdd}
Vdiv vddiv 0 pwl(0 {vstart} 20n {vstart} 40n {vdd})

* 500 MHz clock, 50 ohm source, 80 ps edges, squared by a kit inverter
Vclk clksrc 0 pulse(0 {vdd} 0.2n 80p 80p {tper/2-80p} {tper})
Rclk clksrc clkin 50
Xinv clkin 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2
Cclk clk 0 3f

Xdut clk clk_div vddiv 0 divider

* load: wire and one flip-flop clock pin
Cload clk_div 0 5f
Xff clk_div dff_d 0 0 vdd vdd dff_q sky130_fd_sc_hd__dfxtp_1
Rd dff_d 0 1
Cq dff_q 0 1f

.csparam vdd_v={vdd}
.ic v(xdut.q1)={q1init} v(xdut.q2)={q2init} v(xdut.q3)={q3init} v(xdut.b1)={b1init}

.option method=trap
.control
set num_threads=1
let vh = 0.5 * vdd_v
let nok = 0
let nrun = 0
let worst = 1

* runs 0 to 4 start from states forced at the operating point, run 5 from a supply ramp
foreach run 0 1 2 3 4 5
  if $run = 1
    alterparam q1init=0
    alterparam q2init=$&vdd_v
    alterparam q3init=$&vdd_v
    alterparam b1init=0
  end
  if $run = 2
    alterparam q1init=$&vdd_v
    alterparam q2init=0
    alterparam q3init=$&vdd_v
    alterparam b1init=0
  end
  if $run = 3
    alterparam q1init=0
    alterparam q2init=$&vdd_v
    alterparam q3init=0
    alterparam b1init=$&vdd_v
  end
  if $run = 4
    alterparam q1init=$&vdd_v
    alterparam q2init=$&vdd_v
    alterparam q3init=$&vdd_v
    alterparam b1init=$&vdd_v
  end
  if $run = 5
    alterparam q1init=0
    alterparam q2init=0
    alterparam q3init=0
    alterparam b1init=0
    alterparam vstart=0
  end
  reset
  tran 5p 150n
  let q1start = v(xdut.q1)[0]
  let q2start = v(xdut.q2)[0]
  let q3start = v(xdut.q3)[0]
  let b1start = v(xdut.b1)[0]
  echo "start state $run: q1 q2 q3 b1 at t=0 are $&q1start $&q2start $&q3start $&b1start V"
  let tdiv = 0
  let tone = 0
  let ttwo = 0
  let tclk = 1
  let trise = 0
  let tfall = 0
  meas tran tdiv trig v(clk_div) val=$&vh td=70n rise=1 targ v(clk_div) val=$&vh td=70n rise=5 > /dev/null
  meas tran tone trig v(clk_div) val=$&vh td=70n rise=1 targ v(clk_div) val=$&vh td=70n rise=2 > /dev/null
  meas tran ttwo trig v(clk_div) val=$&vh td=70n rise=4 targ v(clk_div) val=$&vh td=70n rise=5 > /dev/null
  meas tran trise when v(clk_div)=$&vh td=70n rise=2 > /dev/null
  meas tran tfall when v(clk_div)=$&vh td=$&trise fall=1 > /dev/null
  meas tran tclk trig v(clk) val=$&vh td=70n rise=1 targ v(clk) val=$&vh td=70n rise=33 > /dev/null
  let ratio = 8 * tdiv / tclk
  let cycle_first = 32 * tone / tclk
  let cycle_last = 32 * ttwo / tclk
  let duty = 100 * 4 * (tfall - trise) / tdiv
  if $run = 0
    meas tran ivdiv avg i(vdiv) from=70n to=134n > /dev/null
    let power_uw = -ivdiv * vdd_v * 1e6
    echo "divide_ratio = $&ratio"
    echo "duty_pct = $&duty"
    echo "power_uw = $&power_uw"
  end
  let nrun = nrun + 1
  let good = 0
  if abs(ratio - 8) < 0.05 & abs(cycle_first - 8) < 0.05 & abs(cycle_last - 8) < 0.05
    let good = 1
    let nok = nok + 1
  end
  echo "start state $run: ratio $&ratio, first cycle $&cycle_first, last cycle $&cycle_last (clk periods), good $&good"
end
echo "start_states_ok = $&nok"
echo "start_states_run = $&nrun"
.endc
.end
