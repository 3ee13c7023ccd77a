# Crossings and mismatch, outside CI

Two corners of CI are crossings of the ranges already: slow and cold (ss_cold, 1.62 V, -40 C, res
and cap high) and fast and hot at low supply (ff_hot, 1.62 V, 85 C, res and cap low). The runs
below cover the crossings that remain, with the passives against the transistors, and the
transistors' own spread of SNDR. Neither is part of CI; both are make targets, and this file
records their last runs, failures too. In every run below stage 1 (mdac1) is simulated from its
extraction and every other block from its schematic.

## Each block's shortest bench at every crossing

`make crossings`, run again on 2026-12-24 on commit 826f048 (the output sinks referred to vbo, the
stages at k = 0.299), beside the posts of `make chain_mc`, and took 10 minutes (18:14 to 18:25
UTC). It runs signoff/crossings/crossings.toml, which includes signoff/betapipe.toml and adds these
corners:

| Crossing | Process | Supply | Temperature | res and cap |
|---|---|---|---|---|
| ss_lowrc_cold | ss | 1.62 V | -40 C | low |
| ss_lowrc_hot | ss | 1.98 V | 85 C | low |
| ff_highrc_cold | ff | 1.62 V | -40 C | high |
| ff_highrc_hot | ff | 1.98 V | 85 C | high |
| ff_highrc_hot_lowv | ff | 1.62 V | 85 C | high |

The blocks' shortest benches are mdac1_loop and stage_loops (the amplifiers), mdac1_step (stage 1
with its sub-ADC, stage 2 as its load), subadc_timing, clockgen_timing and comparator_offset, the
last with 10 fixed-seed mismatch samples at each crossing. Figures are the rows of
signoff/betapipe.toml at each crossing, from build/crossings/*/spec/values.csv.

| Row | ss_lowrc_cold | ss_lowrc_hot | ff_highrc_cold | ff_highrc_hot | ff_highrc_hot_lowv | Limit | Unit |
|---|---|---|---|---|---|---|---|
| opamp_gain | 71.94 | 71.14 | 73.39 | 69.21 | 68.27 | at least 60 | dB |
| opamp_pm | 71.61 | 68.70 | 80.72 | 77.24 | 75.41 | at least 60 | deg |
| cmfb_pm | 84.22 | 85.55 | 94.62 | 94.25 | 93.88 | at least 60 | deg |
| stages_pm | 70.58 | 70.13 | 81.51 | 78.08 | 76.07 | at least 60 | deg |
| stages_cmfb_pm | 71.18 | 71.87 | 79.32 | 80.29 | 79.93 | at least 60 | deg |
| residue_settling | 0.043 | 0.134 | 0.051 | 0.083 | 0.134 | at most 2 | mV |
| clock_nonoverlap_min | 2.448 | 1.665 | 1.838 | 1.256 | 1.802 | at least 1 | ns |
| clock_nonoverlap_max | 2.471 | 1.677 | 1.859 | 1.271 | 1.830 | at most 3 | ns |
| clock_early_lead_min | 1.295 | 0.861 | 0.938 | 0.629 | 0.883 | at least 0.5 | ns |
| clock_early_lead_max | 1.299 | 0.866 | 0.942 | 0.635 | 0.889 | at most 1.5 | ns |
| mdac1_op_check | 6.67 | 1.62 | 8.03 | 3.12 | 3.00 | at most 20 | mV |
| stages_op_check | 0.45 | 3.74 | 0.56 | 2.80 | 5.64 | at most 20 | mV |
| subadc_select_time | 1.077 | 0.748 | 0.726 | 0.539 | 0.736 | at most 3 | ns |
| subadc_select_overlap | 0 | 0 | 0 | 0 | 0 | at most 0 | ns |
| comparator_offset (+0.25 V), sigma of 10 | 4.93 | 4.51 | 4.53 | 4.39 | 4.62 | at most 25 | mV |
| comparator_offset_p125, sigma of 10 | 11.03 | 11.36 | 11.16 | 11.79 | 11.42 | at most 25 | mV |
| comparator_offset_0, sigma of 10 | 10.19 | 10.49 | 10.25 | 10.69 | 10.72 | at most 25 | mV |
| comparator_offset_m125, sigma of 10 | 7.91 | 7.69 | 7.59 | 7.45 | 7.39 | at most 25 | mV |
| comparator_offset_m250, sigma of 10 | 7.76 | 7.27 | 7.71 | 7.59 | 8.02 | at most 25 | mV |
| output common mode less vcm, every stage, least to greatest | 0.2 to 2.2 | -0.9 to 3.7 | 0.6 to 4.2 | -0.7 to 4.0 | -1.5 to 4.8 | within 5, our own | mV |

Every block works and meets every row at every crossing, so no crossing was added as a corner or
listed on signoff/pending. Ten samples give the offset sigma only roughly (the 50-sample run of CI
at ss_cold gives 10.2 mV at +0.25 V); they show that no comparator stops resolving at a crossing.
The least DC gain is at ff with the passives high, 1.62 V and 85 C (68.3 dB), the crossing where the
load cascode's headroom is least. The least margin of stages 2 to 6 is 70.1 deg, at ss with the
passives low, 1.98 V and 85 C. The output common mode of every stage stays within 5 mV of vcm at
every crossing with the sinks referred to vbo, by 0.2 mV at ff_highrc_hot_lowv (stage 6).

## The chain with mismatch

`make chain_mc` runs `signoff sim signoff/betapipe.toml chain --corner tt,ss_cold --samples 8`, the
whole converter with eight fixed-seed mismatch samples at each corner, and prints power beside SNDR.
It was run on 2026-12-24 from 16:57 UTC on commit 2de197d (the circuits of this release), eight
chains at a time on 8 cores. It shared the machine with two CI runs, and its chains were held
stopped from 17:16 to 17:54 UTC while one of them ran alone. Sixteen of its 18 runs finished; the
run was stopped at 18:55 UTC before ss_cold samples 7 and 8, which would have needed about 35 more
minutes, so those two are not in the table. Every finished run met every row. Figures are from each
run's run.log and post.log under build/chain_mc/spec/chain/.

| Run | SNDR, dB | SFDR, dB | Residual, LSB rms | Power, mW |
|---|---|---|---|---|
| tt, no mismatch | 49.00 | 57.80 | 0.287 | 2.190 |
| tt, sample 1 | 48.72 | 56.13 | 0.295 | 2.294 |
| tt, sample 2 | 49.05 | 55.44 | 0.285 | 2.233 |
| tt, sample 3 | 49.27 | 56.92 | 0.277 | 2.003 |
| tt, sample 4 | 49.17 | 58.43 | 0.281 | 2.150 |
| tt, sample 5 | 48.91 | 58.20 | 0.290 | 2.244 |
| tt, sample 6 | 48.53 | 56.38 | 0.303 | 2.193 |
| tt, sample 7 | 48.69 | 56.69 | 0.297 | 2.302 |
| tt, sample 8 | 48.59 | 56.76 | 0.300 | 2.155 |
| ss_cold, no mismatch | 48.64 | 58.02 | 0.297 | 1.865 |
| ss_cold, sample 1 | 47.18 | 54.58 | 0.351 | 1.966 |
| ss_cold, sample 2 | 47.22 | 58.11 | 0.351 | 1.905 |
| ss_cold, sample 3 | 47.79 | 58.35 | 0.327 | 1.639 |
| ss_cold, sample 4 | 47.32 | 56.19 | 0.347 | 1.825 |
| ss_cold, sample 5 | 48.29 | 57.00 | 0.310 | 1.917 |
| ss_cold, sample 6 | 48.45 | 57.16 | 0.304 | 1.858 |
| ss_cold, sample 7 | not run | | | |
| ss_cold, sample 8 | not run | | | |

Over the eight samples at tt SNDR is 48.87 dB mean with 0.27 dB sigma (least 48.53 dB), the
residual 0.277 to 0.303 LSB, and power 2.197 mW mean with 0.097 mW sigma, 4.4 % (2.003 to 2.302 mW).
Over the six samples at ss_cold SNDR is 47.71 dB mean with 0.56 dB sigma (least 47.18 dB), power
1.852 mW mean with 6.2 % sigma, and the residual 0.304 to 0.351 LSB. The limits are 44 dB at tt and
41 dB at every corner.

At tt the residual stays within 5 % of an ideal quantizer's 0.289 LSB, so mismatch costs nothing
that the record shows. At ss_cold every sample lies above it, by up to 21 % (0.351 LSB, about
0.2 LSB rms of error beside the quantization), and the samples lie 0.9 dB below the run without
mismatch on average. That is analog loss under mismatch at 1.62 V and -40 C. Which mismatch costs it
(the comparators, whose offsets the redundancy covers only up to 125 mV, or the stages' gain and
settling) was not separated; six samples are too few. The power spreads by the output stages'
current, which M6 at l = 0.5 sets against M3 at l = 1 (RV19 on signoff/pending).
