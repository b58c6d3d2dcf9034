* line bias: vc to current, band bank, cell bias mirrors and the vddl follower
.subckt line_bias vc b0 b1 b2 pdn vbn vbp vddl ipump vdd vss

* filtered rail
* The follower's gate sits 25 mV below vdd, which keeps the native device just saturated at
* 3 mA. Its gate-drain capacitance couples the tone into vf, so XCF is three times the filter
* capacitor that the corner alone needs.
XRF vdd vf vss sky130_fd_pr__res_high_po_0p35 l=27 $ 25 kohm
XRFA vf vfl vss sky130_fd_pr__res_high_po_0p35 l=1023 $ 950 kohm
XRFB vfl vss vss sky130_fd_pr__res_high_po_0p35 l=700 $ 650 kohm, vfl near 0.4 vdd
XCF vf vss sky130_fd_pr__cap_mim_m3_1 w=40 l=120 $ 9.6 pF, corner near 0.7 MHz
XCFL vfl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMF vdd vf vddl vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.7 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=80 $ native follower, l=0.7 for output resistance, vddl near 1.45 V at tt
XCD1 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ vddl decoupling, 20 pF in all
XCD2 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD3 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD4 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vc to current
* The reference and the legs sit on vddl, which carries a tenth of the supply tone. On vdd their
* drains injected the tone into vbn through n-well junctions and gate-drain overlap.
XMVI pref vc vss vss sky130_fd_pr__nfet_01v8_lvt w=6.8 l=2 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ sets the band 0 speed
XMFL pref vfl vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=1.6 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ floor near 20 uA at tt, sets the low-vc delay
XMP0 pref pref vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ 32 units
CWPREF pref vss 15f $ wire, 100 um

* cascode bias
* Half the reference current runs through a copy of XMP0 and a cascode diode, so pcas
* follows pref and vddl. The copy is sunk through its own NMOS mirror, which keeps working when
* pcas nears the floor at the top of band 0.
XMPM nd pref vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ XMP0 / 2, so pcas moves within tens of ns
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8 $ long, so XMNS copies it at any pcas
XMNS pcas nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
XMPC prefc prefc vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 $ XMP0 / 2
XMCB pcas pcas prefc prefc sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=128 $ a fifth of the legs' cascode density, keeps pcas off the floor at ss
CWPCAS pcas vss 15f $ wire, 100 um

* start-up of the cascode bias
* With no current in the copy, XMPC and XMCB leave pcas near vddl and every cascode off, and a
* fast rise of vddl couples pcas up through the cascode gates. XMNS then pulls it down at half
* the reference current, which took hundreds of ns at ff. While vbn is starved, st rises and XMSU
* pulls pcas down until the legs run. In power-down vbn is at vss, so XMSU holds pcas low, and
* XMPC and XMCB then draw about 100 uA as two diodes across vddl. Gating st with pdn cost the
* operating point of band 0 at ff.
XMSD st vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt, so band 7's vbn at -40 C still holds st low
XMSL st vss vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 1 uA
XMSU pcas st vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ moves pcas within a few ns

* band decoder
XIB0 b0 vss vss vdd vdd b0b sky130_fd_sc_hd__inv_1
XIB1 b1 vss vss vdd vdd b1b sky130_fd_sc_hd__inv_1
XIB2 b2 vss vss vdd vdd b2b sky130_fd_sc_hd__inv_1
XIPD pdn vss vss vdd vdd pdnb sky130_fd_sc_hd__inv_1
XDEC0 b0b b1b b2b pdnb vss vss vdd vdd sel0 sky130_fd_sc_hd__nand4_1
XDEC1 b0 b1b b2b pdnb vss vss vdd vdd sel1 sky130_fd_sc_hd__nand4_1
XDEC2 b0b b1 b2b pdnb vss vss vdd vdd sel2 sky130_fd_sc_hd__nand4_1
XDEC3 b0 b1 b2b pdnb vss vss vdd vdd sel3 sky130_fd_sc_hd__nand4_1
XDEC4 b0b b1b b2 pdnb vss vss vdd vdd sel4 sky130_fd_sc_hd__nand4_1
XDEC5 b0 b1b b2 pdnb vss vss vdd vdd sel5 sky130_fd_sc_hd__nand4_1
XDEC6 b0b b1 b2 pdnb vss vss vdd vdd sel6 sky130_fd_sc_hd__nand4_1
XDEC7 b0 b1 b2 pdnb vss vss vdd vdd sel7 sky130_fd_sc_hd__nand4_1

* switch drivers on their own filtered rail
* The selected switch's gate sits at vsw, which carries a tenth of the tone. An off switch has its
* gate at 0 and its source at vbn or ipump. The lvt PMOS switches that were here leaked 5 to
* 10 uA each at ff and 125 C with vgs = 0. vsw is kept apart from vf and stiff, because drivers
* on vf (25 kohm) or on 100 kohm pulled their rail, and with vf also vddl, to ground in the line
* bench's operating point at ff.
XRSW vdd vsw vss sky130_fd_pr__res_high_po_0p35 l=5.4 $ 5 kohm
XCSW vsw vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF, corner near 6 MHz
XISEL0 sel0 vss vss vsw vsw on0 sky130_fd_sc_hd__inv_1
XISEL1 sel1 vss vss vsw vsw on1 sky130_fd_sc_hd__inv_1
XISEL2 sel2 vss vss vsw vsw on2 sky130_fd_sc_hd__inv_1
XISEL3 sel3 vss vss vsw vsw on3 sky130_fd_sc_hd__inv_1
XISEL4 sel4 vss vss vsw vsw on4 sky130_fd_sc_hd__inv_1
XISEL5 sel5 vss vss vsw vsw on5 sky130_fd_sc_hd__inv_1
XISEL6 sel6 vss vss vsw vsw on6 sky130_fd_sc_hd__inv_1
XISEL7 sel7 vss vss vsw vsw on7 sky130_fd_sc_hd__inv_1

* leg gates
* Only the selected leg's gate hangs on pref. With all eight legs on pref the gate load was
* 908 units, and pref followed vc with a 3.5 ns lag at tt, which slowed relock. An off leg's gate
* is held at vddl.
XMGN0 g0 on0 pref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 150 ohm against the band 0 leg's 1.4 pF of gate
XMGP0 g0 sel0 pref vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as XMGN0, for the top of the pref range
XMGU0 g0 on0 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds an off leg's gate at vddl
XMGN1 g1 on1 pref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGP1 g1 sel1 pref vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGU1 g1 on1 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN2 g2 on2 pref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGP2 g2 sel2 pref vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGU2 g2 on2 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN3 g3 on3 pref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGP3 g3 sel3 pref vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGU3 g3 on3 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN4 g4 on4 pref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGP4 g4 sel4 pref vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGU4 g4 on4 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN5 g5 on5 pref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGP5 g5 sel5 pref vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGU5 g5 on5 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN6 g6 on6 pref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGP6 g6 sel6 pref vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGU6 g6 on6 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMGN7 g7 on7 pref vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGP7 g7 sel7 pref vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMGU7 g7 on7 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* band legs, one on at a time
* Two cascodes on one source split each leg 16 to 7 between the vbn diode and ipump while both are
* saturated, so ipump is 7/16 of the diode current, and the pump's one-unit diode takes it whole.
* The cascode gates and n-wells follow the leg's source, so the legs' drain-source does not carry
* vddl's ripple, and the 0.42 um units keep their overlap into vbn small.
* The cascodes are 0.42/0.5 um, half as many as the 0.42/1 um units they replace, which cuts the
* gate on pcas to a quarter. With 0.42/1 um units pcas lagged a vc step by tens of ns at half the
* reference current, and the line bench read band 0 at ss and 1.4 V as 2.10 ns against 1.88 ns
* settled. The ipump side is rounded to whole units.
* Near the top of a band the ipump cascodes lose headroom against the pump's diode and pass their
* shortfall on to vbn. With the ipump side four times as large that gave band 0 about 13 % of its
* tail at 1.4 V, so bands 0 and 1 carry about 10 and 5 % more leg than the split needs. Band 0 then
* stays within 6 % of its old tail at 1.4 V, where it sets range_500mhz at ss, and has up to 9 %
* more at the bottom of the band (DC sweeps against the old bias, scratch dc).
XMLEG0 leg0 g0 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=164 $ 164 units, 84 to vbn, band 0 for 500 MHz at 27 C
XMCAS0 cn0 pcas leg0 leg0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=168
XMCAP0 cp0 pcas leg0 leg0 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=73
XMSEL0 cn0 on0 vbn vss sky130_fd_pr__nfet_01v8_lvt w=84 l=0.15 ad=24.36 as=24.36 pd=168.6 ps=168.6 $ 1 um a vbn unit, lvt so band 0 keeps rising to 1.4 V at ss 27 C
XMSEP0 cp0 on0 ipump vss sky130_fd_pr__nfet_01v8_lvt w=36.75 l=0.15 ad=10.657 as=10.657 pd=74.08 ps=74.08 $ 0.44 um a vbn unit, as XMSEL0
XMLEG1 leg1 g1 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=99 $ 99 units, 53 to vbn
XMCAS1 cn1 pcas leg1 leg1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=106
XMCAP1 cp1 pcas leg1 leg1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=46
XMSEL1 cn1 on1 vbn vss sky130_fd_pr__nfet_01v8_lvt w=53 l=0.15 ad=15.37 as=15.37 pd=106.6 ps=106.6
XMSEP1 cp1 on1 ipump vss sky130_fd_pr__nfet_01v8_lvt w=23.1875 l=0.15 ad=6.7244 as=6.7244 pd=46.955 ps=46.955
XMLEG2 leg2 g2 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=68 $ 68 units, 38 to vbn
XMCAS2 cn2 pcas leg2 leg2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=76
XMCAP2 cp2 pcas leg2 leg2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=33
XMSEL2 cn2 on2 vbn vss sky130_fd_pr__nfet_01v8_lvt w=38 l=0.15 ad=11.02 as=11.02 pd=76.58 ps=76.58
XMSEP2 cp2 on2 ipump vss sky130_fd_pr__nfet_01v8_lvt w=16.625 l=0.15 ad=4.8213 as=4.8213 pd=33.83 ps=33.83
XMLEG3 leg3 g3 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 $ 50 units, 28 to vbn
XMCAS3 cn3 pcas leg3 leg3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=56
XMCAP3 cp3 pcas leg3 leg3 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=25
XMSEL3 cn3 on3 vbn vss sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58
XMSEP3 cp3 on3 ipump vss sky130_fd_pr__nfet_01v8_lvt w=12.25 l=0.15 ad=3.5525 as=3.5525 pd=25.08 ps=25.08
XMLEG4 leg4 g4 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=39 $ 39 units, 22 to vbn
XMCAS4 cn4 pcas leg4 leg4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=44
XMCAP4 cp4 pcas leg4 leg4 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=19
XMSEL4 cn4 on4 vbn vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.15 ad=6.38 as=6.38 pd=44.58 ps=44.58
XMSEP4 cp4 on4 ipump vss sky130_fd_pr__nfet_01v8_lvt w=9.625 l=0.15 ad=2.7912 as=2.7912 pd=19.83 ps=19.83
XMLEG5 leg5 g5 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=30 $ 30 units, 17 to vbn
XMCAS5 cn5 pcas leg5 leg5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=34
XMCAP5 cp5 pcas leg5 leg5 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=15
XMSEL5 cn5 on5 vbn vss sky130_fd_pr__nfet_01v8_lvt w=17 l=0.15 ad=4.93 as=4.93 pd=34.58 ps=34.58
XMSEP5 cp5 on5 ipump vss sky130_fd_pr__nfet_01v8_lvt w=7.4375 l=0.15 ad=2.1569 as=2.1569 pd=15.455 ps=15.455
XMLEG6 leg6 g6 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=25 $ 25 units, 14 to vbn
XMCAS6 cn6 pcas leg6 leg6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=28
XMCAP6 cp6 pcas leg6 leg6 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=12
XMSEL6 cn6 on6 vbn vss sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMSEP6 cp6 on6 ipump vss sky130_fd_pr__nfet_01v8_lvt w=6.125 l=0.15 ad=1.7762 as=1.7762 pd=12.83 ps=12.83
XMLEG7 leg7 g7 vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=20 $ 20 units, 11 to vbn, band 7 for 250 MHz at ff 27 C
XMCAS7 cn7 pcas leg7 leg7 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=22
XMCAP7 cp7 pcas leg7 leg7 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=10
XMSEL7 cn7 on7 vbn vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 ad=3.19 as=3.19 pd=22.58 ps=22.58
XMSEP7 cp7 on7 ipump vss sky130_fd_pr__nfet_01v8_lvt w=4.8125 l=0.15 ad=1.3956 as=1.3956 pd=10.205 ps=10.205
CWON vbn vss 10f $ wire, 60 um
CWIP ipump vss 10f $ wire, 60 um

* cell bias
XMN0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ 8/14 of a tail, vbn settles within a few ns at band 0
XMOFFN vbn pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vbn against the cells' switching
XMNP vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ same as the n diode
XMPD vbp vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=8 $ 8/14 of a tail
XMOFFP vbp pdnb vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVBP vbp vddl sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vbp against the cells' switching


.ends line_bias
