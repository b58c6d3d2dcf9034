# Spacing with mismatch: steps beyond 8 ps in further samples

spacing_mismatch met 8 ps on its twenty samples (3.23 to 7.73 ps), but its steps spread 2.8 ps rms,
so 8 ps was only about 2.8 sigma out. The spacing_mismatch_more row runs the same bench on seeds
21 to 40. On the earlier buffer those gave 3.78 to 8.03 ps, with seed 21 beyond the limit, and
seeds 41 to 60 added 8.16 ps at seed 41 (run old_more, schematic, 1.09 CPU minutes a sample).

## Cause

The random spread of the steps, most of it from the phase buffers. A step is a cell's delay plus
the difference of two buffers' rising delays. Sensitivity decks (doc/delay_line.md, Mismatch
sources) put the earlier buffer's rising delay sigma at 1.91 ps, set by XM8 (0.6/0.15 um lvt, 1.07
ps), XM13 (2.2/0.15 um pfet, 0.96 ps), XM1 (3/0.15 um standard nfet, 0.91 ps) and XM4 (0.65 ps).
Two buffers a step gave 2.72 ps and the cell 1.15 ps, 2.95 ps in all. Forty mismatched five-cell
chains gave 2.89 ps.

## Attempts

1. Buffer devices' Vt sigma, with the cross-coupled nfets of x and y at 0.5 um length (run
   p1_spacing). XM1 and XM2 lvt, the restoring inverters at 1.8 um with lvt nfets, XM13 and its
   dummy at 4.4 um with XM14 and XM16 at 2.4 um, and XMx2 and XMx4 at 0.42/0.5 um. The steps
   spread 2.10 and 2.05 ps rms, but seed 8 read 7.97 ps and seed 38 8.11 ps, both on step0, and
   spacing_corners at ss read 5.54 ps on step0. The longer cross-coupled nfets weaken the pull
   between x and y, so the buffer weighted the legs 0.37 and 0.62 (10 ps on one leg of saved taps
   moved the rising edge by 3.70 and 6.23 ps). The line's leg skew rings at its start (29 ps at t0,
   -3 ps at t1, 18.5 ps at t2 at ss), and that weighting turned the ringing into step0 errors of
   -2.4 ps on average over seeds 1 to 20. Seed 20 also failed its transient operating point.
2. The same buffer with the cross-coupled nfets back at 0.42/0.25 um (runs p2_nom, p3_mc). The
   legs weigh 0.49 and 0.52, the steps spread 1.93 and 1.99 ps rms, spacing_mismatch reads 2.17
   to 5.70 ps, seeds 21 to 40 2.21 to 6.21 ps and seeds 21 to 60 1.70 to 6.65 ps.
   spacing_corners reads 0.93, 3.63 and 2.78 ps at tt, ss and ff. This is the design.

Not taken:

- Input inverters skewed toward the rising edge (XM1 and XM4 at 4 or 4.5 um, XM2 and XM3 at 2 or
  1.5 um, the same tap load): 1.87 to 2.03 ps of predicted step sigma, but the buffer's own duty
  rose from 49.9 to 52.7 to 54.0 % in the buffer deck.
- Cross-coupled pair on a and b at 1.5 to 2.4 times its width, to pull the legs' weights toward
  inp: 0.50 to 0.52 for inp, 11 to 33 uW more a buffer and a wider sigma.
- Cross-coupled nfets of x and y at 0.42/0.15 um, which weight the legs 0.59 and 0.44 as the
  earlier buffer did: the spacing rows were met (2.69 to 5.48 and 2.74 to 5.85 ps, run w1_mc), but
  the agreement bench at ff gave no figure (agreement-ff-ring.md).
- Wider input devices, which the sigma needs most, load the taps, and range_500mhz at ss has 6 %
  to spare.
- A 25 ps step cap in the spacing bench, to pay for the further samples: 17 % less CPU, but the
  nominal tt point read 3.00 ps against 0.93 ps and the samples moved by up to 1.2 ps (run c80).
- ngspice's device bypass in the spacing deck: 30 % less analysis time, but phase5 moved 2.1 ps
  against ref_buf over a 10 ns run.

The buffer draws 157 uW against 129 uW in the buffer deck, and the loop at tt and 500 MHz 10.77 mW
against 10.28 mW (p3_loop_tt). The row's twenty further samples took 31.0 CPU minutes in the CI
run of 9d06455, which came to 248.7 CPU minutes against 240, so the row runs ten (seeds 21 to 30)
and make spacing-more runs forty. In the same run model_agreement at ff moved from 19.9 to 28.6 %
(agreement-ff-ring.md).
