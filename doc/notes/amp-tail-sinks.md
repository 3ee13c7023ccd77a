# Tail and output sinks mirrored from the bias unit

The switched-capacitor CMFB charges its refresh capacitors to vcm - vbn, so in steady state the output common mode sits at vcm plus cmi - vbn. That difference is zero only when the output sinks M8 and M9 carry the output source's current with their gate at vbn. Every tail and sink of the OTA therefore mirrors the bias block's vbn device (XMN5, 4 / 1), and the sinks are sized for the current that M6 carries.

## What was wrong

The tail M5 was 18k / 2 against XMN5 at 4 / 1, a drawn ratio of 4.5 per unit length that carried 3.3 to 3.6 times the reference. The sinks were ten units of 4 / 1 drawn in 10 um fingers, about 100ko uA at cmi = vbn, against 129 to 142ko uA through M6. The loop bench gave an output common mode 10.2 mV above vcm in stage 1 and 10.7 mV in stage 2 at tt (`signoff sim signoff/betapipe.toml mdac1_loop stage_loops --corner tt --schematic` on the stages at the new floor, before the fix).

Equal lengths alone were not enough. The kit bins nfet_01v8 by finger width, and a 14 um single-finger tail carried 3.78 times a 4 um device at the same bias where 3.5 was drawn, while a 4.17 um tail (stage 3) carried 1.045 times. A 14 um device written with nf = 4 gave 3.47 times. So the tail of stage 1 ran 7 % hotter per unit of k than those of stages 3 to 6, and so did its output stage.

## The fix

| Device | Before | After |
|---|---|---|
| M5 | 18k / 2, one finger | 14k / 1, nf = round(4k), 3.5 um fingers at k = 1 |
| M8, M9 | 40ko / 1, one finger (10 um fingers drawn) | 48ko / 1, nf = round(12ko), 4 um fingers at ko = 1 |
| CA1, CA2 | 4 by 9k um | 4 by (9k + 1.5) um |
| every other OTA device | one finger | the finger count of stage 1's layout, scaled |

With every device in fingers near its drawn width, the tail carries 34.4 uA per unit of k in stages 1 and 2 and 34.8 uA in stages 3 to 6 at tt, and M6 carries 129 to 134 uA per unit of ko. The bypass capacitors took a fixed 1.5 um because the stages at k = 0.298 carry a larger share of unscaled x1 wiring; without it their c1 margin was 62.5 deg at ff_hot, and with it 75.1 deg.

## Results with the sinks at vbn

From `signoff sim signoff/betapipe.toml mdac1_loop stage_loops --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` with stage 1 extracted, on a2a3aae, after the merge of the bench bias input (2026-12-24). cm_error_mv is the output common mode less vcm at the end of the last amplification phase of the loop bench's transient.

| Corner | Stage 1, mV | Stages 2 to 6, worst, mV |
|---|---|---|
| tt | 1.4 | 4.3 (stage 6) |
| ss_cold | -1.2 | -2.7 (stage 2) |
| ss_hot | -10.3 | -10.7 (stage 2) |
| ff_cold | 14.5 | 15.4 (stage 3) |
| ff_hot | -3.6 | -2.6 (stage 2) |

The error was then the same in every stage at a corner, so what was left moved with the corner and not with k. It was the ratio of M6 (l = 0.5) to M3 (l = 1), which the output stage keeps (doc/notes/amp-output-stage-matched.md), against the sinks' twelve units, and at ss_hot and ff_cold it was beyond the 5 mV that we aim for.

## The sink bias from a replica of the output stage

The CMFB now refers its refresh capacitors to vbo instead of vbn, so in steady state cmi sits at vbo plus the output common mode's error. vbo comes from a copy of the output stage in the bias block, built from single fingers of the OTA's own devices at their own bias:

| Device | Copies | Bias |
|---|---|---|
| XMO1 | one tail finger, 3.5 / 1 | vbn |
| XMO2 | the two pair fingers it feeds, 2 x 5 / 0.5 | vcmi |
| XMO3 | two M3C fingers, 8 x 5 / 0.5 | vbpc |
| XMO4 | the two M3 fingers under them, 2 x 4 / 1 | its own drain (vro), as the first-stage loop sets M3's gate |
| XMO5 | one M6 finger, 5.5 / 0.5 | vro |
| XMO6, XMO7 | the two sink fingers that carry one M6 finger | vbo |

So vbo is the gate level at which sinks carry M6's current at the corner, whatever M6's ratio to M3 does. A first cut with the M3 copy as a plain diode and both sink fingers as the diode left -6.9 mV at ff_hot, because the copies of M6 and the sinks sat about 0.3 V from the output's drain voltages and the short M6 at 85 C and 1.62 V changes its current with them. The cascode XMO3 now holds XMO4 at M3's own drain voltage, and XRO (7 um of high_po, about 80 mV) raises XMO6's drain and lowers XMO5's, so the pair of sink fingers and the M6 finger sit near the output common mode. The copy draws one tail finger and one M6 finger, 32 uA at tt (an operating point of the bias block alone), 57 uW at 1.8 V.

## Results

From `signoff sim signoff/betapipe.toml mdac1_loop stage_loops --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` with stage 1 extracted, on 1e52d62 (2026-12-24), the stages at k = 0.299. cm_error_mv as above.

| Corner | Stage 1, mV | Stage 2, mV | Stages 3 to 5, mV | Stage 6, mV |
|---|---|---|---|---|
| tt | 0.45 | 0.19 | 2.73 | 3.88 |
| ss_cold | 2.58 | 0.81 | 1.94 | 2.67 |
| ss_hot | 0.55 | -0.68 | 1.51 | 4.16 |
| ff_cold | 0.72 | 0.94 | 3.51 | 2.22 |
| ff_hot | -2.49 | -1.34 | 1.64 | 4.12 |

Every stage is within 5 mV of vcm at every corner. The stages at k = 0.299 read 1 to 3 mV above stages 1 and 2. We put that down to their fingers (the tail is one finger of 4.2 um and the sinks are fingers of 4.3 um, 3.6 um in stage 6, where the copy has 3.5 and 4 um), but it was not separated. The gains and margins of the same run are within 0.01 dB and 0.3 deg of CI on 8b11300.
