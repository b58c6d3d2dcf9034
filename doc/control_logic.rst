Control logic (dll_ctrl)
========================

dll_ctrl is not built yet. This page holds the rules it must follow, including those added after
the second reading of the plan, so that the RTL and its self-checking bench start from them.
Every rule below has a case on signoff/pending until the logic bench runs it.

The logic runs from clk_div (the reference over 8, 62.5 MHz at most). pd_late and coarse_q reach
it through two-flop synchronisers. cmp_out is read as a synchronous input: cmp_strobe rises on the
falling clk_div edge and cmp_out is taken at the next rising edge. ref_lost is asynchronous.

Cold start
----------

After reset, pdn is released and the DAC presets vc to code 26 (0.73 V at 1.8 V). The band search
starts at band 0 (shortest delay) and steps upward, four clk_div cycles a step: set the band, one
cycle to settle, two for the synchronisers, and the read on the fourth edge. A reading is "past T"
when the detector reports late and coarse_q is 1, and "short of T" when the detector reports early
and coarse_q is 1. A band is kept when it reads past T and the band before it read short of T.

When band 0 already reads past T at code 26, the reference may still be inside band 0's range.
We then re-read band 0 at codes 38, 44 and 50 in turn, and the loop starts from the first of these
codes that reads short of T with coarse_q at 1. Only when all three read past T is the reference
too fast. With a slow part at 417 MHz, band 0 is 2.45 ns at code 26 and T is 2.40 ns, so code 38
already reads short of T and the loop locks near code 27 instead of failing calibration.

If band 7 never reaches T, the reference is too slow. A failed calibration sets cal_fail in STATUS
and keeps lock low.

Lock and loss of lock
---------------------

A second coarse sampler on phase[9] is added to the analog core. At D = T phase[9] is high at the
ref_buf rising edge, and at D = 2T it is clearly low. Lock needs coarse_q (phase[11]) and the
phase[9] sample both at 1, four SAR readings of vc taken 16 clk_div cycles apart that agree within
one code, and the code inside the usable control range (codes 12 to 53). Loss of lock is flagged
when either coarse sample reads 0 twice running, when a reading moves by three codes or more, when
the code leaves 12 to 53, or at once when ref_lost asserts. A phase[9] sample at 0 restarts the
search. This catches a reference that jumps from 250 to 500 MHz while the line sits at 2T, and a
manual band whose shortest delay is still longer than T, where vc runs to its upper end.

ref_lost sets an asynchronous latch in dll_ctrl. The latch gates lock and requests a new search,
and it is cleared only from clk_div after that search has started. A ref_lost pulse that ends on
the first returning reference edge is therefore never missed, although clk_div had stopped.

Standby
-------

A valid bit marks the held band and code. It is set only when lock is reached and cleared by reset
and by the start of a search. Entering standby, the SAR digitises vc in 7 clk_div cycles, and the
code and band are held only if the valid bit is set. The DAC drives vc with the held code for the
whole standby, and the line, buffers, sampler and pump are powered down.

Leaving standby, the falling pin releases pdn of the line, buffers and sampler directly. With the
valid bit set, cp_en and the preset release are decoded from the second synchroniser flop and the
standby state, and the pump starts with boost. With the valid bit clear (standby before the first
lock, or during a search) the controller runs the full cold start instead of closing the loop on an
unsearched band.

Cases for the logic bench
-------------------------

=====  ===========================================================================================
case   what the bench must show
=====  ===========================================================================================
L1     cold starts across 250 to 500 MHz at slow, typical and fast delays all lock, including a
       slow part at 417 MHz where band 0 reads past T at code 26
L2     a reference change from 250 to 500 MHz while locked, and the same change during standby,
       drops lock and reruns the search
L3     standby entered before the first lock, or during the search, ends in a full cold start
L4     ref_lost that clears on the first returning reference edge still starts a new search
L5     a manual band whose shortest delay exceeds T keeps lock low and flags loss of lock
=====  ===========================================================================================
