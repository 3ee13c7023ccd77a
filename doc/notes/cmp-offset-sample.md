# An outlying offset sample at the -0.25 V threshold

In the 50-sample offset run at ss_cold, sample 23 of the -0.25 V flash comparator read -54.6 mV
against a sigma of 10.9 mV for the other 49, and it raised that row from 10.9 mV to 13.05 mV. We
checked whether the bench misread it or whether the comparator has an offset path steeper than its
input pairs. The offset is real and made of the same paths as every other sample. Four device draws
happened to line up, one of them a 3.4 sigma threshold on an input device.

## Reproducing the sample

The sample was rerun outside signoff from the deck and header of a nominal run
(`signoff sim signoff/betapipe.toml comparator_offset --corner ss_cold --samples 0`), with
MC_MM_SWITCH set to 1 and the seed in the header's option line set to 23, as in the note on the
model's block runs. That run gave offset_m250_mv = -54.56 mV and the other four thresholds to the
printed digit of signoff's sample 23. A `.control` block after the run printed every device's delvto,
and a run with the mismatch off gave the corner's own delvto to subtract.

A copy of the deck with every ramp falling and q's first fall measured put the trip point at
-53.85 mV. Both directions agree within 0.7 mV, so the bench reads a static offset. A lost decision
or a failed measure would not repeat from the other side. The trip point lies 16.7 mV inside the
+/-70 mV ramp.

## Where the offset comes from

Each device's offset path was measured in the nominal comparator by putting 10 mV in series with
its gate, one device per run, at all five thresholds at once. The table gives the offset per volt of
gate shift at -0.25 V and at 0 V.

| Device | Role | At -0.25 V | At 0 V |
|---|---|---|---|
| M1, M2 | pair on inp and thp (t2, 0.675 V) | 0.50 | 1.0 |
| M3, M4 | pair on thn and inn (t6, 0.925 V) | 1.6, 1.5 | 1.0 |
| M7, M8 | latch NMOS | 0.20 | 0.1, 0.2 |
| M5, M9, M10, M16, M18 | tail, latch PMOS, decision inverters | under 0.01 | under 0.01 |

No device is steeper than the input pairs. At -0.25 V the pair with its gates at t2 carries little
current at ss_cold, so the pair at t6 has about three times its gm, and that pair's mismatch reaches
the input at 1.5 times. At +0.25 V the roles swap. This is why the two outer thresholds spread most.

The draws of sample 23 (delvto less the corner's own, with each device's sigma from the kit's
mismatch formula):

| Device | Draw (mV) | Sigma (mV) | Share of the offset (mV) |
|---|---|---|---|
| M1 | -3.3 | 4.3 | -1.7 |
| M2 | +1.3 | 4.3 | -0.7 |
| M3 | -10.5 | 4.3 | -16.8 |
| M4 | +14.7 | 4.3 | -22.0 |
| M7 | -52.1 | 20.4 | -10.4 |
| M8 | +6.0 | 20.4 | -1.2 |

The shares add up to -52.7 mV, and with the -0.6 mV of the nominal comparator that is within 1.3
mV of the sample. With these paths the -0.25 V comparator has a sigma of about 11.5 mV, so the
sample is a 4.7 sigma event of its own comparator. Across 6,500 device draws in the run a 3.4
sigma draw is expected a few times. This one fell on M4, in the steepest path, in the same
direction as M3 and M7.

## The latch

The latch NMOS M7 and M8 were 1 / 0.15 um. For nfet_01v8 the kit multiplies the mismatch by a
short-channel factor, 2.4 at that size, which gives them 20 mV sigma, nearly five times the input
devices'. At 0.2 V per volt they contributed about 5.8 mV rms to the offset of the outer thresholds. They are
now 2 / 0.3 um, the same W/L with four times the area, which gives 6.2 mV sigma. The input pairs
keep their size, so the load on the stage outputs does not change.

| Threshold | Figure | Sigma before (mV) | Sigma after (mV) | Worst sample after (mV) |
|---|---|---|---|---|
| +0.25 V | offset_mv | 11.72 | 10.17 | -21.5 |
| +0.125 V | offset_p125_mv | 10.58 | 9.05 | 19.9 |
| 0 V | offset_0_mv | 10.5 | 8.84 | -24.4 |
| -0.125 V | offset_m125_mv | 9.4 | 8.87 | 25.3 |
| -0.25 V | offset_m250_mv | 13.05 | 11.19 | -45.6 (sample 23) |

Sample 23 moved from -54.6 mV to -45.6 mV, about what M7's smaller share predicts. Without it the
-0.25 V row would read 9.46 mV. The larger latch regenerates more slowly, which the sub-ADC's
select time shows:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| decision_ns | 0.41 | 0.64 | 0.58 | 0.28 | 0.40 |
| select_ns | 0.71 | 1.10 | 1.07 | 0.48 | 0.71 |
| overlap_ns | 0 | 0 | 0 | 0 | 0 |
| power_uw (one sub-ADC) | 8.9 | 7.5 | 7.9 | 9.8 | 7.8 |

Before the change, select_ns was 0.64 ns at tt and 0.97 ns at ss_cold. The smallest strobe lead plus
non-overlap is about 1.7 ns (ff_cold), so the select time stays well covered.

## Runs

All runs were on the schematic on 2026-12-24. The two signoff runs below were taken on commit
7df94ab and gave the same figures to the printed digit as on the commit before the bench bias
input was merged, which these decks do not use. The sample-23 runs were made before that merge.

| Figure | Command |
|---|---|
| offsets after the change | `signoff sim signoff/betapipe.toml comparator_offset --corner ss_cold -j 2` (50 samples) |
| sub-ADC timing | `signoff sim signoff/betapipe.toml subadc_timing --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2` |
| sample 23 and its draws, gate-shift paths | copies of the ss_cold deck run with ngspice as described above |

The "before" sigmas are those of the README's sign-off run and of the note on the comparator input
load. The chain has not been run with the larger latch.
