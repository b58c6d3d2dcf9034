# Comparator bench with a coarser step cap

The comparator bench runs 270 trials of about 2 ns, and at a 10 ps step cap the cap sets almost
every time point. We tried a 25 ps cap to halve the points. Every corner then gave the same code at
each of the 45 points, and the CPU at ff fell from 118 s to 68 s (scratch kA against n2_cmp_ff,
both with the strobe at 0.1 ns, KLU and the short save list, run while the machine was loaded).

The kickback figure did not hold. It is the largest sample of v(vc) - vc over all trials, and the
peak is a bump of a few hundred ps that the input pair couples onto vc while the latch
regenerates, so a coarser grid samples it lower:

| step cap | run | kickback_max_mv at ff |
|---|---|---|
| 10 ps | kA (scratch) | 0.11589 |
| 15 ps | k15 (scratch) | 0.11527 |
| 20 ps | k20 (scratch) | 0.11583 |
| 25 ps | n2_cmp_ff | 0.11397 |

At tt and ss the 25 ps cap moved it from 0.105361 to 0.105366 and from 0.07831 to 0.078277 mV
(n2_cmp_tt, n2_cmp_ss). The scatter shows that the 10 ps figure is itself good to about half a
percent, but a 1.7 % lower reading at ff is a loss of precision, so the bench keeps the 10 ps cap.
Moving the strobe from 0.5 to 0.1 ns alone left the kickback as it was (scratch kB, 25 ps with the
strobe at 0.5 ns, gave the same 0.11397 as n2_cmp_ff).
