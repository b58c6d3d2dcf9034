* input cell of the line: the delay cell with a second latch on its outputs
.subckt input_cell inp inn outp outn vbn vbp vddl vss
XCELL inp inn outp outn vbn vbp vddl vss delay_cell

* second cross-coupled pair
* Only this cell couples its legs this hard. Its delay is outside the counted span, so the slowdown
* costs no range, and the leg skew from clk/clkb is mostly gone before t0.
XMLUN ltn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=6 $ with the cell's own 4 units, half of the 20-unit tail, so the inputs always win
XMLUP ltp vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=6 $ as the nmos side
XMLN1 outp outn ltn vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three times the cell's latch, both together match the input pair's W/L
XMLN2 outn outp ltn vss sky130_fd_pr__nfet_01v8_lvt w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ three times the cell's latch
XMLP1 outp outn ltp vddl sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ three times the cell's latch
XMLP2 outn outp ltp vddl sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ three times the cell's latch
.ends input_cell
