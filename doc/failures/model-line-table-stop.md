# Line table: the slowest point of band 7 did not arrive at ss

The drift bench at ss asked `python3 -m model.line_table` for every band at 27 C, and the tool
failed (doc/failures/drift-ss-table.md). The first point of each band stopped at 4.75 ns on the
short line, meant as 15 ns for sixteen stages, but that left out the launch at 0.3 ns and the input
cell, and band 7 at the bottom of the range at ss and 1.71 V is slower than 15 ns anyway. A scratch
run at ss with three points gave band 7 at code 20 (0.534 V) and 27 C 14.5 ns, so 0.4 V is well
past it.

Fixed in the tool. The first stop now counts the launch and the input cell, and a band whose
slowest point has not arrived is run again in a second deck with the first stop doubled, up to
three times, before the tool fails. The missed measure in ngspice is no longer a fatal error for
that deck, but the tool then checks every point's output edge itself. In that scratch run (ss,
points 7:20, 7:24 and 0:50, with the first stop cut to 2 ns a sixteen-stage line to force it)
band 7 arrived on the third deck and the table was written.
