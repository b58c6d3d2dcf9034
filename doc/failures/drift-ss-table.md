# Drift at ss: the line table stops before band 7 arrives

The drift bench at ss (`signoff sim signoff/dll.toml drift --corner ss`, the repaired line of
523f963) gives no figure, because `python3 -m model.line_table` fails. Its first point of band 7
at 0.4 V and 27 C (line_t+27_b7_v00.txt) ends at 4.75 ns with the short line's output still low:
the tool stops its first point of each band at 15 ns for sixteen stages, and the repaired line's
band 7 at ss 1.71 V is slower than that at 0.4 V. The same happened at -40 C in the first run,
before the bench asked for the other temperatures only on the kept bands.

This is open. The stop time belongs to the model's tools.
