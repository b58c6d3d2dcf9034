* pulse generator: up and dn pulses from the ref and ph rising edges
.subckt pulse_gen ref ph late en up upb dn dnb extra_up extra_dn vdd vss

* input buffers, identical on both sides
Xri ref vss vss vdd vdd refi sky130_fd_sc_hd__inv_2
Xrd refi vss vss vdd vdd refd sky130_fd_sc_hd__inv_2
Xpi ph vss vss vdd vdd phi sky130_fd_sc_hd__inv_2
Xpd phi vss vss vdd vdd phd sky130_fd_sc_hd__inv_2

* reset latch: set at the later rising edge, held until both inputs are low
* Both pulses end when rstd falls, so each gets t0 and the earlier side is longer by the edge
* difference, with no dead zone. t0 is the nor2, a21oi and two buffer stages less one inverter.
* The buffer keeps the end of both pulses sharp. With the a21oi driving the nand3 inputs
* directly, its slow fall let each nand3 end at its own threshold, and the later side's pulse
* shrank with the error.
Xlast refi phi vss vss vdd vdd last sky130_fd_sc_hd__nor2_1
Xany refi phi vss vss vdd vdd any sky130_fd_sc_hd__nand2_1
Xrstb rst any last vss vss vdd vdd rstb sky130_fd_sc_hd__a21oi_1
Xrst rstb vss vss vdd vdd rst sky130_fd_sc_hd__inv_1
Xrs1 rstb vss vss vdd vdd rsti sky130_fd_sc_hd__inv_2
Xrs2 rsti vss vss vdd vdd rstd sky130_fd_sc_hd__inv_4
Crstb rstb vss 3f $ wire, 20 um
Crstd rstd vss 2f $ wire, 12 um

* arming after enable
* Pulses start only at the first ph edge after en rises, so after standby the pump waits for
* the restarted line instead of pumping up on ref edges alone. The flop on refi is a load twin.
Xarm phi vdd en vss vss vdd vdd armed sky130_fd_sc_hd__dfrtp_1
Xarmd refi vdd en vss vss vdd vdd armed_twin sky130_fd_sc_hd__dfrtp_1

* edge-order pulses
Xum refd rstd armed vss vss vdd vdd upm sky130_fd_sc_hd__nand3_4
Xdm phd rstd armed vss vss vdd vdd dnm sky130_fd_sc_hd__nand3_4

* switch drivers
* Each dummy gate is its own vc switch gate inverted once more, so both swing fully within t0.
* The up side has one inverter more than the dn side, and its last stage is an inv_4 so that
* the two vc switch windows match within 3 ps at tt, ss and ff.
Xu1 upm vss vss vdd vdd upx sky130_fd_sc_hd__inv_2
Xu2 upx vss vss vdd vdd upb sky130_fd_sc_hd__inv_4
Xu3 upb vss vss vdd vdd up sky130_fd_sc_hd__inv_2
Xd1 dnm vss vss vdd vdd dn sky130_fd_sc_hd__inv_2
Xd2 dn vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2

* extra charge of the sampler's sign, only while both pulses are on
Xl1 late vss vss vdd vdd late_n sky130_fd_sc_hd__inv_1
Xw upx dn vss vss vdd vdd wb sky130_fd_sc_hd__nand2_1
Xwi wb vss vss vdd vdd w sky130_fd_sc_hd__inv_1
Xxu late w vss vss vdd vdd extra_up sky130_fd_sc_hd__and2_1
Xxd late_n w vss vss vdd vdd extra_dn sky130_fd_sc_hd__and2_1
.ends pulse_gen
