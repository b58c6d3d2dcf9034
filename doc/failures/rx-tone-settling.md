# ref_receiver: tone figure spoiled by filter settling

The first supply-tone measurement in the rx bench compared clk delays cycle by cycle during the first 40 ns of a run with a 40 mV tone. After the supply filter was enlarged to 1 kohm and 18 pF, that figure rose from 15.6 ps to 32 ps at tt, which made no sense for a slower filter. The filter's time constant (18 ns) was far longer than the span before the measurement, so the figure was mostly the drift of the filtered supply as the switching current came up.

The bench now waits until tsettle (100 ns) and runs the same 16 cycles twice, without and with the tone, and reports the peak-to-peak of the cycle-by-cycle difference. The drift is common to both runs and cancels.
