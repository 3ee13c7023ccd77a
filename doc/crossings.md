# Crossings and mismatch, outside CI

Two corners of CI are crossings of the ranges already: slow and cold (ss_cold, 1.62 V, -40 C, res
and cap high) and fast and hot at low supply (ff_hot, 1.62 V, 85 C, res and cap low). The runs
below cover the crossings that remain, with the passives against the transistors, and the
transistors' own spread of SNDR. Neither is part of CI; both are make targets, and this file
records their last runs, failures too. In every run below stage 1 (mdac1) is simulated from its
extraction and every other block from its schematic.

## Each block's shortest bench at every crossing

`make crossings`, run again on 2026-12-24 on commit 1b8a886 (the Miller capacitor of stages 2 to 6
at 350 k^0.75 fF and their output stages at ko 0.71, 0.669 and 0.405), beside a whole CI run and
`make power-blocks`, and took 13 minutes (781 s). It runs
signoff/crossings/crossings.toml, which includes signoff/betapipe.toml and adds these corners:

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
| opamp_gain | 72.37 | 71.79 | 73.86 | 69.39 | 68.37 | at least 60 | dB |
| opamp_pm | 72.37 | 68.48 | 81.58 | 76.63 | 75.15 | at least 60 | deg |
| cmfb_pm | 82.28 | 85.07 | 95.19 | 94.55 | 93.74 | at least 60 | deg |
| stages_pm | 72.99 | 72.27 | 82.75 | 79.20 | 77.31 | at least 60 | deg |
| stages_cmfb_pm | 70.75 | 71.19 | 80.91 | 80.51 | 79.84 | at least 60 | deg |
| residue_settling | 0.884 | 0.152 | 0.289 | 0.158 | 0.133 | at most 2 | mV |
| clock_nonoverlap_min | 2.454 | 1.668 | 1.843 | 1.259 | 1.808 | at least 1 | ns |
| clock_nonoverlap_max | 2.476 | 1.679 | 1.864 | 1.274 | 1.836 | at most 3 | ns |
| clock_early_lead_min | 1.296 | 0.862 | 0.939 | 0.631 | 0.885 | at least 0.5 | ns |
| clock_early_lead_max | 1.301 | 0.868 | 0.943 | 0.636 | 0.890 | at most 1.5 | ns |
| mdac1_op_check | 6.01 | 1.90 | 7.21 | 2.15 | 3.55 | at most 20 | mV |
| stages_op_check | 0.63 | 4.10 | 0.14 | 3.32 | 5.97 | at most 20 | mV |
| subadc_select_time | 0.932 | 0.680 | 0.641 | 0.486 | 0.657 | at most 3 | ns |
| subadc_select_overlap | 0 | 0 | 0 | 0 | 0 | at most 0 | ns |
| comparator_offset (+0.25 V), sigma of 10 | 5.95 | 5.32 | 5.56 | 5.30 | 6.06 | at most 25 | mV |
| comparator_offset_p125, sigma of 10 | 11.19 | 11.58 | 11.58 | 12.53 | 12.59 | at most 25 | mV |
| comparator_offset_0, sigma of 10 | 11.66 | 11.89 | 12.37 | 12.27 | 13.94 | at most 25 | mV |
| comparator_offset_m125, sigma of 10 | 8.35 | 8.25 | 8.36 | 8.00 | 9.15 | at most 25 | mV |
| comparator_offset_m250, sigma of 10 | 10.33 | 9.72 | 9.99 | 9.63 | 11.08 | at most 25 | mV |

Every block works and meets every row at every crossing, so no crossing was added as a corner or
listed on signoff/pending. Ten samples give the offset sigma only roughly (the 50-sample run of CI
at ss_cold gives 11.7 mV at +0.25 V); they show that no comparator stops resolving at a crossing.
The least DC gain is at ff with the passives high, 1.62 V and 85 C (68.4 dB), the crossing where
the load cascode's headroom is least, which the replica bias of every cascode now holds. The least
margin of stages 2 to 6 is 72.3 deg, at ss with the passives low, 1.98 V and 85 C (64.8 deg before
the later stages' Miller capacitor followed k^0.75, since their output stages are now sized for a
lower crossover).

## The chain with mismatch

`make chain_mc` runs `signoff sim signoff/betapipe.toml chain --corner tt,ss_cold --samples 8`, the
whole converter with eight fixed-seed mismatch samples at each corner. The run below was made on
the design before stages 2 to 6 carried their estimated wiring and their output stages were
resized (twice since, the second time for the Miller capacitor at k^0.75), and before
the reference pins were counted by magnitude, and was not run again since, because 18 chains take
about two hours of eight cores on this machine with KLU. Run on 2026-12-23, 57 min on 8 cores (18 chain runs, one thread each). The command exits 1 because
the row model_agreement, which reads the model's figure from the chain, prints nothing until the
real-number model is built; every other row was met in every run. Figures are from each run's
run.log and post.log under build/chain_mc/spec/chain/.

| Run | SNDR, dB | SFDR, dB | Power, mW |
|---|---|---|---|
| tt, no mismatch | 49.15 | 57.20 | 2.301 |
| tt, sample 1 | 47.85 | 57.88 | 2.387 |
| tt, sample 2 | 49.18 | 55.55 | 2.315 |
| tt, sample 3 | 48.39 | 56.99 | 2.124 |
| tt, sample 4 | 48.88 | 57.40 | 2.241 |
| tt, sample 5 | 49.17 | 58.20 | 2.364 |
| tt, sample 6 | 48.96 | 56.88 | 2.257 |
| tt, sample 7 | 48.98 | 54.10 | 2.426 |
| tt, sample 8 | 49.32 | 56.33 | 2.267 |
| ss_cold, no mismatch | 48.88 | 57.71 | 2.001 |
| ss_cold, sample 1 | 46.33 | 55.66 | 2.109 |
| ss_cold, sample 2 | 48.32 | 58.74 | 2.025 |
| ss_cold, sample 3 | 47.14 | 55.68 | 1.780 |
| ss_cold, sample 4 | 47.09 | 54.90 | 1.923 |
| ss_cold, sample 5 | 48.29 | 57.52 | 2.064 |
| ss_cold, sample 6 | 47.80 | 58.07 | 1.962 |
| ss_cold, sample 7 | 48.20 | 56.74 | 2.164 |
| ss_cold, sample 8 | 47.69 | 55.90 | 1.944 |

Over the eight samples SNDR is 48.84 dB mean with 0.49 dB sigma at tt (least 47.85 dB), and
47.61 dB mean with 0.71 dB sigma at ss_cold (least 46.33 dB), against limits of 44 dB at tt and
41 dB at every corner. The ideal 8-bit quantizer on the same instants gives 48.63 dB at tt and
50.90 dB at ss_cold in every run, so the spread is the transistors' own. At ss_cold the samples lie
1.3 dB below the run without mismatch on average, against 0.3 dB at tt. Which mismatch costs that
at ss_cold was not analysed; eight samples are too few to separate it. The
model's dies, once built, are to be set beside these runs.
