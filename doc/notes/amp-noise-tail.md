# Slow roll-off of the stage output noise

The first noise bench integrated to 10 GHz and required under 1 % of the variance in the top decade. Every stage failed with 4 % to 8 % there, and moving the sweep to 100 GHz still left 1.8 % at stage 1. Above the loop crossover the output noise falls only first-order, because the output stage's own noise current flows into the load capacitance, and at the highest frequencies it flattens further. Frequencies above a few GHz do not reach the next stage, whose switches and C1 + C2 filter them. The bench now integrates to 10 GHz and checks that the density there is 30 dB below its peak, and keeps the tail above the sampling bandwidth, so its figure is a few percent high.
