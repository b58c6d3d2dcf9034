# Model detector ramp cut the pump's charge at ss

**Seen.** In the CI run of bafd1d0 the model bench at ss gave relock 301 cycles and cold_start
801 cycles (limits 40 and 400); tt and ff were met. Its detector fit read the sampler's extra charge
in band 7 at vc 0.7 V as 0.068 fC against an offset charge of -2.29 fC (band 0: 2.83 against
-9.23 fC), so the model settled off zero in the slow bands.

**Cause.** The model's detector ramp (model/blocks.py, cycle_charges) integrated each cycle's
charge into vc from half a period before the reference edge of the ramp source to half a period
after it. The charge per 0.1 ns bin of that ramp at ss (detector0.txt of the CI run) shows the
pump acting from 0.5 to 1.1 ns after that edge: the ref_buf edge comes 0.18 ns after it, the
pulses start about 0.45 ns later, and with t0 of 231 ps and the switch drivers' delays the last
part of the pulses and of the extra charge, 1.2 to 1.4 fC on the late side, fell into the next
cycle. At tt the pump acts from 0.4 to 0.8 ns, inside the window. The cut made the late side's
slope 0.141 fC/ps against 0.093 on the early side. The fit read that difference as a pulse-current
mismatch over t0 (about 11 fC) and balanced it with the large negative offset charge. The
resized sampler (fd1031c) moved the ramp threshold at ss to +2.99 ps, so the 8 ps cycle is the
first on the late side, and this made the cut larger there. The circuit itself was not at
fault: the transistor loop locked at ss at both references (b_loop runs).

**Fix.** Each cycle's charge and decision are now read from a quarter period before its ref_buf
edge to three quarters after it. The ramp runs half a period longer so that the last cycle is
whole, and a record that ends early is refused. tests/test_model_blocks.py has a known-answer
case with a 100 ps pulse from 0.95 to 1.05 ns after the edge, which the old window cut in half.
The model bench at ss on the fix (run d_model_ss) reads extra charge 3.48 / 0.238 / 4.69 fC and
offset -1.41 / 0.43 / 4.63 fC at band 0 0.9 V, band 7 0.7 V and band 0 1.3 V. It gives relock
31 cycles, cold_start 272, false_locks 0 and bandwidth_model 0.0205, in 9.0 CPU minutes.
