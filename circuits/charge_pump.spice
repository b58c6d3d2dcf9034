* charge pump: current-steering pump on vc, mirrored from ipump
.subckt charge_pump up upb dn dnb extra_up extra_dn en boost ipump vc vdd vss

* enable and boost controls
Xboa en boost vss vss vdd vdd boostn sky130_fd_sc_hd__nand2_1
Xbob boostn vss vss vdd vdd boosti sky130_fd_sc_hd__inv_1

* ipump sink
XMn0 ipump ipump vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, so the pump runs at ipump, near a fifth of a cell tail
Cipump ipump vss 3f $ wire, 20 um

* mirror gates, always biased
* Enable acts on the pulse generator and the extra legs, not on the mirrors. With the mirror gates
* switched, the pmos diode had to slew from vdd on the pump current when the pump was enabled,
* so the down side ran alone for several cycles and pulled vc the wrong way.
XMt4 ipump boosti ngb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
XMt5 ipump boostn ngb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
XMt6 ngb boostn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static clamp
Cngb ngb vss 2f $ wire, 15 um

* down source, 1x plus 0.8x in boost
XMn1 sd ipump vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, as XMn0
XMn1b sd ngb vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=2 ad=3.712 as=3.712 pd=26.18 ps=26.18 $ boost leg, 1.8x in all, so the boosted bandwidth at ff stays under a twentieth

* up source through a pmos mirror, 1x plus 0.8x in boost
* The boost leg has its own gate, switched between pref and vdd, so the diode's gate never moves
* with boost. Boost through the diode left the up current lagging the end of boost by the diode's
* own time constant (about 2 pF of gate). The leg is short because its channel charge leaves
* through su when the gate is switched off, and a leg as long as XMp1 gave 13 fC to vc.
XMn2 pref ipump vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ one unit, as XMn0
XMp0 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 m=4 $ wide and short for a low vsd in band 0 at the top of vc
XMp1 su pref vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 m=4 $ as the diode
XMp1b su pgb vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.5 ad=4.176 as=4.176 pd=29.38 ps=29.38 m=4 $ boost leg, 0.8 of XMp1 at tt and 500 MHz in band 0, as XMn1b
XMt9 pref boosti pgb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
XMt10 pref boostn pgb vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gate switch, no dc current
XMt11 pgb boosti vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clamp, lifts pgb within about a nanosecond, as XMt6 drops ngb
Cpref pref vss 10f $ wire, 70 um across the up mirror
Cpgb pgb vss 5f $ wire, 35 um across the boost leg

* steering switches
XMsu1 vc upb su vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide for headroom in band 0, narrow for the pulse generator's drive of XMsu2
XMsu2 dum up su vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XMsu1
XMsd1 vc dn sd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt, so it takes the current before dn reaches vdd at ss
XMsd2 dum dnb sd vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMsd1
Csu su vss 10f $ wire, 70 um across the up mirror
Csd sd vss 1f $ wire, 6 um

* extra charge of the sampler's sign
* The pulse generator raises extra_up or extra_dn only while both pulses are on, so the leg of
* the sampler's side adds a quarter of the pump current for about t0 a cycle, a fixed charge
* whatever the period. Otherwise both legs run into the dummy. Their mirror gates are switched
* off with en, so a disabled pump draws nothing through them.
Xenb en vss vss vdd vdd enb sky130_fd_sc_hd__inv_1
XMt1 ipump en ngx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch, no dc current
XMt2 ipump enb ngx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch, no dc current
XMt3 ngx enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static clamp
XMt7 pref en prefx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch, no dc current
XMt8 pref enb prefx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ gate switch, no dc current
XMpe prefx en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static clamp
XMxp xu prefx vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ a quarter of XMp1
XMxpb xu pgb vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=0.5 ad=4.176 as=4.176 pd=29.38 ps=29.38 $ a quarter of XMp1b, off with en through boostn
XMxn xd ngx vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a quarter of XMn1
XMxnb xd ngb vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ a quarter of XMn1b
Xxub extra_up vss vss vdd vdd xub sky130_fd_sc_hd__inv_1
Xxdb extra_dn vss vss vdd vdd xdb sky130_fd_sc_hd__inv_1
XMxu1 vc xub xu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a quarter of XMsu1
XMxu2 dum extra_up xu vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMxu1
XMxd1 vc extra_dn xd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMxd2 dum xdb xd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as XMxd1
Cngx ngx vss 1f $ wire, 6 um
Cprefx prefx vss 1f $ wire, 6 um
Cxu xu vss 3f $ wire, 20 um from the up mirror
Cxd xd vss 1f $ wire, 6 um

* dummy held at vc by two complementary followers in parallel
* The dummy error is the pump's idle up/down difference over the followers' gm, and it comes
* back as charge sharing on su and sd at every switch edge.
* The nmos pair covers the top of the vc range and the lvt pmos pair the bottom, with overlap near 0.9 V.
XMa1 na vc nt vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide pair, gm sets the dummy error
XMa2 dum dum nt vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide pair, gm sets the dummy error
XMa3 na na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load keeps the pair saturated at vc 1.45 V
XMa4 dum na vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt load keeps the pair saturated at vc 1.45 V
XMa5 nt ipump vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three quarters of the pump current
XMb1 pa vc pt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide pair, gm sets the dummy error
XMb2 dum dum pt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ wide pair, gm sets the dummy error
XMb3 pa pa vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain
XMb4 dum pa vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain
XMb5 pt pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirrors XMp3
XMn3 pb ipump vss vss sky130_fd_pr__nfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ three quarters of the pump current
XMp3 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for the pmos tail
XCdum dum vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF, holds dum while the pump kicks it
Cdum dum vss 3f $ wire, 20 um

* loop capacitor
XCloop vc vss sky130_fd_pr__cap_mim_m3_1 w=47 l=47 $ about 4.5 pF, a loop gain near 0.1 a cycle against the bias lag of three cycles
.ends charge_pump
