# Stage-1 input tracking at ss_cold

The switch sweep in betapipe.sizing shows that the transmission gates keep a resistance peak in mid-range at ss, 1.62 V, -40 C. The input gate of stage 1 (nfet 6 um, pfet 12 um) reaches 2.1 kohm at 0.85 V, against 194 ohm at 0.45 V and 264 ohm at worst at ff_cold. There both halves run with under 0.1 V of overdrive once body effect is counted. With bottom-plate sampling the summing-node gate (3 um and 6 um, 5.0 kohm at its peak) carries the charge of C1 and C2, so the sampling time constant of C1 is 200 fF x (2.1 + 2 x 5.0) kohm, about 2.4 ns. A 4.53 MHz full-scale input then sees up to 35 mV of tracking error, about 9 LSB. A constant time constant would only delay the sampled sine, but this one varies tenfold with the signal level, so part of the error is distortion, and the sub-ADC, which samples the input on its own, sees up to 35 mV less than the MDAC (well inside the 125 mV of comparator redundancy). The chain at ss_cold gives 43.1 dB of SNDR against 48.3 dB to 48.8 dB at the other corners, which fits that picture. Holding the whole error to 1/8 LSB would take about 70 times the present widths, which the feedback path's junction capacitance and charge injection rule out. The widths in the cells are therefore left unchanged. Closing this needs a change to the plan, such as a bootstrapped input switch or a summing-node common mode that both halves of the gate can pass.

vcmi has since come down to 0.83 V at ss_cold (see OTA input common mode (vcmi)), with the switch widths unchanged, and the chain at ss_cold now gives 48.28 dB (`signoff sim signoff/betapipe.toml chain --corner ss_cold`). The sizing script's tracking check has not been rerun against the new level.
