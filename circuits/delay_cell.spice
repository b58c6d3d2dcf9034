* complementary current-starved differential delay cell
.subckt delay_cell inp inn outp outn vbn vbp vddl vss

* input pairs
XMN1 outn inp tailn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries the band 0 tail current with its input just past mid swing
XMN2 outp inn tailn vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ carries the band 0 tail current with its input just past mid swing
XMP1 outn inp tailp vddl sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt minimum length, twice the nmos width to match its pull
XMP2 outp inn tailp vddl sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt minimum length, twice the nmos width to match its pull

* tails
* Multi-finger devices are written with nf, not m. The kit draws one Vt offset for each instance
* and scales it by the instance's own W, so m=20 gave all twenty fingers of XMTN one 4.0 mV sigma
* where the drawn device averages to 0.8 mV. With m the two tails set 1.2 ps of the cell's 1.5 ps.
XMTN tailn vbn vss vss sky130_fd_pr__nfet_01v8 w=100 l=0.25 nf=20 ad=29 as=29 pd=211.6 ps=211.6 $ 2.5x the vbn diode, buys back the speed that the latch takes at band 0
XMTP tailp vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=140 l=0.35 nf=20 ad=40.6 as=40.6 pd=291.6 ps=291.6 $ 2.5x the vbp diode

* cross-coupled pair on the outputs
* The latch has its own starved tails. On the input pairs' tails it held the outputs against
* every edge and took more speed for less coupling of the legs.
XMXUN xtn vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=5.8 as=5.8 pd=42.32 ps=42.32 $ a fifth of the tail bounds the fight at each edge
XMXUP xtp vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32 $ a fifth of the tail
XMXN1 outp outn xtn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of the input pair's W/L, no stuck state
XMXN2 outn outp xtn vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ a quarter of the input pair's W/L
XMXP1 outp outn xtp vddl sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a quarter of the input pair's W/L
XMXP2 outn outp xtp vddl sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a quarter of the input pair's W/L

* level of the outputs, sensed where the next cell takes them
XRCMA outp cm vss sky130_fd_pr__res_high_po_0p35 l=54 $ about 50 kohm
XRCMB outn cm vss sky130_fd_pr__res_high_po_0p35 l=54 $ about 50 kohm
XRRA vddl ref vss sky130_fd_pr__res_high_po_0p35 l=323 $ vddl/2, about 2.4 uA
XRRB ref vss vss sky130_fd_pr__res_high_po_0p35 l=323

* level trim, a fixed share of the tail
* A high level steals from the pull-up tail and lets more of the pull-down tail through, so the
* trim pulls the level toward vddl/2. Both units sit on vbn and vbp and stop with pdn.
XMUN sn vbn vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.25 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ quarter unit, about 1/80 of the tail
XMSNA tailp cm sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSNB vddl ref sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUP sp vbp vddl vddl sky130_fd_pr__pfet_01v8_lvt w=1.75 l=0.35 ad=0.5075 as=0.5075 pd=4.08 ps=4.08 $ quarter unit
XMSPA tailn cm sp vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSPB vss ref sp vddl sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends delay_cell
