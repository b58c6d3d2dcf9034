* phase buffer: delay-line tap to CMOS phase
.subckt phase_buffer inp inn out pdn vdd vss

* power-down inverter
XMpi pdnb pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ static, size free
XMni pdnb pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, size free

* input inverters, each with its own header and footer
XM1 x inp tailx vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um bounds the tap load, lvt turns on earlier on the tap ramp
XM2 y inn taily vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ as XM1
XM3 x inp headx vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switching point near mid tap swing
XM4 y inn heady vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switching point near mid tap swing
XMfx tailx pdnb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ power-down switch, twice the pair
XMfy taily pdnb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ power-down switch, twice the pair
XMhx headx pdn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ power-down switch, twice the pfet
XMhy heady pdn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ power-down switch, twice the pfet

* Mismatch of the rising phase edge
* The spacing counts only the rising phase edge, which XM1, XM4, XM8 and XM13 set. The nfets that
* switch x, y, a and b are lvt, because a standard nfet below 1 um has two to four times the Vt
* mismatch of an lvt one of the same size. XM8 and XM13 are sized for their Vt sigma, and XM14
* follows XM13 so that the falling edge keeps pace.

* cross-coupled inverters on x and y
* The line's falling leg runs about 100 ps ahead of its rising leg, so both legs are low for a while at
* every edge. These inverters make x and y follow the two legs together instead of each its own.
XMx1 x y vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weaker than the input inverters
XMx2 x y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt for matching, long to stay weaker than the input inverters
XMx3 y x vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ weaker than the input inverters
XMx4 y x vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt for matching, long to stay weaker than the input inverters

* power-down clamps, out held low
* Each input stack is cut at both ends, so the clamps find no path through the inputs.
XMcx x pdnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
XMcy y pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum

* restoring inverters
XM5 a x vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ drives latch and dummy
XM6 a x vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ matches XM8, so a and b load the latch alike
XM7 b y vdd vdd sky130_fd_pr__pfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ drives latch and driver
XM8 b y vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18 $ sets the rising phase edge, 10.5 mV Vt sigma

* cross-coupled inverters
* They pull a and b together, so each output edge averages both tap legs.
XM9 a b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about half the restoring pfet
XM10 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weaker than the restoring nfet
XM11 b a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about half the restoring pfet
XM12 b a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weaker than the restoring nfet

* output driver on b
XM13 out b vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ pulls the rising phase edge, 7.2 mV Vt sigma
XM14 out b vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ keeps the duty near 50 %

* driver gates on a, as gate capacitors
* These used to be a dummy inverter with nothing on its output. That node had only its own
* junctions, so it switched in a few ps and set the simulator's step and Newton count at every
* edge, three times over at ff and -40 C.
XM15 vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.15 ad=1.276 as=1.276 pd=9.38 ps=9.38 $ same gate as XM13
XM16 vss a vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38 $ same gate as XM14
.ends phase_buffer
