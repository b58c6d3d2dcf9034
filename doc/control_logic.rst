Control logic (dll_ctrl)
========================

dll_ctrl (rtl/dll_ctrl.sv, with rtl/dll_sar.sv and rtl/dll_sync.sv) runs the loop from outside the
analog core. It presets the control voltage, finds the band, closes the loop with pump boost,
watches lock through the comparator, and parks and restores the loop around standby. Everything runs
on clk_div, the reference divided by 8 (62.5 MHz at most), so the logic stops whenever the reference
stops. Two inputs are handled without clk_div for that reason: ref_lost and the falling edge of the
standby pin.

pd_late, coarse_q (the phase[11] sample), coarse9_q (the phase[9] sample), standby and the ref_lost
latch each reach the state machine through a two-flop synchroniser. cmp_out is not synchronised. The
SAR raises cmp_strobe on the falling clk_div edge and takes cmp_out on the next rising edge, so the
comparator has half a clk_div cycle (8 ns at 500 MHz) to resolve. rst_n is asserted asynchronously
and released through two flops on clk_div.

Ports
-----

=============  ===  ========================================================================
port           dir  use
=============  ===  ========================================================================
clk_div        in   reference over 8
rst_n          in   asynchronous reset, released on clk_div
standby        in   asynchronous pin; its falling edge releases pdn directly
ref_lost       in   asynchronous, from ref_monitor; sets the reference-lost latch
pd_late        in   phase[15] sample, 1 when the line is longer than one period
coarse_q       in   phase[11] sample
coarse9_q      in   phase[9] sample
cmp_out        in   comparator, 1 when vc is above the DAC level; synchronous
reg_addr       in   register address (4 bits)
reg_wdata      in   register write data (8 bits)
reg_write      in   write strobe, sampled on the rising clk_div edge
reg_rdata      out  read data of reg_addr, combinational from registers
band           out  band code (3 bits), 0 is the shortest delay
dac_code       out  DAC code (6 bits), 0 outside a preset or a SAR conversion
preset         out  DAC onto vc
cp_en          out  pump enable
cp_boost       out  pump boost
pdn            out  power-down of the line, buffers, sampler and pump
cmp_strobe     out  comparator strobe
lock           out  lock flag, forced low while the reference-lost latch is set
loss_of_lock   out  loss-of-lock flag, forced high while the reference-lost latch is set
=============  ===  ========================================================================

States
------

The state is readable in STATUS[7:4].

=====  ============  ==================================================================
code   state         outputs
=====  ============  ==================================================================
0      OFF           pdn high, everything else idle; after reset and while enable is 0
1      PRESET        preset on at code 26, band 0 (or the manual band)
2      SEARCH        preset on at code 26, band stepping up from 0
3      REREAD        preset on at code 38, 44 or 50 (band 0) or 24, 22 or 20 (band 7)
4      ACQUIRE       preset off, pump on with boost
5      TRACK         pump on (off with CTRL.hold), SAR reading every 16 cycles
6      FAIL          cal_fail set, pump and preset off, line powered
7      STANDBY_SAR   pump off, SAR digitising vc
8      STANDBY_HOLD  pdn high while the pin is high, DAC holding the code on vc
=====  ============  ==================================================================

Cold start and band search
--------------------------

After reset the logic spends one cycle in OFF and then enters PRESET, which releases pdn and puts
the DAC on vc at code 26 (0.73 V at 1.8 V) with band 0. PRESET lasts six cycles, and then the search
starts on band 0. Each band gets four cycles: the band is set on the first edge, the line settles
for one cycle, the synchronisers take two, and the reading is taken on the fourth edge, which also
sets the next band. So band k is read 10 + 4k cycles after PRESET begins, and the sample behind the
reading was taken by the first synchroniser flop two full cycles after the band changed.

A reading is "past T" when pd_late and coarse_q are both 1 and "short of T" when pd_late is 0 and
coarse_q is 1. With coarse_q at 0 the line is below 2T/3 or beyond 4T/3, and coarse9_q tells the two
apart near band 0: it reads 1 for a line between 4T/3 and 1.6T ("long") and 0 below 2T/3. The search
keeps the first band that reads past T, provided the band before it read short of T. It fails
calibration when

- a band reads past T after a band whose coarse_q read 0,
- a band's coarse_q reads 0 after a band that read short of T (a step of more than a third of a
  period), or
- band 7 reads neither past nor short of T.

Two cases are read again at other codes with the band held, eight cycles a code upward and four
downward, because the upward steps are larger for the DAC to settle:

- Band 0 past T or long at code 26 means that the reference may still lie inside band 0's range.
  Band 0 is read at codes 38, 44 and 50, and the loop starts from the first of these that reads
  short of T. A reading past T or long moves on to the next code, and anything else, or code 50
  still past T, fails calibration (the reference is too fast).
- Band 7 short of T at code 26 is read at codes 24, 22 and 20, and the loop starts from the first
  that reads past T. A reading short of T moves on, and anything else, or code 20 still short,
  fails calibration (the reference is too slow).

Either way the loop starts from a reading on the near side of T, inside the sampler's capture range.
For example, the model at ss and 125 C has band 0 at 3.00 ns at code 26. A 417 MHz reference
(2.40 ns) reads past T there and short of T at code 38 (2.18 ns), so the loop starts from code 38.
At 500 MHz band 0 reads long at code 26, past at 38 and 44, and short at 50, where the loop starts.
At ff and -40 C band 7 is 3.81 ns at code 26, and a 250 MHz reference starts from code 24 (4.45 ns).
The search reads at code 26 alone cannot place these two, because the band bank's budgets are set
at 27 C.

A failed calibration stops in FAIL with cal_fail set in STATUS and lock low. It is left by a restart
(CTRL.enable written 0 and then 1), by a standby cycle or by the reference-lost latch, each of which
runs the cold start again.

With CTRL.manual set the search is skipped. PRESET applies the manual band from BAND[2:0] and goes
straight to ACQUIRE from code 26.

Acquisition
-----------

When a band (or a re-read code) is kept, the preset opens and the pump starts with boost on the same
edge. ACQUIRE watches the synchronised pd_late and ends boost on the first cycle that has seen both a
late and an early decision, or after eight cycles, whichever comes first. The loop then stays in
TRACK. After a standby exit the exit cycle counts as the first of the eight. After a standby exit,
and after the six-cycle PRESET of a manual band, the first decision in ACQUIRE is skipped, so no
decision sampled less than two clk_div cycles after pdn fell is used. The line needs about 20 ns to
start, and the sampler holds its value from before the power-down until then.

Lock and loss of lock
---------------------

In TRACK the SAR digitises vc every 16 cycles (the conversion takes 7 of them) while the pump keeps
running. Lock is declared when four readings in a row (LOCKCFG lock count) lie within one code of
each other and inside codes 12 to 53, and coarse_q and coarse9_q have read 1 on every cycle since
the first of them. At D = T phase[9] is high at the ref_buf edge, while at D = 2T it is clearly low,
so coarse9_q rules out a lock on two periods that coarse_q alone might miss. The lock reading is
stored as the held code and sets the valid bit.

Loss of lock is flagged in TRACK when

- coarse_q or coarse9_q reads 0 on two cycles running (LOCKCFG loss count),
- a reading leaves codes 12 to 53, locked or not,
- a reading moves by three codes or more from the one before while locked, or
- the reference-lost latch is set, at once and without clk_div.

A coarse9_q run of zeros restarts the search, since the line can only be near 2T then. The other
causes restart it when CTRL.auto is set, and otherwise only set the flag. With a manual band nothing
restarts the search. loss_of_lock stays high until the next lock, or until 1 is written to
STATUS[1].

This catches a reference that jumps from 250 to 500 MHz while the line sits at 4 ns: phase[9] reads
0, lock drops within four cycles and the search runs again. A manual band whose shortest delay is
still longer than T either drives vc to the top of its range, where the readings leave codes 12 to
53, or settles near 2T, where phase[9] reads 0. Lock stays low and loss_of_lock is set either way,
and nothing restarts.

Reference-lost latch
--------------------

ref_lost comes from ref_monitor, which asserts it 100 to 300 ns after the last reference edge and
drops it on the first returning edge. By then clk_div has stopped, so ref_lost is caught by a flop
clocked by ref_lost itself and cleared asynchronously from a clk_div flop. The latch output is
ORed with the live ref_lost level, which covers a ref_lost that is already high at reset release.
While the latch is set, lock is forced low and loss_of_lock high through gates, not flops.

The latch is synchronised like the other inputs. When it reaches the state machine, the logic sets
loss_of_lock and restarts the cold start. The latch is cleared while the logic is in PRESET, and
it stays set while ref_lost is still high, so PRESET starts over until the reference is back. A ref_lost
pulse that ends on the first returning reference edge, before clk_div has run at all, is therefore
never missed.

Note for timing: ref_lost is used as a clock by one flop (lost_capture), and its clear is an
asynchronous reset driven from clk_div.

SAR
---

The SAR is shared by the lock readings and standby entry. A start loads trial code 32, and every
following rising edge keeps or drops the current bit from cmp_out and sets the next bit, so the code
is complete on the sixth edge after the start and used on the seventh. While the SAR is busy the DAC
shows the trial code with the preset off. Outside a preset or a conversion the DAC is parked at code
0, because its ladder draws up to 0.5 mW while it holds a code.

cmp_strobe is the exclusive-or of a falling-edge flop and a rising-edge flop. The falling-edge flop
toggles on each falling edge of a busy cycle and the rising-edge flop follows it on the next rising
edge, so the strobe is high for the second half of each of the six cycles and cannot glitch.
The comparator's latch must hold cmp_out after the strobe falls, because cmp_out is taken on that
same rising edge.

Standby
-------

A valid bit marks the held band and code. It is set when lock is declared and cleared by reset and
at the start of every cold start.

Entering standby (the synchronised pin seen high in any state from PRESET to FAIL), the logic drops
lock and turns the pump off. With the valid bit set it goes to STANDBY_SAR, digitises vc, stores the
result as the held code and moves to STANDBY_HOLD, where the DAC drives the held code onto vc and pdn
goes high. That takes 11 cycles from the pin, or up to 17 when a lock reading is under way, because
that conversion is finished before the standby one starts. The band is not changed. Without the valid
bit (standby before the first lock or during a search) it goes to STANDBY_HOLD at once with the DAC
parked.

pdn in standby is the AND of the pin and a flop set in STANDBY_HOLD, so the falling pin releases the
line, buffers and sampler with no flop in the path. cp_en and cp_boost are raised, and preset
dropped, by a decode of the second synchroniser flop, the STANDBY_HOLD flop and the valid bit, so the
pump starts at most two clk_div cycles after the pin falls. On the next edge the state machine moves
to ACQUIRE and its own flops take over. Without the valid bit, or with the reference-lost latch set,
leaving standby runs the cold start instead.

Registers
---------

The register port is synchronous to clk_div: a write takes effect on the rising edge where
reg_write is high, and reg_rdata shows the register at reg_addr combinationally. Unused bits and
addresses read 0 and ignore writes. CTRL.manual, CTRL.auto and BAND[2:0] are used from the next cold
start on, which writing CTRL.enable 0 and then 1 starts.

=======  =======  =====  ============  =====  ======  ===============================================
address  name     bits   field         reset  access  meaning
=======  =======  =====  ============  =====  ======  ===============================================
0        CTRL     0      enable        1      RW      0 powers the line down and stops the logic in OFF
0        CTRL     1      auto          1      RW      a loss of lock restarts the search
0        CTRL     2      manual        0      RW      skip the search and use BAND[2:0]
0        CTRL     3      hold          0      RW      pump off in TRACK, vc held on the capacitor
1        BAND     2:0    manual band   0      RW      band used with CTRL.manual
1        BAND     6:4    band          0      RO      band on the line
2        VCODE    5:0    held code     0      RO      code held through standby
2        VCODE    7      valid         0      RO      held band and code are usable
3        STATUS   0      lock          0      RO      as the lock output
3        STATUS   1      loss_of_lock  0      RO/W1C  as the output; write 1 to clear the sticky flag
3        STATUS   2      cal_fail      0      RO      last calibration failed
3        STATUS   3      ref_lost      0      RO      reference-lost latch
3        STATUS   7:4    state         0      RO      state code (table above)
4        LOCKCFG  2:0    lock count    4      RW      readings that must agree for lock (0 reads as 1)
4        LOCKCFG  6:4    loss count    2      RW      zero coarse samples in a row for loss (0 as 1)
5        READING  5:0    reading       0      RO      last SAR reading of vc in TRACK
=======  =======  =====  ============  =====  ======  ===============================================

Timing summary
--------------

=============================================  =================================
step                                           clk_div cycles
=============================================  =================================
rst_n release to PRESET                        3
PRESET                                         6
each band of the search                        4
each re-read of band 0 (codes 38, 44, 50)      8
each re-read of band 7 (codes 24, 22, 20)      4
boost                                          8 at most
SAR conversion                                 7
lock readings                                  every 16, four to lock
standby pin to pdn high (valid bit set)        17 at most
standby pin low to cp_en                       2 at most
=============================================  =================================

The longest cold start that calibrates keeps band 7 from code 20: 3 + 2 + 8 x 4 + 3 x 4 cycles, 49
cycles or 392 reference cycles to the start of boost. At ff and 250 MHz the first downward re-read
already reads past T, and the loop closes 41 cycles (328 reference cycles) after reset release.

Verification
------------

The self-checking bench (benches/logic/logic_tb.sv) closes its loops around dll_model, the
real-number model of dll_core wired to the unchanged dll_ctrl, with the model's tables of each
corner (tests/cases/model/CORNER/dll_tables.svh, written by model/tables.py). benches/logic/run.py
builds it three times: with the tt tables at 27 C it runs every case, and with the ss tables at
125 C and the ff tables at -40 C it runs the search cases. It also runs the reset test and prints
failures, cases and reset_unknowns. `make logic` runs it through the sign-off command, and
`make logic-synth` runs the synthesis check.

A case that fails on the model tables for a cause outside the logic's specified range can be
listed in MISSES in benches/logic/run.py, with its reason and its row on signoff/pending. It still
runs and prints, but its failed checks are left out of failures, and the runner prints it with its
reason and counts it in listed_misses. A listed case that passes, or that no run holds, stops the
runner, so the list has to be cut as soon as its cause is gone. With the tables of m3_model_tt,
m3_model_ss and m3_model_ff the list holds band7_reread_code20 at tt and ff (runs m3_logic and
m3_logic2).

Every case prints its name (with its corner in front) and pass or fail, and failures counts the
failed checks. Three monitors run through every case and count as checks at its end: lock high
while the model's line is more than 5 % off one period (allowed for eight clk_div cycles after each
frequency step), a boost that breaks the end rule above, and the model's own assertions (two periods
with the pump on, vc off its table, pump on during a preset, an out-of-order band search). The
assertions are not counted in the manual-band case, which drives the line to 2T on purpose, or in a
random run with a frequency step that the band cannot follow, where vc runs past the model's table
before a reading leaves codes 12 to 53. Every wait is a fixed count of 1 ns steps, and a wait that
ends without its event fails its check. A watchdog at 5 ms of simulated time stops the bench, which
the runner reports as a failure.

=================================  =====================================================================
case                               what it shows
=================================  =====================================================================
cold_start_F                       L1: lock at one period from reset at 250, 300, 350, 400, 417, 450 and
                                   500 MHz, one boost, no cal_fail (every corner)
band0_reread_codeC                 band 0 re-read: the loop starts from code 38, 44 or 50 with the
                                   period set between the delays at the code before and code C
band7_reread_codeC                 band 7 re-read: the loop starts from code 24, 22 or 20 likewise
calibration_fails_too_fast         10 % above the frequency of band 0 at code 50: cal_fail, no lock
calibration_fails_too_slow         10 % below the frequency of band 7 at code 20: cal_fail, no lock
band_search_first_past_bandK       R1: the first band past T (band 1 or 3) is kept; its delay is 1.24 T
                                   or, where the band step is smaller, the period is 2 % above the band
                                   before
outside_range_F                    R5: at 200, 600, 700 and 800 MHz the loop locks at one period or
                                   calibration fails, and lock is never high off one period
registers                          reset values, read-back, unused addresses, STATUS clearing, hold
                                   and enable (tt)
boost_end_F                        R9: cold start and standby exit at 500 and 250 MHz under the boost
                                   monitor (tt)
sar_every_code                     R2: vc forced to every code plus and minus a quarter LSB of the
                                   model's DAC levels on standby entry; held code within one LSB and
                                   driven onto vc (tt)
standby_pin_to_cp_en               R3: pin low to cp_en at eight phases of the reference within
                                   clk_div, pdn released by the pin itself (tt)
reference_stops_1us                R4: ref_lost drops lock at once, no lock during the gap, new search
                                   and lock at one period afterwards (tt)
no_reference_after_reset           R4: no reference at all, lock never high, loss_of_lock set (tt)
frequency_jump_locked, _in_standby L2: 250 to 500 MHz while locked and during standby; new search and
                                   lock at one period (tt)
standby_before_lock                L3: standby during the search leaves the DAC parked and ends in a
                                   cold start (tt)
ref_lost_pulse                     L4: a ref_lost pulse that ends on the first returning edge still
                                   starts a new search (tt)
manual_band_too_slow               L5: the lowest band whose shortest delay exceeds T, set by hand;
                                   lock stays low and loss_of_lock is set (tt)
random_events_seedN                25 standby pulses, reference stops, frequency steps and restarts
                                   from a fixed seed, then lock at one period (tt)
=================================  =====================================================================

The R1 case cannot place the first band at 1.24 T with the measured tables, because their band step
is about 1.14 (band 1 over band 0 at code 26). It reaches 1.12 T at band 1 and 1.10 T at band 3,
and the fault below shows that it still catches a search that reads a band too early.

Results
~~~~~~~

From `signoff sim signoff/dll.toml logic --corner tt` (run r_logic, source: model, with the tables
in tests/cases/model from model bench runs on the pump at a sixth of ipump and the model's three
detector ramps, commit 2166b69): 77 cases, 0 failed checks, and reset_unknowns 0. The band 0
re-read cases above 500 MHz had settled 2.5 to 6 % late on the earlier pump, where its up and down
currents parted at the top of vc, and one had stayed 2.7 % early on the new pump while the model
still held the offset charge of its 0.9 V ramp (doc/failures/model-tables-band0-reread.md). The cold starts closed the loop as follows.

=========  ===========================  ===========================  ===========================
fref       tt, 27 C                     ss, 125 C                    ff, -40 C
=========  ===========================  ===========================  ===========================
250 MHz    band 5, code 26, 263 cycles  band 4, code 26, 231 cycles  band 7, code 26, 327 cycles
300 MHz    band 4, code 26, 232 cycles  band 2, code 26, 168 cycles  band 5, code 26, 264 cycles
350 MHz    band 3, code 26, 193 cycles  band 1, code 26, 129 cycles  band 5, code 26, 257 cycles
400 MHz    band 2, code 26, 162 cycles  band 1, code 26, 130 cycles  band 4, code 26, 226 cycles
417 MHz    band 2, code 26, 166 cycles  band 1, code 26, 134 cycles  band 3, code 26, 198 cycles
450 MHz    band 1, code 26, 130 cycles  band 0, code 38, 162 cycles  band 3, code 26, 194 cycles
500 MHz    band 1, code 26, 132 cycles  band 0, code 38, 164 cycles  band 2, code 26, 164 cycles
=========  ===========================  ===========================  ===========================

The cycles are reference cycles from reset release to the start of boost. The model bench's
cold_start row measures the whole cold start to a phase error within 15 ps.

Other figures of the same run: the SAR held every forced level within one code; pin to cp_en took
1.999 clk_div cycles at worst. Outside the range, tt locked at one period at 200 to 800 MHz, ss
locked at 200 and 600 MHz and failed calibration at 700 and 800 MHz, and the fast ff line locked
at one period at all four.

The reset test (benches/logic/reset_tb.sv) powers dll_ctrl up in three simulations of its own, with
the inputs at 0, at 1, and at x on pd_late, coarse_q, coarse9_q, cmp_out, reg_addr and reg_wdata
(reg_write, standby and ref_lost at 0). It counts unknown output bits in reset and 4 and 64 cycles
after it: 0 of 9 samples.

The fault logic_short_search_step (tests/faults/logic_short_search_step.patch) reads each band two
cycles after setting it. In a copy with the patch applied the bench gave 20 failed checks in 16
cases, among them the first-past-T cases at every corner, and 13 failed checks on the current
tables (run r_fault_logic, a copy of commit 2166b69 with the patch applied).

`make logic-synth` reads the RTL with read_slang and runs Yosys synth and check: 942 generic cells
with 109 flops, no latch and no warning apart from ABC's note that a network is combinational.
Verilator 5 lint with -Wall reports only that reg_wdata[7] is unused.

The bench took 98 s and 117 s of CPU for all three corners in two runs of the same sources on a
shared machine, 121 s through `make logic`, and the faulted copy 147 s.
