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

So the bias has a second, nearly dead DC state that the bench's per-band operating point can find
at ff, and we have not found which loop holds it. The ff line bench also failed on the old bias
for a balanced start (line-bench-balanced-start.md), but there the bias itself was running. This
is open. A start-up aid in line_bias (a device that forces current into pref while vbn is low)
is the next thing to try, followed by a rerun of the line bench at every corner.
