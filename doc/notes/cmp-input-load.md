# Comparator input load and the scaling floor

The floor k_min is where the next stage's two comparators and its wiring reach a third of its C1 + C2, so the comparator's input capacitance sets how far stages 3 to 6 can shrink. The sizing script takes 12 fF per comparator input, an estimate of the full gate capacitance of the 4 / 0.4 input device. What the stage output sees depends on where the comparator is in its cycle, so we measured it over a whole clock period.

## What the stage output sees

A sub-ADC strobes on its stage's ph1eb, which rises as the driving stage's amplification phase ends (the driver of stage 2 is stage 1, amplifying in ph2). Through that amplification phase the comparator is in reset: its tail is off, xa and xb sit at vddd, and the input device is barely on with a floating source. Its gate then shows only overlap and depletion capacitance, about a third of the full value. After the strobe the tail pulls the source to ground, the input device is in triode with xa and xb at ground, and the gate shows its full capacitance. That lasts through the driver's sampling phase, when the driver's output is shorted by its reset switch and needs no accuracy.

The residue settles in the amplification phase, so the load that counts for the floor and for each output stage's ko is the reset-phase capacitance. The strobe and the reset edge each move a charge (the kickback), which the measurement gives separately.

## Testbench

benches/comparator_load.sp drives sub-ADCs at residues of -0.5, -0.25, 0, +0.25 and +0.5 V with the phases of a stage-2 sub-ADC. Each side steps from 0.8 V to the residue as the amplification phase starts and returns when the output reset closes. Every residue drives a sub-ADC from an ideal source and a twin whose inp goes 20 mV further. The charge drawn by the twin's inp less the first one's, over a window, divided by 20 mV and by two comparators, is one comparator's capacitance in that window.

| Figure | Window | Meaning |
|---|---|---|
| c_amp_max_ff, c_amp_min_ff | driver's amplification phase, up to the strobe | small-signal load while the residue settles, over the five residues |
| c_step_max_ff | the same | charge for the whole step from 0.8 V against the zero-residue copy, per volt |
| c_hold_max_ff | driver's sampling phase, after the decision | load of a decided comparator |
| c_flash_amp_ff | amplification phase, flash at +0.125 V | the same for a flash comparator |
| kick_fc, kick_diff_fc | strobe to the decision | charge drawn by inp, and by inp less inn, of one comparator |
| kick_diff_mv, kick_side_mv | the same | peak of the differential and single-side disturbance with the sub-ADC driven through 1 kohm and 200 fF per side |
| kick_reset_mv | 10 ns after the reset edge | single-side disturbance at zero residue on the same source |

The flash copy runs at +0.125 V because at zero residue its middle comparator sits on its own threshold and the twin decides the other way.

## Input pairs

Each comparator input is the gate of one input device, so the load scales with that device's area. We tried the pairs at 2.5 / 0.4 against the design's 4 / 0.4. The offset from threshold mismatch grows as one over the square root of the area. The worst threshold, -0.25 V, then read 13.05 mV at ss_cold and was expected at 16.5 mV with the smaller pair, under the 20 mV that we keep as our own target against the 25 mV limit. The trial left the tails, the latch and the reset devices as they were, so the clock lines carry the same gates. The 13.05 mV was the figure before the latch devices were enlarged (see "The latch" in the note "An outlying offset sample at the -0.25 V threshold"). Since that change the -0.25 V threshold reads 11.19 mV.

## Results

Capacitance and kickback are from `signoff sim signoff/records/power_blocks.toml comparator_load --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on the schematic. Each run takes 2 to 4 minutes on one thread.

| Figure | 4 / 0.4, extreme over the corners | 2.5 / 0.4, extreme over the corners |
|---|---|---|
| c_amp_max_ff | 4.89 (ff_hot) | 3.05 (ff_hot) |
| c_amp_min_ff | 2.80 (ss_hot) | 1.73 (ss_hot) |
| c_step_max_ff | 4.91 (ss_cold) | 3.03 (ff_cold) |
| c_hold_max_ff | 13.49 (ff_cold) | 8.37 (ff_cold) |
| c_flash_amp_ff | 3.96 (ff_cold) | 2.37 (ff_hot) |
| kick_fc | 8.74 (ff_hot) | 5.42 (ff_hot) |
| kick_diff_fc | 4.36 (ff_cold) | 2.62 (ff_cold) |
| kick_diff_mv | 33.0 (ff_cold) | 19.9 (ff_cold) |
| kick_side_mv | 47.2 (ff_cold) | 29.0 (ff_cold) |
| kick_reset_mv | 29.1 (ff_cold) | 19.4 (ff_cold) |

The kickback falls with the device width at every corner. With 3.1 fF per comparator input, the worst amplification-phase figure of the narrower pair rounded up, the sizing script gives k_min = (2 x 3.1 + 30) / (400 / 3) = 0.272 against 0.405. The design's own 4 / 0.4 pair measures 4.9 fF, well under the 12 fF that the script still takes.

Offsets are from `signoff sim signoff/betapipe.toml comparator_offset --corner ss_cold -j 2` (50 mismatch samples, schematic), from before the latch devices were enlarged.

| Threshold | Figure | Sigma, 4 / 0.4 (mV) | Sigma, 2.5 / 0.4 (mV) | Worst sample, 2.5 / 0.4 (mV) |
|---|---|---|---|---|
| +0.25 V | offset_mv | 11.7 | 14.7 | -36.5 |
| +0.125 V | offset_p125_mv | 10.6 | 13.1 | 24.9 |
| 0 V | offset_0_mv | 10.5 | 12.8 | -34.4 |
| -0.125 V | offset_m125_mv | 9.4 | 11.8 | 31.3 |
| -0.25 V | offset_m250_mv | 13.0 | 16.5 | -67.6 |

The worst sample at -0.25 V is the same seed that gave -54.6 mV before, scaled by the area. It leaves only 2.4 mV of the offset testbench's +/-70 mV ramp unused, and a trip point beyond the ramp fails its figure. A further cut in the input area needs a wider ramp in that testbench first.

Timing is from `signoff sim signoff/betapipe.toml subadc_timing --corner CORNER --samples 0`.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| decision_ns | 0.35 | 0.54 | 0.50 | 0.24 | 0.32 |
| select_ns | 0.65 | 1.00 | 0.98 | 0.44 | 0.63 |
| overlap_ns | 0 | 0 | 0 | 0 | 0 |
| power_uw | 7.9 | 6.8 | 7.1 | 8.7 | 6.9 |

## The new floor

`make sizing` with 3.1 fF (tried on a copy, not committed) derives k_min = 0.272, alpha still 0.5, and stages 3 to 6 at the floor with ko of 0.578 (stage 2), 0.507 (stages 3 to 5) and 0.199 (stage 6). Its power table, from the loop bench's settled transient at tt on the derived scales, puts the six OTAs and CMFBs at 1.760 mW against 2.334 mW at the old floor (stage 1 0.575 mW in both). Noise still fits with every later stage at the floor (220 uV against the 283 uV allowed).

The script reports seven unmet items until the stages follow. Six are the stage instances of top/betapipe.sp and the step bench's stage-2 load, which still carry k = 0.405 and the old ko, so test_written_stages_follow_the_derivation fails too. The seventh is the MIM minimum: at k = 0.272 the MDAC's 3 um wide C1/C2 units come out 1.95 um long, and at ko = 0.199 stage 6's CMFB sense units 1.64 um, both under the kit's 2 um, which test_mim_units_hold_their_capacitance_and_the_minimum also catches. Those units must be drawn narrower before the stages move to the new floor.

## Not yet covered

The wiring share stays at 30 fF. Stage 1's extraction puts 26 fF to 28 fF of wiring on each of its own input nodes inside the core, before the route between the stages, so it gives no reason to lower that estimate.

## Status

The converter keeps the 4 / 0.4 pair, and the sizing script takes its worst amplification-phase
figure, 4.885 fF at ff_hot rounded up to 4.89 fF, from `signoff sim
signoff/records/power_blocks.toml comparator_load --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on
a4528e7 (2026-12-24, c_amp_max_ff 4.80, 4.65, 4.80, 4.79 and 4.89 fF). It derives k_min = 0.298,
and the stages follow it: k = 0.298 for stages 3 to 6 and ko of 0.616 (stage 2), 0.533 (stages 3
to 5) and 0.298 (stage 6). The MDAC's C1/C2 unit is then 3 by 2.16 um and stage 6's CMFB sense
unit 2 by 2.55 um, both above the kit's 2 um side.

The latch NMOS went from 1 / 0.15 to 2 / 0.3 after that (doc/notes/cmp-offset-sample.md), and the
same command on 8b11300 (2026-12-24) gives c_amp_max_ff 4.80, 4.75, 4.93, 4.83 and 4.90 fF at tt,
ss_cold, ss_hot, ff_cold and ff_hot. The worst, 4.934 fF at ss_hot, is rounded up to 4.94 fF, so
k_min = 0.299 and the stages are at k = 0.299 with ko of 0.617, 0.534 and 0.299.
