# Offset testbench run time

The first offset testbench swept one differential ramp from -360 mV to +360 mV past a sub-ADC and a flash at 1 mV per 10 ns strobe. It took 135 s per mismatch sample at tt, nine times the budget. The cost goes with the number of strobes, because every strobe forces short steps through the regeneration, while the quiet part of each period is cheap. The testbench now gives each of the five comparators its own ramp of +/-70 mV around its threshold and runs them side by side, 140 strobes in all. A sample takes about 17 s at tt and 19 s at ss_cold with the ramps at +/-70 mV. A trip point more than 70 mV from its threshold (over five sigma) leaves that figure failed, which shows up as a failed sample.
