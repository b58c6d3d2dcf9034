# pref lag under the band legs' gates

With the band legs moved onto vddl and sized 3.4 reference units a vbn unit, every leg's gate sat
on pref, 908 units in all against the 32-unit diode XMP0. The model bench on the merged line
fitted the delay after a vc step from 0.8 to 0.85 V with lags of 4.3 and 4.2 ns at tt (run
i2_model_tt), and relock took 55 cycles against the 40 of the specification.

A scratch copy of that bias step with pref, pcas, vbn, vbp and vddl saved showed pref itself at
56 % of its step 4 ns after it, vbn at 31 % and vbp at 16 %.

Fix: only the selected leg's gate is switched onto pref, and an off leg's gate is held at vddl. In
the same scratch deck pref reached 83 % after 4 ns and vbn 42 %. The model bench gave lags of 5.0
and 2.6 ns and relock at 49 cycles (run l_model_tt), still over 40. The rest of the lag is vbn,
whose 8-unit diode drives 24 units of tail gate in each of 18 cells since the cell gained its latch
tails and 20-unit main tails, and pcas. That part is open on signoff/pending.
