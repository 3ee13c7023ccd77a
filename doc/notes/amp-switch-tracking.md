# Switch sizing rules

Every switch is a transmission gate of nfet_01v8_lvt (l = 0.15 um) and pfet_01v8_lvt (l = 0.35 um), and `python3 -m betapipe.sizing` sweeps each gate's on-resistance from 0.45 V to 1.15 V at ss, 1.62 V, -40 C and at ff, 1.98 V, -40 C. At ss and -40 C both halves are near threshold in mid-swing, so every gate has a resistance peak near 0.85 V, about eight times its value at 0.45 V. Each group of switches is held to the rule that matters for it, at ss and -40 C:

| Group | Rule | Why |
|---|---|---|
| flip, DAC | time constant at the peak under 1/50 of the 42 ns window | they sit in the amplification loop and add to the settling |
| reset | time constant under 1/10 of the phase | it only has to short the outputs within ph1 |
| input and summing, stages 2 to 6 | C1 (R_input + 2 R_summing) under 1/10 of the phase | the next stage tracks a residue that is already held |
| input, stage 1 | C1 times the spread of its resistance over 0.55 V to 1.05 V, as error at 4.53 MHz full scale, under half an LSB | this is the part of the lag that moves with the signal, so it distorts |
| input and summing, stage 1 | whole lag at 4.53 MHz full scale under 50 mV | the sub-ADC sees the input without the lag, and 3 sigma of comparator offset leaves 50 mV of the 125 mV redundancy |

An earlier version of the script held the whole tracking error of stage 1 to an eighth of an LSB, concluded that 70 times the width would be needed and left the widths alone. Most of that error is a constant delay, which costs no SNDR. The stage-1 input gates are now 12 um and 36 um, sized from the moving part alone. The note on stage-1 sampling at ss_cold gives the runs.
