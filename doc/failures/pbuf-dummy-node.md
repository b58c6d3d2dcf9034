# phase_buffer: a bare dummy output slowed every ff run

At ff and -40 C every run with phase buffers took about three times the Newton iterations of tt.
A scratch deck of the whole line with its bias and 17 buffers, 20 ns at 500 MHz, band 2, vc
0.771 V (the ff 500 MHz lock point, schematic, the line bench's solver settings) took 19,045
iterations over 1,787 time points (433 rejected) at ff and -40 C, against 6,454 over 1,331 at
the same process and supply at 27 C.

The same deck with the buffers cut down step by step showed where it came from:

| buffers in the deck | iterations | time points | per point |
|---|---|---|---|
| none (8 fF on each tap) | 3,059 | 801 | 3.8 |
| input inverters only | 3,963 | 998 | 4.0 |
| input and restoring inverters | 5,386 | 1,327 | 4.1 |
| as above with the output driver and the dummy driver | 17,067 | 1,645 | 10.4 |
| as above with 20 fF on the dummy output | 5,939 | 1,473 | 4.0 |
| as above without the dummy driver | 5,998 | 1,261 | 4.8 |
| full buffer, no a/b pair | 17,038 | 1,706 | 10.0 |
| full buffer, a/b pair at half strength | 15,818 | 1,664 | 9.5 |
| full buffer, no power-down switches | 21,185 | 1,830 | 11.6 |

The dummy driver on a (XM15, XM16) had nothing on its output but its own drain junctions, about
1 fF, behind a 2.2/1.2 um inverter. That node switched in a few ps, and at ff and -40 C, with the
smallest junctions and the strongest devices, every buffer edge forced the step down and Newton
through several retries. Weakening the a/b pair or dropping the power-down switches only helped
in a deck whose taps came from ideal sources, where a switched more slowly.

The dummy is now the driver's two gates with their drains tied to their sources, so a sees the
same gate load as b and there is no fast node. The deck above then takes 6,635 iterations over
1,489 points (4.5 a point), and the line bench at ff went from 12.1 to 7.0 CPU minutes. The pbuf
bench gives the same delay, duty and supply sensitivity as before within 0.5 ps and 0.05 %, with
5 uW less per buffer (doc/delay_line.md).
