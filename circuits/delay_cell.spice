* complementary current-starved differential delay cell
.subckt delay_cell inp inn outp outn vbn vbp vddl vss

* input pairs
XMN1 outn inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries the band 0 tail current with its input just past mid swing
XMN2 outp inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries the band 0 tail current with its input just past mid swing
XMP1 outn inp tailp vddl sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt minimum length, twice the nmos width to match its pull
XMP2 outp inn tailp vddl sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt minimum length, twice the nmos width to match its pull

* tails
XMTN tailn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=14 $ 1.75x the vbn diode, 5 um units keep vdsat near 0.1 V at band 0
XMTP tailp vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=7 l=0.35 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=14 $ 1.75x the vbp diode, 7 um units for headroom under the pair

* common mode of the previous stage
XRCMA inp cm vss sky130_fd_pr__res_high_po_0p35 l=54 $ about 50 kohm
XRCMB inn cm vss sky130_fd_pr__res_high_po_0p35 l=54 $ about 50 kohm
XMCN tailn cm vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA trim of the n tail
XMCP tailp cm vddl vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 1 uA trim of the p tail
.ends delay_cell
