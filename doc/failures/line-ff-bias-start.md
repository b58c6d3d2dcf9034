# Line bench at ff: the bias on vddl starts nearly dead

With the reference and the band legs on vddl, the line bench at ff fails in its post, so
range_500mhz, range_250mhz and band_overlap have no figure at ff.

On 030126c (switch drivers on vf, run line_ff_c7) the bench's operating point had vf near 0 V:
the band inputs sat between the rails, the drivers crow-barred vf through its 25 kohm, vddl
followed it down and ipump was 0.14 uA in every band. An operating point of the same deck with
the drivers on a 100 kohm rail of their own still collapsed (scratch). With the drivers on a
5 kohm / 5 pF rail (00fd81a) the first operating point of the deck is normal (vddl 1.58 V, vbn
0.72 V, ipump 148 uA, scratch run of the bench's deck), and a plain transient from it starts the
same way. The bench itself (line_ff_c8) still starts band 0 with ipump at 7.2 uA and t0 balanced
(10.7 mV), ipump stays below 1.1 uA for the first 20 ns, t16 swings about 0.9 V, and meas.line
refuses the record: "line output not low at the first rising input edge".

The scratch runs above ran without the ngspice settings that signoff gives its runs. With them
(ngbehavior=hsa, from the run's .spiceinit) the first operating point of the bench's deck lands
with the band inputs at 0.70 V, vddl at 0.80 V, vbn near 0 and ipump at 7.2 uA, as in the run.
With the same settings the old bias and this bias with its switch drivers on vdd give a normal
operating point (vddl 1.58 to 1.60 V, vbn 0.73 V). Drivers on vdd through 20 kohm and 1 pF a
gate did not (scratch). So the state comes from the filtered drive of the switch gates, but we
have not found why it holds. Drivers on vdd would bring back the tone on the selected gates:
18.6 %/V of tail current per volt on vdd at 62.5 MHz in the AC run against 2.3 %/V now, and the
supply bench at tt gave 18.3 ps with them (sup_tt_gv, a scratch copy), over the 16 ps limit.

Nor do drivers on vdd cure the line bench. The same scratch copy's ff run (line_ff_gv) passes
band 0 (ipump 148 uA at time zero, full swing) but fails in band 1: bands 1 to 7 start at time
zero with ipump at 344 uA, band 0's value at 1.4 V, which no band reaches at 0.4 V, and ipump
then falls to about 0 within the first step while t0 and t16 sit balanced. So after the `reset`
of each band the bench's operating point at ff does not reconverge on the bias on vddl, and the
transient that starts from it settles into a state with no band current. The old bias did not
do this. We have not found which part of the bias holds that state.

On 00985b0 the cascode bias branch runs at half the reference current in place of an eighth, so
pcas, which carries about 1200 um2 of cascode gate, moves four times faster. The ff run
(line_ff_c9) now passes band 0 and every band swings fully within its run, with ipump back at 50
to 97 uA by the middle of the run. Bands 1 to 7 still start from an operating point with ipump
at 7.0 uA and the taps balanced, and the post fails on band 1: "line input never low before its
first rising edge". This is open. What is left is the operating point of the bench after each
band's `reset` at ff, under signoff's ngspice settings; the transient now recovers from it.

## Cause

The state of bands 1 to 7 is not an operating point of the circuit. In a scratch operating point
of the bench's deck at ff (schematic, signoff's ngspice settings, band 1 after `reset`) the band
bits' inverters sit at 0.95 and 0.70 V with their inputs at the rails and only gates behind them,
clk is 0.93 V with its buffer's input at 1.89 V, vsw is 0.08 V, and the follower sources 128 mA
into vddl at 0.62 V. No loop of pref, pcas, the cascodes or vbn holds it: Newton does not
converge for band 1 even from band 0's solution, dynamic gmin stepping fails, and true gmin
stepping stops on this point and reports success. Without the line the same bias converges by
source stepping to vddl 1.61 V and ipump 95 uA. A 10 Gohm shunt on every node makes band 0
converge but not band 7.

The transient that starts from it found a real weakness. vddl jumps from 0.6 to 1.55 V within a
nanosecond and couples pcas up through the cascode gates, and with the copy starved XMPC and XMCB
leave pcas near vddl, so every cascode is off. Only XMNS pulls pcas back, at half the reference
current, which is why ipump stayed near 7 uA for tens of nanoseconds. A power-up of the bias and
line at ff showed the same (scratch run pu: pcas 1.44 V, vbn 0.16 V and no ipump 700 ns into the
run).

## Repair

line_bias has a start-up branch that pulls pcas down while vbn is starved, and the line bench takes
every operating point in band 0 with the node shunt and switches the band bits at 0.2 ns. The ff
line bench then gives every figure (doc/delay_line.md, Rows).
