* vc_dac: 6-bit R-2R ladder from vdd with preset switch to vc
.subckt vc_dac d0 d1 d2 d3 d4 d5 preset vc vdac vdd vss

* bit drivers
* Each bit has a small inverter and then a large one, so the leg is at vdd for a 1. The large
* inverter's on-resistance is a small share of the 12 kohm leg, with P and N near equal to keep the
* levels ratiometric.
XMb0p db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input inverter, one kit gate load
XMb0n db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input inverter, one kit gate load
XMs0p s0 db0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low on-resistance against the 2R leg
XMs0n s0 db0 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ near the pfet on-resistance
XMb1p db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as bit 0
XMb1n db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XMs1p s1 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as bit 0
XMs1n s1 db1 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as bit 0
XMb2p db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as bit 0
XMb2n db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XMs2p s2 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as bit 0
XMs2n s2 db2 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as bit 0
XMb3p db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as bit 0
XMb3n db3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XMs3p s3 db3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as bit 0
XMs3n s3 db3 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as bit 0
XMb4p db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as bit 0
XMb4n db4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XMs4p s4 db4 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as bit 0
XMs4n s4 db4 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as bit 0
XMb5p db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same as bit 0
XMb5n db5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same as bit 0
XMs5p s5 db5 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as bit 0
XMs5n s5 db5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as bit 0

* termination leg, with an always-on nfet matching the drivers
XMterm s_t vdd vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copies the on-resistance of a bit driver
XRt1 s_t m_t vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R, about 6.2 kohm
XRt2 m_t n0 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R

* 2R legs
XRl0a s0 m0 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRl0b m0 n0 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRl1a s1 m1 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRl1b m1 n1 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRl2a s2 m2 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRl2b m2 n2 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRl3a s3 m3 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRl3b m3 n3 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRl4a s4 m4 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRl4b m4 n4 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRl5a s5 m5 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRl5b m5 vdac vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R

* series R
XRs1 n0 n1 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRs2 n1 n2 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRs3 n2 n3 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRs4 n3 n4 vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R
XRs5 n4 vdac vss sky130_fd_pr__res_high_po_0p69 l=12 $ unit R

* preset transmission gate
XMpi_p presetb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ preset complement
XMpi_n presetb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ preset complement
XMtn vc preset vdac vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ carries the low codes
XMtp vc presetb vdac vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the high codes

* wires
Cw0 vdac vss 3f $ wire, 20 um
Cw1 vc vss 3f $ wire, 20 um
.ends vc_dac
