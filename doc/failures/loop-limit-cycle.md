# Loop rang in a limit cycle at tt

The first whole-loop run at tt, 500 MHz (loop bench, band 0, preset code 32, 160 cycles after the
release) never locked. The phase error swung between -200 and +200 ps with a period of about 90
reference cycles, and vc between 0.54 and 1.0 V.

Two things added up. The pump mirrored ipump 1:1, and ipump is one whole cell tail, about 290 uA
at the 500 MHz lock point, so the loop gain per cycle came to about 0.25 against the 0.07 to 0.15
that the budget allows. And the line's bias did not follow vc at once: an open-loop run with the
preset stepping vc from 0.89 to 0.45 V and back showed the line delay settling with a time
constant of several tens of nanoseconds, because the tail gates of every cell hang on vbn and vbp
(doc/failures/line-bias-settling.md). With that lag inside the loop, a gain of 0.25 is past the
stable range.

The pump's ipump sink is now four units, so the up and down currents are a quarter of ipump, and
the bias was made faster (shorter tail units, more current in the bias diodes). The same bench then
locked from 321 ps of start error, with 5.0 ps of static phase error and 138 cycles held at the end
of the run.
