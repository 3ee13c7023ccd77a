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

## Results

From `signoff sim signoff/betapipe.toml mdac1_loop stage_loops --corner tt,ss_cold,ss_hot,ff_cold,ff_hot -j 2` with stage 1 extracted, on a2a3aae, after the merge of the bench bias input (2026-12-24). cm_error_mv is the output common mode less vcm at the end of the last amplification phase of the loop bench's transient.

| Corner | Stage 1, mV | Stages 2 to 6, worst, mV |
|---|---|---|
| tt | 1.4 | 4.3 (stage 6) |
| ss_cold | -1.2 | -2.7 (stage 2) |
| ss_hot | -10.3 | -10.7 (stage 2) |
| ff_cold | 14.5 | 15.4 (stage 3) |
| ff_hot | -3.6 | -2.6 (stage 2) |

The error is now the same in every stage at a corner, so what is left moves with the corner and not with k. It is the ratio of M6 (l = 0.5) to M3 (l = 1), which the output stage keeps (doc/notes/amp-output-stage-matched.md), against the sinks' twelve units. At ss_hot and ff_cold it is beyond the 5 mV that we aim for. A vbn for the sinks from a replica of the output stage in the bias block would follow that ratio, and has not been tried.
