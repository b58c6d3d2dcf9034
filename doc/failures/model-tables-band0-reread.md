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

Open. It follows the pump's headroom at high vc, not the control logic or its bench, and neither was
changed. Two pump repairs and their logic bench runs (1 and 2 failures left) are in
cp-headroom.md; neither was taken.
