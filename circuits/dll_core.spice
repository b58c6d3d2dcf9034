* dll_core: analog top of the 16-phase delay-locked loop
.subckt dll_core refp refn
+ phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15
+ clk_div b0 b1 b2 d0 d1 d2 d3 d4 d5 preset cp_en cp_boost pdn cmp_strobe
+ pd_late coarse_q cmp_out ref_lost vdd vss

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

* phase detector, coarse sampler and pump
xsdet phase15 ref_buf det_q pd_late pdn vdd vss sampler
xscoarse phase11 ref_buf coarse_q coarse_qb pdn vdd vss sampler
xpulse ref_buf phase15 pd_late up upb dn dnb vdd vss pulse_gen
xpump up upb dn dnb cp_en cp_boost ipump vc vdd vss charge_pump

* ref_buf trim: the external load of a phase output (20 fF wire and a clkbuf_4 input)
* plus the data input of a sampler, so that ref_buf and phase15 see the same load
cref_wire ref_buf vss 20f $ wire, matches the 20 fF phase output route
xref_trim ref_buf vss vss vdd vdd ref_trim_out sky130_fd_sc_hd__clkbuf_4
xref_trim_s ref_buf tie_lo trim_q trim_qb pdn vdd vss sampler

* phase15 trim: the second sampler clock input that ref_buf drives
xph15_trim tie_lo phase15 ph_trim_q ph_trim_qb pdn vdd vss sampler
xtie vss vss vdd vdd tie_hi tie_lo sky130_fd_sc_hd__conb_1

* divider, control-voltage DAC and comparator, reference monitor
xdiv clk clk_div vdd vss divider
xdac d0 d1 d2 d3 d4 d5 preset vc vdac vdd vss vc_dac
xcmp vc vdac cmp_strobe cmp_out vdd vss vc_comparator
xmon clk ref_lost vdd vss ref_monitor
.ends
