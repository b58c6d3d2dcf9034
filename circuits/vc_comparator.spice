* vc_comparator: native followers into complementary StrongARM latches and an SR latch
.subckt vc_comparator vinp vinn strobe out vdd vss

* follower bias, about 5 uA
* A resistor sets the reference because a stack of two diode-connected devices starves at ss, 1.71 V, -40 C.
XRb1 vdd rb1 vss sky130_fd_pr__res_high_po_0p35 l=70 $ three in series, about 230 kohm
XRb2 rb1 rb2 vss sky130_fd_pr__res_high_po_0p35 l=70 $ three in series, about 230 kohm
XRb3 rb2 nbias vss sky130_fd_pr__res_high_po_0p35 l=70 $ three in series, about 230 kohm
XMbn nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror reference

* matched native followers
* The native device has a negative threshold, so fp sits up to 0.2 V above vinp. Only the follower
* gates touch vinp, which keeps the kick on the loop capacitor well under 0.5 mV.
XMfp vdd vinp fp vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4/0.5 bin, gate cap on vinp about 10 fF
XMfn vdd vinn fn vss sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches Mfp
XMkp fp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower sink, 2x mirror, about 10 uA
XMkn fn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ follower sink, 2x mirror, about 10 uA

* hold capacitors
* The pair's gate charge moves fp and fn when the tail switch closes. The capacitors keep that kick
* small and equal on both sides, because vinn comes from the 6 kohm DAC while vinp sits on 2 pF.
XCp fp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 100 fF
XCn fn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ matches XCp

* strobe buffer
Xck strobe vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_1
Xckb ck vss vss vdd vdd ckb sky130_fd_sc_hd__inv_1

* NMOS StrongARM, decides when vinn is above the select threshold
XMt tail ck vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow tail, lets the pair integrate at high common mode
XM1 dp fp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for overdrive low in the range, long for offset
XM2 dn fn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches M1
XM3 op on dp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch nfet
XM4 on op dn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch nfet
XM5 op on vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch pfet
XM6 on op vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ latch pfet
XMr1 op ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset
XMr2 on ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset
XMr3 dp ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset
XMr4 dn ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset

* PMOS StrongARM, decides at the bottom of the range
* At ss, 1.71 V, -40 C the NMOS pair is off for vinn below about 0.5 V, so this mirror image takes over.
XMtq tailq ckb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ tail switch, twice the nmos one for the weaker pfet
XM1q dpq fp tailq vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for headroom with fp near 0.9 V
XM2q dnq fn tailq vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches M1q
XM3q opq onq dpq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch pfet
XM4q onq opq dnq vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch pfet
XM5q opq onq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch nfet
XM6q onq opq vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ latch nfet
XMr1q opq ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XMr2q onq ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XMr3q dpq ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset
XMr4q dnq ckb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ reset

* select from the level of vinn
* The weak pfet puts the threshold a little above the nfet threshold, so it tracks the point where
* the NMOS pair starts to work. Both latches are valid near the threshold.
XMsp selb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 2 uA at most
XMsn selb vinn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the threshold
Xsel selb vss vss vdd vdd seln sky130_fd_sc_hd__inv_1

* output buffers
* Equal loads on each latch output whatever state the SR latch holds. Load that depends on the
* state biased decisions at the top of the range.
Xbp op vss vss vdd vdd setp sky130_fd_sc_hd__inv_1
Xbn on vss vss vdd vdd setn sky130_fd_sc_hd__inv_1
Xbpq onq vss vss vdd vdd setq sky130_fd_sc_hd__buf_1
Xbnq opq vss vss vdd vdd resetq sky130_fd_sc_hd__buf_1
Xms setq setp seln vss vss vdd vdd sset sky130_fd_sc_hd__mux2_1
Xmr resetq setn seln vss vss vdd vdd sreset sky130_fd_sc_hd__mux2_1

* SR latch
Xs sset q vss vss vdd vdd qb sky130_fd_sc_hd__nor2_1
Xr sreset qb vss vss vdd vdd q sky130_fd_sc_hd__nor2_1
Xo q vss vss vdd vdd out sky130_fd_sc_hd__buf_1
Xd qb vss vss vdd vdd qdummy sky130_fd_sc_hd__buf_1

* wires
Cwp fp vss 1.5f $ wire, 10 um
Cwn fn vss 1.5f $ wire, 10 um
Cwc ck vss 1.5f $ wire, 10 um
.ends vc_comparator
