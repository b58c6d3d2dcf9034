* reference receiver: AC-coupled pair at an inverter-threshold bias, on a filtered supply
.subckt ref_receiver refp refn clk clkb vdd vss

* supply filter, 108 pF in all
XRf vdd vddf vss sky130_fd_pr__res_high_po_1p41 l=3.5 $ about 800 ohm, corner near 1.8 MHz, drop near 0.2 V
XCf0 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 1 of 20
XCf1 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 2 of 20
XCf2 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 3 of 20
XCf3 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 4 of 20
XCf4 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 5 of 20
XCf5 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 6 of 20
XCf6 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 7 of 20
XCf7 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 8 of 20
XCf8 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 9 of 20
XCf9 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 10 of 20
XCf10 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 11 of 20
XCf11 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 12 of 20
XCf12 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 13 of 20
XCf13 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 14 of 20
XCf14 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 15 of 20
XCf15 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 16 of 20
XCf16 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 17 of 20
XCf17 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 18 of 20
XCf18 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 19 of 20
XCf19 vddf vss sky130_fd_pr__cap_mim_m3_1 w=52 l=52 $ filter cap, 20 of 20

* inverter-threshold replica
XMrp th th vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same ratio as the restoring inverters
XMrn th th vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ same ratio as the restoring inverters
XCth th vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ keeps the two bias legs apart at the reference frequency

* AC coupling and bias
XCcp refp gp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, corner near 6 MHz with 50 kohm
XCcn refn gn sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, corner near 6 MHz with 50 kohm
XRbp th gp vss sky130_fd_pr__res_high_po_0p35 l=54 $ about 50 kohm
XRbn th gn vss sky130_fd_pr__res_high_po_0p35 l=54 $ about 50 kohm

* NMOS pair with replica-matched loads
XM1 o1 gp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt keeps the tail in saturation
XM2 o2 gn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ low vt keeps the tail in saturation
XMt tail th vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ twice the load current
XM3 o1 th vddf vddf sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98 $ half the tail current
XM4 o2 th vddf vddf sky130_fd_pr__pfet_01v8 w=7.7 l=0.15 ad=2.233 as=2.233 pd=15.98 ps=15.98 $ half the tail current
* The pair outputs sit at the threshold, so the next inverters switch at mid swing.
XRc1 o1 th vss sky130_fd_pr__res_high_po_0p35 l=8 $ about 7.5 kohm, sets the swing
XRc2 o2 th vss sky130_fd_pr__res_high_po_0p35 l=8 $ about 7.5 kohm, sets the swing

* restoring inverters, two stages
XM5 c1 o1 vddf vddf sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the replica, same threshold
XM6 c1 o1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the replica, same threshold
XM7 c2 o2 vddf vddf sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the replica, same threshold
XM8 c2 o2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the replica, same threshold
XM9 d1 c1 vddf vddf sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives latch and output driver
XM10 d1 c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives latch and output driver
XM11 d2 c2 vddf vddf sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives latch and output driver
XM12 d2 c2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives latch and output driver

* cross-coupled inverters
* Near the strength of the second stage, so d1 and d2 switch together and clk and clkb share both edges.
XM13 d1 d2 vddf vddf sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ near the second stage
XM14 d1 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ near the second stage
XM15 d2 d1 vddf vddf sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ near the second stage
XM16 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 $ near the second stage

* output drivers
XM17 clk d1 vddf vddf sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ line input, divider and monitor
XM18 clk d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line input, divider and monitor
XM19 clkb d2 vddf vddf sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ line input and matching load
XM20 clkb d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ line input and matching load
.ends ref_receiver
