# DAC: the ladder current exceeds the power share while a code is held

In benches/dac.sp at tt (through a scratch configuration) the ladder drew 335 uW
at code 26 and up to 398 uW at its worst code. The power budget gives 0.2 mW to the DAC, the
comparator and the reference monitor together.

An R-2R ladder from vdd draws roughly vdd / 3R while any bit is high, and the unit resistor (about
6.2 kohm) is set by the preset. With a 2 pF loop capacitor, a preset from 0 V to code 50 already
takes about 77 ns, close to the 32 reference cycles that the architecture allots at 500 MHz. A unit
large enough for the power share (near 19 kohm) would put the output resistance above 15 kohm and
the preset past 200 ns.

This is not fixed in the circuit. Code 0 draws only leakage, because every leg is then at vss, so
the logic must park dac_code at 0 whenever it is not presetting, converting or holding vc in
standby. The power at tt in lock then depends on how often the SAR readings run.
