* dll_core: analog top of the 16-phase delay-locked loop
.subckt dll_core refp refn
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ clk_div b0 b1 b2 d0 d1 d2 d3 d4 d5 preset cp_en cp_boost pdn cmp_strobe
+ pd_late coarse_q coarse9_q cmp_out ref_lost vdd vss

* reference receiver
xrx refp refn clk clkb vdd vss ref_receiver

* clkb dummy matching the divider and ref_monitor clock inputs on clk
XMDCN vss clkb vss vss sky130_fd_pr__nfet_01v8 w=3.26 l=0.15 ad=0.945 as=0.945 pd=7.1 ps=7.1 $ gate area of the four nfet clock gates
XMDCP vdd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ gate area of the three pfet clock gates

* line bias and delay line
xbias vc b0 b1 b2 pdn vbn vbp vddl ipump vdd vss line_bias
xline clk clkb t0p t0n t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n t8p t8n
+ t9p t9n t10p t10n t11p t11n t12p t12n t13p t13n t14p t14n t15p t15n t16p t16n
+ vbn vbp vddl vss delay_line

* replica buffer on the line input
xbref t0p t0n ref_buf pdn vdd vss phase_buffer

* phase buffers
xb0 t1p t1n phase0 pdn vdd vss phase_buffer
xb1 t2p t2n phase1 pdn vdd vss phase_buffer
xb2 t3p t3n phase2 pdn vdd vss phase_buffer
xb3 t4p t4n phase3 pdn vdd vss phase_buffer
xb4 t5p t5n phase4 pdn vdd vss phase_buffer
xb5 t6p t6n phase5 pdn vdd vss phase_buffer
xb6 t7p t7n phase6 pdn vdd vss phase_buffer
xb7 t8p t8n phase7 pdn vdd vss phase_buffer
xb8 t9p t9n phase8 pdn vdd vss phase_buffer
xb9 t10p t10n phase9 pdn vdd vss phase_buffer
xb10 t11p t11n phase10 pdn vdd vss phase_buffer
xb11 t12p t12n phase11 pdn vdd vss phase_buffer
xb12 t13p t13n phase12 pdn vdd vss phase_buffer
xb13 t14p t14n phase13 pdn vdd vss phase_buffer
xb14 t15p t15n phase14 pdn vdd vss phase_buffer
xb15 t16p t16n phase15 pdn vdd vss phase_buffer

* tap buffers, one on every phase and on ref_buf
* Each output carries the same clkbuf_2 input, so no phase has an extra load. The detector,
* the coarse samplers and the pulse generator hang behind these buffers.
xtap0 phase0 vss vss vdd vdd tap0 sky130_fd_sc_hd__clkbuf_2
xtap1 phase1 vss vss vdd vdd tap1 sky130_fd_sc_hd__clkbuf_2
xtap2 phase2 vss vss vdd vdd tap2 sky130_fd_sc_hd__clkbuf_2
xtap3 phase3 vss vss vdd vdd tap3 sky130_fd_sc_hd__clkbuf_2
xtap4 phase4 vss vss vdd vdd tap4 sky130_fd_sc_hd__clkbuf_2
xtap5 phase5 vss vss vdd vdd tap5 sky130_fd_sc_hd__clkbuf_2
xtap6 phase6 vss vss vdd vdd tap6 sky130_fd_sc_hd__clkbuf_2
xtap7 phase7 vss vss vdd vdd tap7 sky130_fd_sc_hd__clkbuf_2
xtap8 phase8 vss vss vdd vdd tap8 sky130_fd_sc_hd__clkbuf_2
xtap9 phase9 vss vss vdd vdd tap9 sky130_fd_sc_hd__clkbuf_2
xtap10 phase10 vss vss vdd vdd tap10 sky130_fd_sc_hd__clkbuf_2
xtap11 phase11 vss vss vdd vdd tap11 sky130_fd_sc_hd__clkbuf_2
xtap12 phase12 vss vss vdd vdd tap12 sky130_fd_sc_hd__clkbuf_2
xtap13 phase13 vss vss vdd vdd tap13 sky130_fd_sc_hd__clkbuf_2
xtap14 phase14 vss vss vdd vdd tap14 sky130_fd_sc_hd__clkbuf_2
xtap15 phase15 vss vss vdd vdd tap15 sky130_fd_sc_hd__clkbuf_2
xtapref ref_buf vss vss vdd vdd tapref sky130_fd_sc_hd__clkbuf_2

* tap wires
ctap0 tap0 vss 2f $ wire, 15 um
ctap1 tap1 vss 2f $ wire, 15 um
ctap2 tap2 vss 2f $ wire, 15 um
ctap3 tap3 vss 2f $ wire, 15 um
ctap4 tap4 vss 2f $ wire, 15 um
ctap5 tap5 vss 2f $ wire, 15 um
ctap6 tap6 vss 2f $ wire, 15 um
ctap7 tap7 vss 2f $ wire, 15 um
ctap8 tap8 vss 2f $ wire, 15 um
ctap10 tap10 vss 2f $ wire, 15 um
ctap12 tap12 vss 2f $ wire, 15 um
ctap13 tap13 vss 2f $ wire, 15 um
ctap14 tap14 vss 2f $ wire, 15 um
ctap9 tap9 vss 3f $ wire, 20 um
ctap11 tap11 vss 3f $ wire, 20 um

* ref_buf external-load replica: 20 fF of wire and a clkbuf_4 input, as on every phase
cref_wire ref_buf vss 20f $ wire, matches the 20 fF phase output route
xref_load ref_buf vss vss vdd vdd ref_load_out sky130_fd_sc_hd__clkbuf_4

* phase detector and pump
* tapref and tap15 carry the same loads: a sampler input, a pulse_gen input and a clkbuf_1.
xsdet tap15 tapref det_q pd_late pdn vdd vss sampler
xpulse tapref tap15 pd_late up upb dn dnb extra_up extra_dn vdd vss pulse_gen
xpump up upb dn dnb extra_up extra_dn cp_en cp_boost ipump vc vdd vss charge_pump
xrefck tapref vss vss vdd vdd coarse_ck sky130_fd_sc_hd__clkbuf_1
xph15_load tap15 vss vss vdd vdd ph15_load_out sky130_fd_sc_hd__clkbuf_1
ctapref tapref vss 3f $ wire, 20 um
ctap15 tap15 vss 3f $ wire, 20 um

* coarse samplers on phase[11] and phase[9], clocked a buffer after the detector
xscoarse tap11 coarse_ck coarse_q coarse_qb pdn vdd vss sampler
xscoarse9 tap9 coarse_ck coarse9_q coarse9_qb pdn vdd vss sampler
ccoarse_ck coarse_ck vss 3f $ wire, 20 um

* divider, control-voltage DAC and comparator, reference monitor
xdiv clk clk_div vdd vss divider
xdac d0 d1 d2 d3 d4 d5 preset vc vdac vdd vss vc_dac
xcmp vc vdac cmp_strobe cmp_out vdd vss vc_comparator
xmon clk ref_lost vdd vss ref_monitor
.ends
