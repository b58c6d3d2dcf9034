* ref_monitor: flags a reference that has stopped in either state
.subckt ref_monitor clk ref_lost vdd vss

* clock complement
XMi1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two reset gates
XMi2 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives two reset gates

* timer a, cleared while clk is high, times out when clk stays low
XRa1 vdd ra vss sky130_fd_pr__res_high_po_0p35 l=77 $ with ra2 about 170 kohm, centres the timeout between ss and ff
XRa2 ra ta vss sky130_fd_pr__res_high_po_0p35 l=77 $ second half of the timing resistor
XCa ta vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ about 1 pF timing capacitor
XMra ta clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears 1 pF from vdd within one 500 MHz half cycle

* timer b, cleared while clk is low, times out when clk stays high
XRb1 vdd rb vss sky130_fd_pr__res_high_po_0p35 l=77 $ matches timer a
XRb2 rb tb vss sky130_fd_pr__res_high_po_0p35 l=77 $ matches timer a
XCb tb vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matches timer a
XMrb tb clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches timer a

* Schmitt trigger on timer a
XMa1 sa ta na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMa2 na ta vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XMa3 na sa vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, raises the upper threshold
XMa4 sa ta pa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMa5 pa ta vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum
XMa6 pa sa vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ feedback, lowers the lower threshold

* Schmitt trigger on timer b
XMb1 sb tb nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches timer a
XMb2 nb tb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches timer a
XMb3 nb sb vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches timer a
XMb4 sb tb pb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches timer a
XMb5 pb tb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches timer a
XMb6 pb sb vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches timer a

* either timer out
Xout sa sb vss vss vdd vdd ref_lost sky130_fd_sc_hd__nand2_1

* wires
Cwa ta vss 3f $ wire, 20 um
Cwb tb vss 3f $ wire, 20 um
.ends ref_monitor
