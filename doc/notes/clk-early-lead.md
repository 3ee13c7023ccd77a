# Early-phase lead close to its limit at ss_hot

The early lead (ph1e falling before ph1) first came from two inverters at l=1 um. It measured 0.58 ns at ff_cold and 1.31 ns at ss_cold, but 1.46 ns at ss_hot, only 0.04 ns inside the 1.5 ns limit. Long channels are limited by mobility, so they slow down with temperature at low supply, while short channels are slowest when cold, and the spread from ff_cold to ss_hot grew to a factor of 2.5. We replaced the pair with eight inverters at l=0.34 um, which cut the spread to about 2.2 and put the early-phase lead at 0.57 ns (ff_cold), 0.82 ns (tt), 1.27 ns (ss_cold) and 1.22 ns (ss_hot).
