* complementary current-starved differential delay cell
.subckt delay_cell inp inn outp outn vbn vbp vddl vss

* input pairs
XMN1 outn inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um pair, minimum length for speed
XMN2 outp inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3 um pair, minimum length for speed
XMP1 outn inp tailp vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um pair, lvt minimum length
XMP2 outp inn tailp vddl sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 6 um pair, lvt minimum length

* tails
XMTN tailn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58 m=14 $ 3.5x the bias diode, short to keep vbn fast
XMTP tailp vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 ad=1.015 as=1.015 pd=7.58 ps=7.58 m=14 $ 3.5x the vbp diode, short to keep vbp fast

* common mode of the previous stage
XRCMA inp cm vss sky130_fd_pr__res_high_po_0p35 l=54 $ about 50 kohm
XRCMB inn cm vss sky130_fd_pr__res_high_po_0p35 l=54 $ about 50 kohm
XMCN tailn cm vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA trim of the n tail
XMCP tailp cm vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA trim of the p tail
.ends delay_cell
