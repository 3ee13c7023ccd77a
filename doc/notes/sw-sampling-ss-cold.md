# Stage-1 sampling at ss_cold

Stage 1 samples the input on its bottom plates. ph1e opens the summing-node gates first, which freezes the charge on C1 and C2, and ph1 opens the input gates about a nanosecond later. Each side's C1 and C2 track the input through their own input gates and share one summing-node gate to vcmi, so the sample lags the input by C1 (R_input + 2 R_summing). A lag that is the same for every sample only delays the sampled sine, and the comparator redundancy absorbs the difference from what the sub-ADC sees. A lag that changes from one sample to the next is an error.

## What went wrong

The sign-off run recorded in the README gave 43.1 dB at ss_cold against 48.8 dB at tt, and the review of the first cut found 48.4 dB at the ss_lowrc_cold crossing (same transistors, passives low). A sine fitted to the 64 output codes of `signoff sim signoff/betapipe.toml chain --corner ss_cold` showed where the loss sat:

| Codes fitted | SNDR |
|---|---|
| all 64 | 43.1 dB |
| without the first two, which carry -2.5 and +1.9 LSB | 46.2 dB |
| the same, with the third harmonic (0.41 LSB) also fitted out | 47.7 dB |

So there were two mechanisms. To separate them we ran a sampling deck of our own outside the project: stage 1 with its sub-ADC, stage 2 as its load, the clock generator, bias and ladder, and the chain's source, clock and 4.53 MHz tone at -1 dBFS, for 7 us at ss_cold. The stage-1 sample is rebuilt from the residue at the instant stage 2's early phase falls, as (residue + D x 0.5 V) / 2 with D from the DAC selects, and a sine is fitted to the samples from 850 ns on. The charge on C1 at the instant ph1e falls was read the same way.

**Start-up.** vcmi came from a pair replica over 107 squares of res_high_po. At res high that replica is both higher and slow: in the deck vcmi rose from 0.88 V at 450 ns to 0.99 V at 1.1 us. The summing-node gate (3 um and 6 um) falls from about 4.5 kohm to 1.8 kohm over that range at ss, -40 C, so each early sample was taken with a longer lag than the last. The errors of the samples at 451, 551, 651 and 751 ns were -12.3, +9.0, -5.4 and +3.0 mV, which is an extra delay of 1.1, 0.73, 0.42 and 0.25 ns against the settled lag, and their sign alternates with the slope of the tone. The chain's record begins with the samples at about 650 ns and 750 ns. The OTA's tail current stayed at 33.5 uA through this time, so the amplifier was not starved. At ss_lowrc_cold vcmi settles lower (0.90 V) and sooner, and the same samples were off by only +3.2, -2.0 and +1.4 mV, which is why the crossing lost almost nothing.

**Input gate.** The input gate (nfet 6 um, pfet 12 um) runs from 253 ohm at 0.55 V to 2.1 kohm at 0.86 V at ss, -40 C, since both halves are near threshold in mid-swing. C1 times that spread is 372 ps, which moves with the signal. In the deck the charge on C1 carried a third harmonic of 0.65 mV to 0.76 mV and the stage-1 sample gave 55.4 dB once settled.

The summing-node gate itself is not a distortion source once vcmi has settled. Its resistance is the same for every sample, and it moves only with vcmi. Lowering vcmi to 0.83 V, the peak of that gate's resistance, lengthened the lag from 1.65 ns to 2.8 ns and still improved the settled stage-1 sample from 55.4 dB to 59.9 dB in the deck (bias copy with a 60-square tail resistor).

## Fix

vcmi now comes from a pair replica over a triode tail replica, with no poly resistor (bias block). It settles within the first 100 ns and sits at 0.81 V at ss_cold. The input gates of mdac1 are now nfet 12 um and pfet 36 um. The 1:3 ratio flattens the mid-swing peak better than equal scaling: the spread over 0.55 V to 1.05 V is 644 ohm, against 680 ohm for 16 um and 32 um. `python3 -m betapipe.sizing` prints the moving part as 0.5 V x 2 pi x 4.53 MHz x C1 x spread, now 1.83 mV (0.47 LSB), and fails above half an LSB. The whole lag against the sub-ADC is 30.8 mV, inside the 50 mV that 3 sigma of comparator offset leaves of the 125 mV redundancy. The summing-node, flip, DAC and reset gates keep their widths.

| Run | Stage-1 sample, settled | Errors at 551, 651, 751 ns |
|---|---|---|
| sampling deck, ss_cold, before | 55.4 dB | +9.0, -5.4, +3.0 mV |
| sampling deck, ss_lowrc_cold, before | 58.4 dB | +3.2, -2.0, +1.4 mV |
| sampling deck, ss_cold, old vcmi, input gates 12 um and 36 um | 61.3 dB | +8.2, -4.7, +2.5 mV |
| sampling deck, ss_cold, new vcmi, input gates 12 um and 36 um | 62.2 dB | -1.1, +0.4, -0.2 mV |

## Results

| Run | Before | After |
|---|---|---|
| `signoff sim signoff/betapipe.toml chain --corner ss_cold`, SNDR | 43.1 dB | 46.7 dB |
| `signoff sim signoff/betapipe.toml chain --corner tt`, SNDR | 48.8 dB | 48.3 dB |
| the same, power at tt | 2.01 mW | 2.36 mW |
| `signoff sim signoff/betapipe.toml mdac1_step --corner ss_hot` | 1.87 mV | 1.35 mV |

The "before" column is the README's sign-off run, and the ss_cold chain before the fix was run again with the same command and gave 43.1 dB again. The step bench gave 1.63 mV with the new vcmi and stage-2 load and the old input gates, and 1.35 mV once the gates were widened.

The ss_cold chain is now 1.6 dB below tt. The tt figure moved only because its sampling phase moved: an ideal 8-bit quantizer on the same tone at the phase of each record gives 48.4 dB for the tt record and 49.1 dB for the ss_cold one, so tt sits on the quantization floor and ss_cold keeps about 2.4 dB of real loss. The power rose with the larger floor and output stages of the new stage scaling, not with the switches.

Part of that loss is still start-up. A copy of the ss_cold chain deck that also saved every residue shows the six stages' summing nodes pulling vcmi down to 0.76 V at 550 ns before it settles at 0.80 V near 1 us. Stage 1's samples at 651, 751 and 851 ns are off by +2.5, -3.9 and +1.9 mV, and from 900 ns on its error is 0.39 mV rms. Stages 2 to 6 add 0.35 mV to 0.43 mV rms each at their own inputs. Fitting the ss_cold codes without their first two gives 47.2 dB.
