# Boost check disagreed after short standby pulses

In the logic bench on the stand-in core, the boost monitor flagged standby exits in the SAR case:
boost ran for all eight cycles although the bench's copy of the synchroniser had shown both signs by
the second cycle. The standby pin in that case is high for only a few cycles, and the sampler had
been powered down. The first decision after the pin fell came from a sampler that had been on for
less than a clk_div cycle, and dll_ctrl does not use the decision of the exit cycle.

The monitor now counts a decision only when pdn was low for two clk_div edges before the sample was
taken, which is the rule dll_ctrl follows, and it watches pdn between edges so that a short power-down
is not missed. doc/control_logic.rst states the rule under Acquisition.
