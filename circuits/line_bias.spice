* line bias: vc to current, band bank, cell bias mirrors and the vddl follower
.subckt line_bias vc b0 b1 b2 pdn vbn vbp vddl ipump vdd vss

* filtered rail
* The divider keeps the follower's gate 0.1 V below vdd, so the native device stays saturated
* and its drain does not pass the supply tone straight to vddl.
XRF vdd vf vss sky130_fd_pr__res_high_po_0p35 l=27 $ 25 kohm
XRFA vf vfl vss sky130_fd_pr__res_high_po_0p35 l=248 $ 230 kohm
XRFB vfl vss vss sky130_fd_pr__res_high_po_0p35 l=183 $ 170 kohm, vfl near 0.4 vdd
XCF vf vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 $ 3.2 pF, corner near 2 MHz
XCFL vfl vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMF vdd vf vddl vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.7 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=40 $ native follower, l=0.7 for output resistance
XCD1 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ vddl decoupling, 20 pF in all
XCD2 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD3 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCD4 vddl vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* vc to current
XMVI ivi vc vss vss sky130_fd_pr__nfet_01v8_lvt w=3.4 l=2 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ about 140 uA at vc 1.4 V, sets band 0 speed
XMFL ivi vfl vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=1.6 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ floor near 10 uA, sets the low-vc delay
XMSW0 ivi vss pref vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the leg switches
XMP0 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=32 $ 32 units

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

* geometric band legs, one on at a time
XMLEG0 leg0 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=52 $ 52 units, band 0 under 2 ns at ss 125 C
XMSEL0 nsum sel0 leg0 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLEG1 leg1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=39 $ 39 units, band 1
XMSEL1 nsum sel1 leg1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLEG2 leg2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=31 $ 31 units, band 2
XMSEL2 nsum sel2 leg2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLEG3 leg3 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=25 $ 25 units, band 3
XMSEL3 nsum sel3 leg3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLEG4 leg4 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=20 $ 20 units, band 4
XMSEL4 nsum sel4 leg4 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLEG5 leg5 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 $ 16 units, band 5
XMSEL5 nsum sel5 leg5 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLEG6 leg6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=13 $ 13 units, band 6
XMSEL6 nsum sel6 leg6 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLEG7 leg7 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=11 $ 11 units, band 7
XMSEL7 nsum sel7 leg7 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cell bias
XMN0 nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4 $ 2/7 of the cell tail, fast vbn
XMVBN vbn pdnb nsum vss sky130_fd_pr__nfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens vbn in power-down
XMOFFN vbn pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vbn against the cells' switching
XMNP vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4 $ same as the n diode
XMPD vbp vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=4 $ 2/7 of the cell tail, fast vbp
XMOFFP vbp pdnb vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVBP vbp vddl sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vbp against the cells' switching

* pump reference, one cell tail
XMNI pin vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=4 $ 2/7 of the cell tail, fast vbn
XMPI pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=4
XMPO ipump pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=14 $ 3.5x, one cell tail
.ends line_bias
