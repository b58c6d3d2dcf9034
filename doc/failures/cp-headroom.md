# Pump up current falls away at high vc

The model bench's pump tables showed the up and down currents parting above vc 1.0 V in band 0,
above 1.2 V in band 3 and above 1.4 V in band 7. The loop then settles where a longer up pulse
makes up the difference, which is what broke the band 0 re-read cases of the logic bench
(model-tables-band0-reread.md). The up side was a 4 x 16.3/2 um pfet mirror behind a 2/0.15 um
switch, and in band 0 it has to carry 160 to 290 uA through the 0.35 V left between vc and vdd
(0.26 V at ss). At 160 uA the switch alone dropped about 0.3 V, and the mirror needed about
0.45 V of overdrive.

The currents below come from a scratch dc sweep of line_bias and charge_pump alone, with the
switch states of the model bench's pump deck and vc from 0.3 to 1.5 V in 0.1 V steps. Up and down
are the pulse currents over the idle current of the same decision, as the model reads them.

Band 0 at tt, normal mode, in uA:

| vc | up, now | down, now | up, wide mirror | down, wide mirror |
|---|---|---|---|---|
| 0.5 V | 61.5 | 60.3 | 61.1 | 60.6 |
| 0.9 V | 150.1 | 162.0 | 162.7 | 165.4 |
| 1.2 V | 153.1 | 245.2 | 274.8 | 281.2 |
| 1.4 V | 121.9 | 276.7 | 335.4 | 351.8 |

With the wide mirror of the second attempt below, the down current rose as well at the top,
because the wider down switch leaves its source more room. Largest difference of up from down
over 0.35 to 1.45 V, in bands 0, 3 and 7:

| corner | normal, now | boost, now | normal, wide mirror | boost, wide mirror |
|---|---|---|---|---|
| tt | -56.0 % | -64.7 % | -4.7 % | -18.5 % |
| ss | -55.0 % | -63.8 % | -4.9 % | -19.7 % |
| ff | -57.7 % | -65.5 % | -5.1 % | -17.2 % |

Every worst case is band 0 at 1.4 V. With the wide mirror, boost stays within 14 % in band 3 and 5 %
in band 7. The sweeps are scratch decks of the model bench's pump deck with the switch states held, run
on the corner headers of signoff sim runs. They are not project benches.

## First attempt: a replica-trimmed up source

An amplifier set the gate of both up sources so that the midpoint of a replica up/down branch sat
at vc, as in the usual current-matching pump. The replica took the old diode branch's place, with
a copy of each switch held on, and the amplifier had an nmos and an lvt pmos input pair summed into
the gate by mirrors, with a 0.2 pF Miller capacitor. It held up and down within 2.5 % over 0.35 to
1.45 V in normal mode at every corner (21 % in boost at 1.45 V), took the logic bench from 6
failures to 1 (ff_band0_reread_code44, 2.4 % early) and the model's relock from 34, 85 and 26 to
37, 36 and 28 cycles, and pd_sign to 0, 1 and 2. It was not taken:

- From scratch its operating point needs gmin stepping and 230 to 1,900 Newton iterations, against
  20 to 60 for the mirror. The model bench took 15.0, 12.7 and 16.9 CPU minutes at tt, ss and ff
  against 6.9, 5.9 and 7.0, and the detector bench ran into its 6 minute limit at tt and ff. A
  .nodeset helped only near 40 uA of ipump.
- A review of the circuit, in scratch decks at tt, ss, ff and ss at -40 C, found that the
  amplifier, biased at ipump/32, slews the up gate by about 0.5 V after standby. At ss and -40 C
  the up/down difference then stayed above 5 % for 45 ns in band 2 with boost and 255 ns in band 7,
  the down-only start of loop-pump-start.md.
- The same review found the replica loop's kick response ringing at 250 to 450 MHz, with a phase
  margin near 14 degrees at ff in band 0.

## Second attempt: a wide plain mirror

The up mirror became 4 x 60/1 um on both sides (about 0.2 V of overdrive at 290 uA), the up
switches 8 um and the down switches 2 um, each under 0.1 V at 300 uA, and the extra up leg 2/2.3 um
for the same share of the up current on the wider diode. The tables above give its static match.
On the benches (runs on a scratch branch, signoff sim one corner at a time):

| bench | now | wide mirror |
|---|---|---|
| pdcp, sign_errors at tt, ss, ff | 0, 1, 4 | 0, 0, 1 |
| pdcp, min_step_ratio at tt, ss, ff | 0.71, 0.66, 0.61 | 0.71, 0.62, 0.55 |
| loop tt 500 MHz: held, static error, power | 33, 3.7 ps, 9.27 mW | 35, 1.6 ps, 9.30 mW |
| loop ff 500 MHz: held, static error | 1, 11.3 ps | 8, 0.9 ps |
| model relock cycles at tt, ss, ff | 34, 85, 26 | 36, 87, 74 |
| model boosted bandwidth at tt, ss, ff | 0.158, 0.133, 0.214 | 0.198, 0.187, 0.246 |
| logic failures | 6 | 2 (ss_band0_reread_code44 and code50, 2.1 and 3.3 % late) |

The matched pump moves the ff loop's zero to the sampler, as intended, but it also gives the loop
more gain at high vc, and the loop then rings against the line-bias lags: at ff and 500 MHz the
error swings by 20 ps with a period of about 11 cycles and decays slowly, and relock at ff grows
from 26 to 74 cycles. At ss the model's detector fit gives a pulsed down gain of 5.9 (2.7 now) and
an offset charge of +74 fC a cycle (-4.9 fC now), which we have not explained, and the logic bench's
ss cases then settle late. It was not taken either.

Open. The pump needs its up/down match at high vc and a lower loop gain together, that is the
match of the second attempt with a smaller pump ratio (beta_spread and bandwidth_model on
signoff/pending), and the ss detector fit of the wide switches needs a look before that.
