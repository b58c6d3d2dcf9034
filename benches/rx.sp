* ref_receiver bench: clk duty, delay, power and supply tone at 500 MHz

.param per=2n duty=0.5 tedge=80p swing=0.2 vcm=0.9 tone=0
.param thigh={duty*per-tedge} tlow={(1-duty)*per-tedge}
.param vavg={vcm-swing/2+duty*swing}

* supplies, with an optional tone at an eighth of the reference
Vsup vdd_base 0 {vdd}
Vtone vdd vdd_base sin(0 {tone/2} {1/(8*per)} 0 0 0)
Vload vload 0 {vdd}

* reference legs from 50 ohm with 1 pF pads
* Each leg starts at its average level, so the on-chip coupling caps begin in steady state.
Vsrcp srcp 0 pwl(0 {vavg} 1n {vavg} {1n+tedge/2} {vcm+swing/2} {1n+tedge/2+thigh} {vcm+swing/2}
+ {1n+tedge*1.5+thigh} {vcm-swing/2} {1n+tedge*1.5+thigh+tlow} {vcm-swing/2} {1n+tedge*2.5+thigh+tlow} {vcm+swing/2}
+ r={1n+tedge/2})
Vsrcn srcn 0 pwl(0 {2*vcm-vavg} 1n {2*vcm-vavg} {1n+tedge/2} {vcm-swing/2} {1n+tedge/2+thigh} {vcm-swing/2}
+ {1n+tedge*1.5+thigh} {vcm+swing/2} {1n+tedge*1.5+thigh+tlow} {vcm+swing/2} {1n+tedge*2.5+thigh+tlow} {vcm-swing/2}
+ r={1n+tedge/2})
Rsrcp srcp refp 50
Rsrcn srcn refn 50
Cpadp refp 0 1p
Cpadn refn 0 1p

Xdut refp refn clk clkb vdd 0 ref_receiver

* clk and clkb: input cell of the line, with its own bias
Vvc vc 0 0.9
Vpdn pdn 0 0
Xbias vc 0 0 0 pdn vbn vbp vddl ipump vload 0 line_bias
XMpump ipump ipump 0 0 sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xcell clk clkb t0p t0n vbn vbp vddl 0 delay_cell
Xnext t0p t0n t1p t1n vbn vbp vddl 0 delay_cell
Ct0p t0p 0 7f $ wire, 45 um
Ct0n t0n 0 7f $ wire, 45 um
Cclk clk 0 15f $ wire, 100 um
Cclkb clkb 0 15f $ wire, 100 um

* clk also clocks the divider and the monitor, and clkb carries the same load
Xdiv clk div vload 0 divider
Xmon clk lost vload 0 ref_monitor
Xdivb clkb divb vload 0 divider
Xmonb clkb lostb vload 0 ref_monitor

* Only what the measures read is kept, because each run stores about 14000 time points.
.save v(refp) v(refn) v(clk) v(clkb) v(xdut.vddf) i(vtone) v(vdd_base)
.option method=trap klu
.control
set num_threads=1

* The supply filter takes about 100 ns to settle, so every figure is taken after tsettle.
* A measured time keeps seven digits, 0.1 ps at 100 ns, so the tone cycles take each delay as one
* trig-targ interval.
let tsettle = 100n

* 500 MHz, 50 %, and the same cycles with a 40 mV tone
alterparam per=2n
alterparam duty=0.5
alterparam tone=0
reset
tran 5p 134n 0 10p
set plain_plot = $curplot
let vdiff = v(refp) - v(refn)
let vmid = 0.5 * mean(v(xdut.vddf))
let delays = vector(16)
let k = 0
while k < 16
  let tstart = tsettle + k * 2n
  meas tran tref when vdiff=0 rise=1 td=$&tstart > meas.log
  meas tran delay trig vdiff val=0 rise=1 td=$&tstart targ v(clk) val=$&vmid rise=1 td=$&tref >> meas.log
  let delays[k] = 1e12 * delay
  let k = k + 1
end
meas tran tref when vdiff=0 rise=1 td=$&tsettle > meas.log
meas tran tr1 when v(clk)=$&vmid rise=1 td=$&tref >> meas.log
meas tran tf1 when v(clk)=$&vmid fall=1 td=$&tr1 >> meas.log
meas tran tr2 when v(clk)=$&vmid rise=1 td=$&tf1 >> meas.log
meas tran tbf when v(clkb)=$&vmid fall=1 td=$&tref >> meas.log
meas tran ivdd avg i(vtone) from=$&tr1 to=$&tr2 >> meas.log
let duty = 100 * (tf1 - tr1) / (tr2 - tr1)
let delay = 1e12 * (tr1 - tref)
let skew = 1e12 * (tbf - tr1)
let power = -1e6 * ivdd * v(vdd_base)[0]
let vddf = mean(v(xdut.vddf))
echo "duty_500_pct = $&duty"
echo "delay_500_ps = $&delay"
echo "skew_500_ps = $&skew"
echo "power_500_uw = $&power"
echo "vddf_500_v = $&vddf"

alterparam tone=0.04
reset
tran 5p 134n 0 10p
let vdiff = v(refp) - v(refn)
let vmid = 0.5 * mean(v(xdut.vddf))
let delays = vector(16)
let k = 0
while k < 16
  let tstart = tsettle + k * 2n
  meas tran tref when vdiff=0 rise=1 td=$&tstart > meas.log
  meas tran delay trig vdiff val=0 rise=1 td=$&tstart targ v(clk) val=$&vmid rise=1 td=$&tref >> meas.log
  let delays[k] = 1e12 * delay
  let k = k + 1
end
let shift = delays - {$plain_plot}.delays
let tone_pp = maximum(shift) - minimum(shift)
echo "tone_delay_pp_ps = $&tone_pp"

.endc
.end
