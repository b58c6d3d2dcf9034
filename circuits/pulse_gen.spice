* pulse generator: up and dn pulses from the ref and ph rising edges
.subckt pulse_gen ref ph late up upb dn dnb extra_up extra_dn vdd vss

* input buffers, identical on both sides
Xri ref vss vss vdd vdd refi sky130_fd_sc_hd__inv_1
Xrd refi vss vss vdd vdd refd sky130_fd_sc_hd__inv_2
Xpi ph vss vss vdd vdd phi sky130_fd_sc_hd__inv_1
Xpd phi vss vss vdd vdd phd sky130_fd_sc_hd__inv_2

* reset latch: set at the later rising edge, held until both inputs are low
* Both up and dn end when rstb falls, so each gets the t0 pulse and the earlier input's side
* is longer by the edge difference, with no dead zone. t0 is the nor2 and a21oi delay less
* one inverter, plus the two stages of switch overlap below. The latch must clear before the
* next earlier edge, which sets the range to half a period less about three gate delays.
Xlast refi phi vss vss vdd vdd last sky130_fd_sc_hd__nor2_1
Xany refi phi vss vss vdd vdd any sky130_fd_sc_hd__nand2_1
Xrstb rst any last vss vss vdd vdd rstb sky130_fd_sc_hd__a21oi_1
Xrst rstb vss vss vdd vdd rst sky130_fd_sc_hd__inv_1
Crstb rstb vss 3f $ wire, 20 um

* edge-order pulses
Xum refd rstb vss vss vdd vdd upm sky130_fd_sc_hd__nand2_1
Xdm phd rstb vss vss vdd vdd dnm sky130_fd_sc_hd__nand2_1
Xus upm vss vss vdd vdd upx sky130_fd_sc_hd__inv_1
Xds dnm vss vss vdd vdd dnx sky130_fd_sc_hd__inv_1

* switch drivers
* Each vc switch closes on the pulse and opens on a copy delayed by two stages, and the dummy
* switch of its side opens on a copy delayed by one stage less than the vc switch path, so the
* source node is never cut off. Otherwise it charges up during the gap and dumps that charge
* into vc.
Xu1 upx vss vss vdd vdd upx1 sky130_fd_sc_hd__inv_1
Xu2 upx1 vss vss vdd vdd up sky130_fd_sc_hd__inv_2
Xu3 upx up vss vss vdd vdd upb sky130_fd_sc_hd__nor2_2
Xd1 dnx vss vss vdd vdd dnx1 sky130_fd_sc_hd__inv_1
Xd2 dnx1 vss vss vdd vdd dnxd sky130_fd_sc_hd__inv_1
Xd3 dnxd vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
Xd4 dnx dnxd vss vss vdd vdd dnw sky130_fd_sc_hd__nor2_2
Xd5 dnw vss vss vdd vdd dn sky130_fd_sc_hd__inv_2

* sampler steering of the pump's extra charge
* The decision is a level for the whole cycle, so extra_up and extra_dn only move when it
* changes and the one-stage skew between them costs nothing.
Xl1 late vss vss vdd vdd extra_dn sky130_fd_sc_hd__inv_1
Xl2 extra_dn vss vss vdd vdd extra_up sky130_fd_sc_hd__inv_1
.ends pulse_gen
