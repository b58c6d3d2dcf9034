* charge pump: current-steering pump on vc, mirrored from ipump
.subckt charge_pump up upb dn dnb extra_up extra_dn en boost ipump vc vdd vss

* enable and boost controls
Xeni en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
Xboa en boost vss vss vdd vdd boostn sky130_fd_sc_hd__nand2_1
Xbob boostn vss vss vdd vdd boosti sky130_fd_sc_hd__inv_1

* ipump sink
XMn0 ipump ipump vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=6 $ six units, so the pump runs at a sixth of ipump
Cipump ipump vss 3f $ wire, 20 um

* mirror gates, always biased
* Enable acts on the pulse generator and the extra legs, not on the mirrors. With the mirror gates
* switched, the pmos diode had to slew from vdd on the pump current when the pump was enabled,
* so the down side ran alone for several cycles and pulled vc the wrong way.
XMt4 ipump boosti ngb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
XMt5 ipump boostn ngb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
XMt6 ngb boostn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static clamp
Cngb ngb vss 2f $ wire, 15 um

* down source, 1x plus 1.5x in boost
XMn1 sd ipump vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, a sixth of ipump
XMn1b sd ngb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ boost leg, 2.5x in all

* up source through a pmos mirror
XMn2 pref ipump vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, a sixth of ipump
XMn2b pref ngb vss vss sky130_fd_pr__nfet_01v8 w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ boost leg, 2.5x in all
XMp0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 m=4 $ wide and short for a low vsd in band 0 at the top of vc
XMp1 su pref vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 m=4 $ as the diode
Cpref pref vss 2f $ wire, 15 um

* steering switches
XMsu1 vc upb su vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for headroom in band 0, narrow for the pulse generator's drive of XMsu2
XMsu2 dum up su vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMsu1
XMsd1 vc dn sd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the down side has room at high vc, where its current is large
XMsd2 dum dnb sd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMsd1
Csu su vss 1f $ wire, 6 um
Cngx ngx vss 1f $ wire, 6 um
Cprefx prefx vss 1f $ wire, 6 um
Cxh xh vss 0.5f $ wire, 3 um
Csd sd vss 1f $ wire, 6 um

* extra charge of the sampler's sign
* A steady current of about 0.45 % of the pump current goes to vc on the sampler's side, the
* pump current for 9 ps a cycle at 500 MHz and 18 ps at 250 MHz. Where it is larger than the
* pump's own offset the loop settles where the sampler turns. A larger current makes the locked
* error swing, because vc slews between decisions while the line bias lags (doc/loop.md).
XMt1 ipump en ngx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch, small gate behind it
XMt2 ipump enb ngx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch, small gate behind it
XMt3 ngx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static clamp
XMt7 pref en prefx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch, small gate behind it
XMt8 pref enb prefx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch, small gate behind it
XMpe prefx en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static clamp
XMxp xu prefx vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ W/L 0.87 against 240 for XMp1, the same share of the up current as XMxn of the down current
XMxn xd ngx xh vss sky130_fd_pr__nfet_01v8 w=1 l=13.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with XMxh a 1/26.6 um device, longer than the model's bins allow in one
XMxh xh ngx vss vss sky130_fd_pr__nfet_01v8 w=1 l=13.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lower half of the stack
XMxnb xd ngb vss vss sky130_fd_pr__nfet_01v8 w=1 l=17.8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ boost, W/L 0.056 against 12 for XMn1b, off with en through boosti
XMxu1 vc extra_dn xu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sub-uA
XMxu2 dum extra_up xu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sub-uA
XMxd1 vc extra_dn xd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sub-uA
XMxd2 dum extra_up xd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, sub-uA

* dummy held at vc by two complementary followers in parallel
* The dummy error is the pump's idle up/down difference over the followers' gm, and it comes
* back as charge sharing on su and sd at every switch edge.
* The nmos pair covers the top of the vc range and the lvt pmos pair the bottom, with overlap near 0.9 V.
XMa1 na vc nt vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide pair, gm sets the dummy error
XMa2 dum dum nt vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide pair, gm sets the dummy error
XMa3 na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load keeps the pair saturated at vc 1.45 V
XMa4 dum na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load keeps the pair saturated at vc 1.45 V
XMa5 nt ipump vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ an eighth of ipump
XMb1 pa vc pt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide pair, gm sets the dummy error
XMb2 dum dum pt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide pair, gm sets the dummy error
XMb3 pa pa vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain
XMb4 dum pa vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain
XMb5 pt pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirrors XMp3, an eighth of ipump
XMn3 pb ipump vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ an eighth of ipump
XMp3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for the pmos tail
XCdum dum vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, holds dum while the pump kicks it
Cdum dum vss 3f $ wire, 20 um

* loop capacitor
XCloop vc vss sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ about 4.5 pF, a loop gain near 0.1 a cycle against the bias lag of three cycles
.ends charge_pump
