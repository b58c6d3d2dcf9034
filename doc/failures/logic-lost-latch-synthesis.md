# Reference-lost latch did not synthesise

The first dll_ctrl held the reference-lost latch in one flop with an asynchronous set from ref_lost
(gated by rst_n), an asynchronous reset from rst_n and a synchronous clear on clk_div. Icarus ran it,
but `yosys -p "read_slang ...; synth"` stopped with "multiple asynchronous loads unsupported" on that
flop, so the RTL could not go through the flow.

The latch is now a flop clocked by the rising edge of ref_lost, with D tied high, whose asynchronous
reset is rst_n or a clear flop on clk_div. Its output is ORed with the live ref_lost level, which
covers a ref_lost that is already high at reset release and so gives no edge. `make logic-synth`
now runs with no warning and no latch, and the logic bench cases reference_stops_1us,
no_reference_after_reset and ref_lost_pulse exercise the new latch.
