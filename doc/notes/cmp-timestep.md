# Comparator decisions lost to the time step

The first offset run put every trip point 60 mV to 70 mV below its threshold at tt with no mismatch, and a lone comparator given -30 mV at a 0 V threshold decided dp. With the step limited to 20 ps the same comparator decided dn, as it should. The cause is ngspice's default truncation-error factor (trtol = 7), which lets a step of 0.1 ns or more cover the whole regeneration. Newton then settles into whichever latch state the matrix favours, whatever the input. With trtol = 1 (reltol = 1e-4 also works) the decision is right down to 3 mV at a 1 ns step limit, and the trip points at tt land within 1 mV of the thresholds. Both comparator testbenches set `.options trtol=1`. Any deck that simulates the comparators at the default tolerance, the chain included, can take wrong decisions in the same way and needs trtol = 1 in the configuration's spice options.
