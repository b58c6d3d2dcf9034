# Phase buffers make the ff corner slow

The ff loop point at 500 MHz took 95 CPU minutes for 360 ns (21,429 time points). Short runs of
the same loop (scratch decks built from the loop bench, 20 ns at 500 MHz, pump enabled or not)
with `rusage all` gave the count of Newton iterations:

| run | accepted points | rejected points | iterations | iterations a point |
|---|---|---|---|---|
| tt, 27 C | 760 | 170 | 5,006 | 5.4 |
| ff, -40 C | 1,157 | 299 | 19,127 | 13.1 |
| ff process at 27 C | 837 | 226 | 5,873 | 5.5 |
| tt process at -40 C | 765 | 111 | 6,471 | 7.4 |

Only the ff process and -40 C together are slow, and each time point costs 13 Newton
iterations. Holding the pump off, removing the divider, DAC, comparator and ref_monitor,
replacing the detector blocks by their loads or the vddl follower by a source each left the count
within 15 %. Blocks alone at ff, -40 C and at ff, 27 C (scratch decks, 20 ns) then pointed at the
phase buffers: receiver 3.1 against 3.1 iterations a point, line and bias 4.0 against 3.9, a chain
of kit buffers 5.5 against 5.1, but the line with its 17 phase buffers 13.1 against 5.3. The
buffers driven from ideal rail-to-rail sources gave 10.4 against 4.5, so the line's swing is not
the cause.

Inside the phase buffer, removing the cross-coupled pair on a and b (XM9 to XM12) brought the
ideal-source run to 5.0 iterations a point, and so did shorting the power-down switches in the
input stacks. The a/b pair is about as strong as the restoring inverters, and at ff and -40 C each
edge becomes a long ratioed fight that Newton resolves slowly. With that pair at half strength
(pfets 0.5/0.3 um, nfets 0.42/0.3 um) the same run took 9,069 iterations and 1,750 points
against 26,129 and 2,513.

The phase buffer is not changed here, because its spacing, duty and supply figures belong to the
line and spacing benches. The loop bench uses KLU (`.option klu`), which gave the same 20 ns ff
run in 464 s against more than 700 s with the default solver, and the loop runs are trimmed to
what each point needs. Still open: the ff points stay above the 10 minute budget until the
buffer's a/b pair is weakened.

Closed by the phase buffer change (pbuf-dummy-node.md). On the repaired line and buffer the ff
point at 500 MHz took 5.9 Newton iterations a time point and 8.6 CPU minutes in all, line table
and search included (build/loop3/ff_500_b).
