# Model bandwidth is five times the limit

bandwidth_model is the worst boosted small-signal bandwidth over the bands and ends of the
reference range. On the repaired line it is 0.260 at tt, 0.209 at ss and 0.342 at ff (model_tt1,
model_ss1, model_ff1), against the specification's 0.05. The earlier line and pump gave 0.115 at
tt.

The loop got faster with the merged pump. At band 0 and 0.9 V its static pulse current is now
156 uA (93 uA in the tables of commit fc7234d), the pulse gains are 2.35 up and 1.79 down (1.34
and 1.41), and the bias lags fell from 4.6 and 2.9 ns to 2.1 and 1.4 ns at tt. Without boost the
linear bandwidth is still 0.130 at tt.

The model-only trials in doc/failures/model-relock-ringing.md show that the row needs about 0.3
of today's pump current with boost at half of that (0.031 boosted, 0.024 plain at tt), and that
such a pump relocks slowly at the top of the range. Open, and it belongs to the pump's sizing.

Since then the pump went to a quarter of ipump on the present line, and the row missed only at ff,
0.0511 against 0.05 with the boost at 2x (run e_model_ff, band 1 at 500 MHz). Against tt the ff
point has 1.35 times the line gain at its lock point and 0.89 of the loop capacitance, which the
lower pump current there only partly offsets (doc/loop.md). Met by boost legs at 0.8 of the 1x
sources: 0.0333, 0.0177 and 0.0442 at tt, ss and ff, with relock 31, 33 and 30 cycles and
cold_start 250, 276 and 311 (runs f_model_tt, f_model_ss and f_model_ff).
