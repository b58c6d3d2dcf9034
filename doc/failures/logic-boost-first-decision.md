# Boost ended on a decision from a line still powering up

The logic bench's boost monitor flagged standby exits in the SAR case. On the stand-in core, boost
ran all eight cycles although the bench's copy of the synchroniser had shown both signs by the
second cycle. In a scratch run of the same bench against dll_model from the model branch (commit
d3ed13b, with the small line table of tests/cases/model and trial pump currents), boost instead
ended after three cycles with only one valid sign seen.

The pin in that case is high for a few cycles only. After the pin falls, the first decisions
through the synchroniser were sampled less than two clk_div cycles after pdn fell, and the model's
line starts 20 ns after pdn falls, so the sampler still held its value from before standby.
dll_ctrl counted the first of these stale decisions, and the next real one of the other sign ended
boost.

dll_ctrl now ignores the decision that arrives on its first ACQUIRE cycle after a standby exit, so
the first one used was sampled two cycles after pdn fell (32 ns at 500 MHz). The monitor counts a
decision only when pdn was low for two clk_div edges before it was sampled, and it watches pdn
between edges so that a short power-down is not missed. Both runs then passed the boost check.
