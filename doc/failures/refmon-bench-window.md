# Reference monitor bench: 250 MHz case measured in the wrong window

At tt, case 2 of benches/refmon.sp (250 MHz) reported ref_lost at 1.8 V while the clock ran.

`.csparam tper_v` is evaluated again after `alterparam fclk` and `reset`, so the deck's
own doubling of the period counted it twice. The run ended 500 ns late and the window for "running"
included the timeout after the second burst.

The deck now takes the period from tper_v alone. The 250 MHz case then showed ref_lost below 20 uV
while the clock runs.
