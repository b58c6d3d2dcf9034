# Logic bench: band 0 re-read cases settle late on the new tables

With the tables of the repaired line in tests/cases/model (model_tt1, model_ss1, model_ff1), the
logic bench (`signoff sim signoff/dll.toml logic --corner tt -j 1`, 77 cases) fails 5 cases with 6
checks. All are band 0 re-read cases: tt and ff at codes 44 and 50, ss at code 50. Each finds the
right band and code and asserts lock, but the line then sits 2.5 to 6.0 % of a period late, outside
the bench's 2 % (tt code 44: 1.215 ns against a period of 1.185 ns at 844 MHz; ff code 50: 0.833
against 0.786 ns, where lock also stayed high for 158 clk_div cycles off one period).

These references lie above the specified 250 to 500 MHz, where band 0 works near the top of vc.
There the pump's static currents part: in band 0 at tt the up current falls from 160 uA at 1.0 V to
153 and 140 uA at 1.2 and 1.3 V while the down current rises from 195 uA to 245 and 263 uA (pump
deck of model_tt1). The loop then settles where a longer up pulse makes up the difference. The cases
at code 38 and the band 7 re-reads, which work lower on vc, pass.

It follows the pump's headroom at high vc, not the control logic or its bench, and neither was
changed. Three pump repairs and their logic bench runs are in cp-headroom.md. The third (the wide
mirror at a sixth of ipump, 4 um up switches) was taken, and the tables in tests/cases/model come
from its model bench runs (p3_model_tt, _ss and _ff). It leaves one case, ff_band0_reread_code44,
2.7 % early (0.815 against 0.838 ns, build/signoff/p3_logic). We trace it to the pulse gains of the
detector fit at ff (2.29 up, 1.66 down), which the model carries to twice the fit's pulse current
with the fit's offset charge. The gains come from the pump's dummy switches, whose gates do not
swing fully within t0.

Fixed in the model. The detector deck now runs a third ramp at band 0 and vc 1.3 V, and the
model takes the pulse gains and the offset charge by current over the three ramps (doc/model.md).
At ff that ramp fits 2.14 up, 1.65 down and -12.4 fC at 304 uA. On tables from the model bench runs
r_model_tt, _ss and _ff the logic bench gives 0 failures in 77 cases (build/signoff/r_logic).
