# Flat step on the early side at ss

pd_no_flat_zone read 0.229 at ss in the CI run of 19142d1 (0.240 in b_pdcp_ss) against 0.25. The
smallest step of the low current's curve was 0.031 fC between -6 and -4 ps (pd3_base_ss, the bench
as it stood), where the row needs 0.034 fC, since the mean change over -20 to +20 ps is 0.137 fC
and carries the sampler's step of 1.76 fC. The cause was the bench, not the detector.

## Cause

A scratch copy of the bench circuit at ss (build/scratch/tr) has a 0 V source on the vc side of
each switch, so the charge of every path into vc can be read on its own. It reads the same third
cycle as the bench did, at the bench's tolerances.

| error | up switch | down switch | extra down | dummy at 3.5 ns | late at 1.5 ns |
|---|---|---|---|---|---|
| -8 ps | 4.5950 fC | -4.6309 fC | -0.6470 fC | 0.90204 V | not read |
| -6 ps | 4.6107 fC | -4.5956 fC | -0.6498 fC | 0.90198 V | 0 V |
| -4 ps | 4.6124 fC | -4.5717 fC | -0.6541 fC | 0.90102 V | 1.71 V |
| -2 ps | 4.6190 fC | -4.5426 fC | -0.6591 fC | 0.89996 V | 1.71 V |

From -6 to -4 ps the up switch's window grew by 0.90 ps but its charge by only 0.0017 fC, where
0.022 fC was due at 24.6 uA. The windows themselves stay linear. What changed is the state the
measured cycle starts from: the dummy was 1 mV lower at -4 ps than at -6 ps, and su and sd 0.4 mV
lower, so the up switch shared less charge onto vc as it closed.

The dummy remembers the second cycle. The sampler sits at late (1.71 V) in the operating point,
and its first decision after it, at 0.1 ns, still reads late at -4 and -2 ps although ph is early.
So the second cycle's pulses ran with the extra down leg into the dummy rather than into vc
(its gate integral over that cycle was 3.0e-10 V s at -6 ps and under 1e-11 V s at -4 and -2 ps).
That takes about 1 fC from the 0.45 pF dummy, 2 mV, and the followers bring it back with a time
constant of about 2.9 ns at ss (0.5 mV was still left at 5.5 ns). At -6 ps and beyond, the first
decision was already early and the run-in was clean. The second decision is early at every error
on that side, so the third cycle's own extra charge was right, but its start was not.

A wrong decision in one cycle moves the next cycle's charge by about 0.02 fC for each fC of extra
charge, and half of that a cycle later. In the loop this only follows a turn of the sampler and
is 2 % of the extra charge, so the dummy was left as it is.

## Repair in the bench

The bench now reads the charge of every cycle of a staircase, ph slipping 2 ps a cycle against ref,
one staircase a side from the far end toward 0 ps. Each side starts four steps (two at the high
current) beyond its first read error, so the operating point's decision and its echo in the dummy
have mostly died out before the first read (see below), and every later decision is already on the
next cycle's side. The charge is the integral of the pump current over each cycle (meas integ)
instead of the mean of a linearized copy.

At ss the sampler decides 0 ps by the side it comes from: early after -2 ps and late after +2 ps
in the tight staircase below. Both sides therefore read 0 ps, and the table keeps the left one
unless it decided late, since only that one arrives settled. At tt and ff both sides decided
early.

The sampler holds its last decision over about 3 ps at ss. A staircase of 0.25 ps a cycle on the
bench circuit (build/scratch/hys, reltol 1e-4 and a 20 ps cap, the same with a 3 ps cap at the
bench's tolerances) turns late at +2.5 ps coming from the early side and early at -0.75 ps coming
from the late side, so every error from -0.5 to +2.25 ps keeps the previous side. Its cause has not
been traced. Each side of the bench comes from its own far end, so it reads an error that has been
held, and pd_sign does not see the band. A staircase run the other way would read +2 ps early at
ss. The same sweep at the bench's tolerances with a 3 ps cap gives a narrower band at the other
corners: at tt the sampler turns late at +1.75 ps and early at +0.25 ps (0.5 to 1.5 ps held), and
at ff late at +1.75 ps and early at +1.0 ps (1.25 and 1.5 ps held).

The step cap matters more than the tolerances. Against a reference at reltol 1e-5 and a 1 ps cap
(-0.66425 and -0.61507 fC at -8 and -6 ps, one transient each), the bench's 5 ps cap read 0.0045
and 0.0065 fC low, a 3 ps cap 0.0000 and 0.0012 fC low, a 1 ps cap 0.0001 and 0.0006 fC, and reltol
1e-4 with a 20 ps cap 0.0015 and 0.0009 fC. Gear at 5 ps was 0.0095 fC low at both. On the
staircase at ss, against one at reltol 1e-4, abstol 1e-14, chgtol 1e-17 and a 20 ps cap
(build/scratch/b/ref.log), the bench's staircase with a 3 ps cap stays within 0.0031 fC a point and
0.0054 fC a step (pd3_f_ss), a 4 ps cap has one step off by 0.011 fC, and a 5 ps cap puts points
off by up to 0.012 fC. The low current uses 3 ps. The high current keeps the 5 ps of the old bench.
A 10 ps cap there gave steps from -0.09 to 0.60 fC on the tt staircase where 5 ps gave 0.24 to 0.27
fC (build/scratch/h, l9.sp and l9s5.sp), so it was not used.

## What is left on the detector

The same probes on a settled staircase at ss (build/scratch/tr/stair.sp, reltol 1e-4) split the
early side's steps by path. The rest is what the three switches do not account for.

| step | net | up and down switches | extra down | rest | extra down window |
|---|---|---|---|---|---|
| -20 to -18 ps | 0.0539 fC | 0.0578 fC | -0.0008 fC | -0.0031 fC | +0.10 ps |
| -18 to -16 ps | 0.0509 fC | 0.0538 fC | -0.0014 fC | -0.0015 fC | +0.20 ps |
| -12 to -10 ps | 0.0518 fC | 0.0540 fC | -0.0020 fC | -0.0002 fC | +0.36 ps |
| -6 to -4 ps | 0.0485 fC | 0.0522 fC | -0.0037 fC | 0.0000 fC | +0.56 ps |
| -2 to 0 ps | 0.0476 fC | 0.0519 fC | -0.0043 fC | 0.0000 fC | +0.69 ps |

The rest halves each step from -20 ps, so it is the run-in's echo in the dummy. Four cycles
after the operating point the first read point still carries about 0.006 fC of it, which makes
the first step 0.003 fC small. The row is read near zero, where it has gone.

Both pulses end later as the two edges close in, by 0.28 ps a step at -20 ps and 0.96 ps at 0 ps,
because the later-edge detection (nor2 and nand2 on refi and phi) slows. The main pair cancels most
of that, and its step falls from 0.054 fC at -18 ps to 0.052 fC near zero. The extra down leg has
no partner on that side, so its window grows with the end and takes up to 0.0044 fC a step.
Together they make the early side about 7 % flatter near zero than from -18 to -10 ps. The late
side shows no such trend (0.053 to 0.059 fC a step in the tight staircase). The row is met with
that flattening (0.348 at ss), so the pulse generator was not changed.