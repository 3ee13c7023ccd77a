# Comparator decisions lost to the time step

The first offset run put every trip point 60 mV to 70 mV below its threshold at tt with no mismatch, and a lone comparator given -30 mV at a 0 V threshold decided dp. With the step limited to 20 ps the same comparator decided dn, as it should. The cause is ngspice's default truncation-error factor (trtol = 7), which lets a step of 0.1 ns or more cover the whole regeneration. Newton then settles into whichever latch state the matrix favours, whatever the input. With trtol = 1 (reltol = 1e-4 also works) the decision is right down to 3 mV at a 1 ns step limit, and the trip points at tt land within 1 mV of the thresholds. Both comparator testbenches set `.options trtol=1`. Any deck that simulates the comparators at the default tolerance, the chain included, can take wrong decisions in the same way and needs trtol = 1 in the configuration's spice options.

We later looked for a cheaper way to hold the decisions, since trtol = 1 on every device makes the chain about four times slower than the default. With KLU at tt and the decks' own trtol line removed, the default trtol, trtol = 2 and 3, method=gear and chgtol down to 1e-17 each left some trip point 5 mV to 69 mV off. trtol = 1.5, reltol = 1e-4, chgtol = 1e-18, and trtol = 2 with chgtol = 1e-15 put every trip point within 1 mV. Of these only trtol = 1.5 loosens the step for every device, and a whole chain at tt gave the same stage codes at every clock edge as trtol = 1 in about a quarter less time, though not in a side-by-side run. Because trtol = 2 already fails, we keep trtol = 1 until trtol = 1.5 has been run at every corner. The runs and times are in the chain timing record.
