# Tuning curves flat above 1.1 V

The first line's curves stopped falling above about 1.1 V in every band and at every corner (tt
band 0: 1.62 ns at 1.0 V, 1.46 ns at 1.4 V). At ss, band 0 reached 1.98 ns only at 1.4 V, where
the line gain was close to zero, so the 500 MHz loop at ss could not lock.

Two causes were found, each from operating points of the first line_bias and delay_cell
(scratch decks run through `signoff sim` on a scratch configuration, schematic).

The vc-to-current converter ran out of headroom. A DC sweep of vc at tt with band 0 gave ipump
610, 640 and 649 uA at 1.2, 1.3 and 1.4 V. At 1.4 V the drain of XMVI sat at 0.37 V against a
vdsat of 0.63 V, because the 4/0.35 um switch XMSW0 between the PMOS diode and XMVI dropped
0.67 V. With vsg near 1.05 V that switch saturates near 150 uA, so it, and not vc, set the
current. The same knee sat at 1.2 to 1.3 V at ss and ff.

The cells left current starving at the band 0 currents. A transient of the whole line at tt (tail
currents and drain voltages of cell 8 sampled at their peak) showed the PMOS tail at 0.21 V
against a vdsat of 0.29 V already at vc 1.0 V in band 0, and the NMOS tail at 0.10 V against
0.15 V at 1.2 V. The peak tail currents stopped near 400 and 300 uA while ipump went on to
650 uA. From 1.0 to 1.2 V ipump rose by 38 % and the delay fell by 9 %. The limit is the input
pairs: the output of a complementary cell only moves once the opposite pair has turned off, so
each pair must carry the tail current with its input just past the middle of the swing, and with
vddl near 1.38 V the 3/0.15 um NMOS and 6/0.35 um PMOS pairs could not.

## Fix

- The converter's switch XMSW0 is 48/0.35 um, the leg switches 32/0.35 um and the mirror units
  1.0/0.5 um, so XMVI stays saturated to 1.5 V at every corner. A 16/0.35 um switch was enough for
  the first converter, but once XMVI was doubled for the larger bias diodes it dropped 0.39 V at
  1.4 V and brought the knee back near 1.3 V.
- The input pairs are twice as wide (6/0.15 um NMOS, 12/0.35 um PMOS) and the tails twice as
  wide, with the bias diodes scaled to keep their current density.
- vddl is about 0.1 V higher: the follower's gate divider sits at 0.985 vdd, the native follower
  has 80 fingers and the gate filter capacitor is 9.6 pF, which keeps the 62.5 MHz attenuation
  above 9x.

The effect at ss, band 0, from scratch runs of the whole line: with only the converter fixed the
first cells gave 2.21, 2.04 and 1.95 ns at 1.0, 1.2 and 1.4 V, hardly better than the 1.98 ns
at 1.4 V of the first line bench, which shows that the cells were the tighter limit. Wider tails
alone gave 2.03, 1.90 and 1.83 ns, and wider pairs and tails together 2.16, 1.90 and 1.77 ns. The
final curves are in delay_line.md.
