* sampler: master-slave clocked-inverter flip-flop on the rising edge of ck
.subckt sampler d ck q qb pdn vdd vss

* clock input, forced high in power-down
* ck sees one NOR input, sized like the master's data input, so both inputs load their tap alike.
XMc1 nx pdn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack with XMc2
XMc2 ckn ck nx vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same gate area as the data input
XMc3 ckn ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same gate area as the data input
XMc4 ckn pdn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
Cckn ckn vss 0.6f $ wire, 4 um

* true and complement clocks, one stage each from ckn
* The decision is a race of two paths near 100 ps long at ss, ckb falling through the pass gate
* and the data pulling m down through the master's stack. The minimum pass gate slows ckb more
* at ss than at ff, in step with the data path, which keeps the decision point within 1.25 ps of
* zero error at tt, ss and ff.
XMc5 cki ckn vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives eight clock gates
XMc6 cki ckn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the pfet
XMc7 ckn vss ckb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, minimum so ckb tracks the data path over the corners
XMc8 ckn vdd ckb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ always on, minimum so ckb tracks the data path over the corners
Ccki cki vss 1.5f $ wire, 10 um
Cckb ckb vss 1.5f $ wire, 10 um

* master, transparent while ck is low
XMm1 ma d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data outside, clock next to the node
XMm2 m cki ma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small aperture
XMm3 m ckb mb vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.6 ps=5.6 $ three times XMm4, so a rising d is not held back by ckb as it falls
XMm4 mb d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ data outside, clock next to the node

* master keeper, on while ck is high
XMk1 mf m vdd vdd sky130_fd_pr__pfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ its threshold and its load on m shift the decision point at every corner alike
XMk2 mf m vss vss sky130_fd_pr__nfet_01v8 w=0.78 l=0.15 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ as XMk1
XMk3 ka mf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, master input must win
XMk4 m ckb ka vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
XMk5 m cki kb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
XMk6 kb mf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, master input must win

* slave, transparent while ck is high
XMs1 sa m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the master
XMs2 s ckb sa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the master
XMs3 s cki sb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the master
XMs4 sb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as the master

* slave keeper, on while ck is low
XMj1 sf s vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ also drives the q inverter
XMj2 sf s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ also drives the q inverter
XMj3 ja sf vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, slave input must win
XMj4 s cki ja vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
XMj5 s ckb jb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak
XMj6 jb sf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, slave input must win

* outputs
XMo1 qb s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ pulse_gen, synchroniser and route
XMo2 qb s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ pulse_gen, synchroniser and route
XMo3 q sf vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ as the other output
XMo4 q sf vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as the other output
.ends sampler
