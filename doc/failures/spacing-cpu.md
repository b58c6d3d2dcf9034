# Spacing runs over their CPU budget

The spacing rows are the largest item of CI. In the CI run of a7d7632 the bench ran 23 times (tt,
ss and ff, and 20 mismatch samples at tt) for 49.8 CPU minutes, against 1.5 minutes a run. The
samples took 1.5 to 4.2 minutes each.

## Where a sample's minutes go

A scratch copy of sample 2's deck (build/signoff/b_sp_tt5, seed 2) with `rusage all` gave these
parts:

| part | cost |
|---|---|
| reading the deck and expanding the subcircuits | 7 s, 5.4 s of it in the expansion |
| operating point | about 1 s, 98 iterations |
| transient | 4.3 s for each nanosecond at tt (176 time points and 720 Newton iterations a 2 ns cycle, three quarters of it in device evaluation) |

So a run costs about 7 s plus 4.3 s for every nanosecond that it simulates, and it simulates up to
2.4 ns past the launch of its last read. The first read launches at 5.2 ns. A nominal run ends
with its fifth read (launched at 13.3 ns), and a sample that moves vc once ends with its sixth or
seventh read (launched at 15 to 17 ns), because the bias takes 5 to 10 ns to follow a move
(spacing-bias-settling.md). Each further move costs at least two reads, and four after a move of
more than 30 ps. The ff runs cost about twice as much a nanosecond as tt.

Sample 4 took 20 reads. Its first read gave 2094 ps at 0.8434 V, and the first move (35.7 mV)
allowed for the corner's 15 ps of creep. The delay then rose to 2176 ps over two reads and settled
at 2059 ps only eight reads later. Against the slope measured later, this sample crept by about
95 ps. The second move (20.1 mV,
on a slope now measured at -3.67 ns/V) settled at 1984.85 ps, 15.15 ps from one period and just
outside the 15 ps tolerance. A third move of 4.1 mV and four more reads followed, and the run
ended at 45.6 ns.

## What was tried

Every run is `signoff sim signoff/dll.toml spacing --corner tt --samples 5 -j N` (the nominal run
and seeds 1 to 5) or `--corner C --samples 0`, with the run folder under build/signoff. CPU is the
ngspice time that the bench prints. Other simulations shared the machine, and the before runs had
two of ours at once, so the minutes move by up to a fifth from the load alone.

| run | before (b_sp_*) | store 19 vectors (c_sp_*) | leave out detector and pump (a_sp_*) |
|---|---|---|---|
| tt | 36.145 ps, 1.3 min | 36.145 ps, 1.1 min | 36.140 ps, 0.8 min |
| ss | 14.501 ps, 1.3 min | 14.501 ps, 1.0 min | 14.498 ps, 1.0 min |
| ff | 8.883 ps, 2.6 min | 8.883 ps, 2.7 min | 8.883 ps, 1.7 min |
| sample 1, 9 reads | 31.898 ps, 1.9 min | 31.898 ps, 1.7 min | 31.417 ps, 1.2 min |
| sample 2, 7 reads | 37.220 ps, 1.7 min | 37.220 ps, 1.3 min | 37.236 ps, 1.2 min |
| sample 3, 7 reads | 38.182 ps, 1.8 min | 38.182 ps, 1.6 min | 38.279 ps, 1.3 min |
| sample 4, 20 reads | 36.902 ps, 3.7 min | 36.902 ps, 3.2 min | 35.878 ps (12 reads), 1.8 min |
| sample 5, 6 reads | 41.100 ps, 1.5 min | 41.100 ps, 1.1 min | 40.709 ps, 1.2 min |

The deck now stores only the vectors that the search and meas.spacing read (`.save`). The
numerics are the same, so every read, every figure and the number of Newton iterations stay
exactly as they were. On the scratch deck of sample 2 this cut the transient time of a 4 ns run
from 17.2 to 16.2 s, with the same 1,432 iterations. The bench's own CPU fell by 15 % over the
tt runs, but the ff run did not move, so most of that is the lighter load on the machine.

Leaving out the detector, the pulse generator, the pump and the dummy on tap15 as well, as the
bench already does for the coarse samplers, the DAC and the comparator, took 14 % of the
equations out and cut the runs by about a sixth against those that store the same vectors, and
the ff run by more than a third. The nominal runs moved by 0.005 ps at most,
but samples moved by up to 1.0 ps, so it is not taken. The kit draws each device's mismatch as its
subcircuit is expanded, so every device after the removed blocks (the divider, the monitor and
the bench's clkbuf_4 loads) got another draw, which moved sample 1 by 0.48 ps. Sample 4 then
crossed its search thresholds differently and ended after 12 reads 14.8 ps long, where it had
ended 10.8 ps short. Scaling to one period is good to about 0.06 ps for every picosecond of D
(corners.md), so that alone moves the figure by about 1.5 ps.

The device bypass option (`.option bypass=1`) on the scratch deck cut the transient by 19 %, but
it shortened the line delay by 4.6 ps over 12 ns, and the steps moved by up to 0.4 ps.

Open. The search stops at a different cycle whenever the numerics change a little, and where it
stops moves a sample's figure by up to about 1.5 ps, so only changes that leave the numerics
alone keep every sample within 0.5 ps. A large cut needs a measurement that does not depend on
where the search stops, for example two settled reads on either side of one period every time.
