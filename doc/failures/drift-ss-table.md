# Drift at ss: the line table stops before band 7 arrives

The drift bench at ss (`signoff sim signoff/dll.toml drift --corner ss`, the repaired line of
523f963) gives no figure, because `python3 -m model.line_table` fails. Its first point of band 7
at 0.4 V and 27 C (line_t+27_b7_v00.txt) ends at 4.75 ns with the short line's output still low:
the tool stops its first point of each band at 15 ns for sixteen stages, and the repaired line's
band 7 at ss 1.71 V is slower than that at 0.4 V. The same happened at -40 C in the first run,
before the bench asked for the other temperatures only on the kept bands.

The stop time belonged to the model's tools.

The tool now counts the launch and the input cell in the first stop and runs a band whose slowest
point has not arrived again with a longer stop (failures/model-line-table-stop.md). With it the
drift bench at ss (`signoff sim signoff/dll.toml drift --corner ss`, line of 7f5d884) gives
figures: bands 2 and 0 are kept at 27 C, and the lock vc runs from 0.615 to 0.880 V over -40 to
125 C, in 4.9 CPU minutes. This is fixed.
