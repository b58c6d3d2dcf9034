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
XMVI ivi vc vss vss sky130_fd_pr__nfet_01v8_lvt w=6.8 l=2 ad=1.972 as=1.972 pd=14.18 ps=14.18 $ saturated to 1.5 V, sets the band 0 speed
XMFL ivi vfl vss vss sky130_fd_pr__nfet_01v8_lvt w=3.36 l=1.6 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ floor near 20 uA at tt, sets the low-vc delay
XMSW0 ivi vss pref vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ keeps XMVI saturated up to 1.5 V
XMP0 pref pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 $ 32 units, wide enough that pref leaves XMVI saturated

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
XMLEG0 leg0 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=84 $ 84 units, band 0 under 2.5 ns at ss 27 C and 0.73 V
XMSEL0 vbn sel0 leg0 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMLEG1 leg1 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=53 $ 53 units, band 1
XMSEL1 vbn sel1 leg1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMLEG2 leg2 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=38 $ 38 units, band 2
XMSEL2 vbn sel2 leg2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMLEG3 leg3 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=28 $ 28 units, band 3
XMSEL3 vbn sel3 leg3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMLEG4 leg4 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=22 $ 22 units, band 4
XMSEL4 vbn sel4 leg4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMLEG5 leg5 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=17 $ 17 units, band 5
XMSEL5 vbn sel5 leg5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMLEG6 leg6 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=14 $ 14 units, band 6
XMSEL6 vbn sel6 leg6 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMLEG7 leg7 pref vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=11 $ 11 units, band 7 over 4 ns at ff 27 C and 0.73 V
XMSEL7 vbn sel7 leg7 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* cell bias
XMN0 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ 8/14 of a tail, vbn settles within a few ns at band 0
XMOFFN vbn pdn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vbn against the cells' switching
XMNP vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 $ same as the n diode
XMPD vbp vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=8 $ 8/14 of a tail
XMOFFP vbp pdnb vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCVBP vbp vddl sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ holds vbp against the cells' switching

* pump reference, one cell tail
XMNI pin vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 $ half the n diode
XMPI pin pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=4
XMPO ipump pin vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=14 $ 3.5x, one cell tail
.ends line_bias
