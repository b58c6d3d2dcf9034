# Cold starts fail calibration after the loop capacitor grew

When the loop capacitor went from about 2.2 pF to 4.5 pF (for the ff point at 250 MHz, see
loop-ff-250-hold.md), the model bench at tt (`signoff sim signoff/dll.toml model --corner tt`, commit
7049474) failed calibration on every cold start from 455 to 500 MHz, so cold_start read 801 cycles
and relock 301. The agreement bench at tt stopped because the model's search found no lock point at
500 MHz. The transistor loop bench did not show it, since it takes its band and code from the
search on a line table with vc already at each code.

The model bench measured the preset path at 6.9 kohm (DAC ladder and switch at code 26) and the
loop capacitance at 4.61 pF, a time constant of 32 ns. PRESET lasted two clk_div cycles (32 ns at
500 MHz), and band 0 was read four cycles later, so vc was still short of its code when the search
read the bands near the top of the range.

Fix: PRESET now holds six clk_div cycles (PRESET_LAST in rtl/dll_ctrl.sv), so band 0 is read 10
cycles, five time constants, after the preset starts. The same model runs then gave cold_start 273,
242 and 336 cycles at tt, ss and ff with no calibration failure (commit 8625b25), and the band
search on the six loop points' line tables chose the same band and code as before. A lower ladder
resistance would also have worked, at twice the ladder's power while it holds a code.
