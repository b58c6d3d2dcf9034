# First step of the fine tuning curves

The fine tuning curves (`make tuning`, benches/line_fine.toml) first ran with the line bench's
own run-in, two clock periods on the 0.4 V step like every other step. At tt the post refused
the record because band 2 read 5.82 ns at 0.4 V and 5.87 ns at 0.5 V (run line_fine_tt with
hold 0, 12.9 CPU minutes). The ss run, stopped after band 3, showed the same in band 3, 7.23 ns
at 0.4 V against 7.72 ns at 0.5 V.

Every band's run takes its operating point in band 0 and switches the band bits at 0.2 ns, so
the bias of a slow band starts far too strong and settles over several periods at 0.4 V, where
its currents are smallest. The operating-point-started line tables of the model bench in the CI
run of 19142d1 give 6.10 and 5.65 ns for band 2 at tt, and 9.08 and 7.97 ns for band 3 at ss,
so the 0.4 V step read 5 and 20 % short. With 0.5 V steps the next level is far enough down
that the main line bench does not notice.

The fine configuration now holds the first step for more periods. The deck already has that
parameter (`hold`) for the same reason. Six were enough at tt and ff, but at ss band 7 still read
15.14 ns at 0.4 V against 15.17 ns at 0.5 V with them, and was still rising by 0.3 ns a period
(run line_fine_ss with hold 6, 15.6 CPU minutes), so ss holds it for twelve.

With twelve, band 7 at ss settles at 16.1 ns at 0.4 V (run line_fine_ss, 27.6 CPU minutes), but
the post refuses it again, now for a 0.5 V step with a single flat edge. The rising input edges
come 0.3 of a period after each vc step, and the deck's period for band 7 is 9 ns x 1.14^7 =
22.5 ns, so an edge longer than about 15.5 ns is still in flight when vc moves. The 27 C record keeps 12 ns x 1.14^band at ss27 for that reason. The fine ss corner has
not been rerun with the longer periods.
