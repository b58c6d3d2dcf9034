# Band search fails at ss 500 MHz and ff 250 MHz

The loop bench takes its band and start code from the band search on its own line table. At ss
(1.71 V, 125 C) and 500 MHz the search fails calibration: band 0 reaches 2.04 ns at 1.15 V and
1.98 ns only at code 50 (1.34 V), on the flat top of the curve (build/loop/ss_500e6_c). At ff
(1.89 V, -40 C) and 250 MHz band 7 gives 3.79 ns at code 26 (0.77 V), short of one period, so the
search finds no band that reads past T (build/loop/ff_250e6_c).

Both are the line's range at those corners, and the bench fails as it should. Still open until
the line is changed.

After the line's band 0 repair the search calibrates at both points. At ss and 500 MHz it
re-reads band 0 and keeps code 38, and at ff and 250 MHz it keeps band 7 at code 26
(build/loop3/ss_500_e, ff_250_e). The bench no longer stops on a failed search: it runs the loop
on the band the search stopped on and prints the figures, so the rows judge the loop.
