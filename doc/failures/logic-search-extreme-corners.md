# Band search failed calibration at ss 500 MHz and ff 250 MHz

With the model's measured tables (tests/cases/model, model bench runs at tt, ss and ff), the search
scenario of model/model_bench.sv (`+scenario=search`) gave cal_fail = 1 at ss, 125 C, 500 MHz and at
ff, -40 C, 250 MHz. At ss band 0 is 3.00 ns at code 26, 1.5 T at 500 MHz and beyond the 4T/3 where
coarse_q still reads 1, so band 0 read "none", the search stepped up, and band 3 read past T after
a band that read none. At ff band 7 is 3.81 ns at code 26, short of 4 ns, so band 7 never reached T.
The search only looked at code 26, and the 27 C budgets of the band bank do not cover a cold start
at the ends of the temperature range.

Two re-reads were added. Band 0 reading coarse_q 0 with coarse9_q 1 (a line between 4T/3 and 1.6T)
now takes the same upward re-read at codes 38, 44 and 50 as band 0 past T. Band 7 reading short of
T is read again at codes 24, 22 and 20, and the loop starts from the first that reads past T. A
first try at codes 20, 16 and 12 still failed at ff, because band 7 goes from 3.81 ns at code 26 to
5.83 ns at code 20, beyond 4T/3, so the downward codes step by two. Both re-reads start the loop
only from a reading on the near side of T, inside the capture range.

The same search scenario then gave band 0 from code 50 at ss 500 MHz and band 7 from code 24 at ff
250 MHz, and the logic bench's cold starts lock at 250 to 500 MHz at all three corners.
