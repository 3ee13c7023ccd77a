# Summing-node balance and the step bench's samples

## What was seen

Once signoff/betapipe.toml simulated stage 1 from its extraction, mdac1_step read much more than on the schematic (`signoff sim signoff/betapipe.toml mdac1_step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`, settle_error_mv):

| Corner | schematic | extracted, samples by edge count | extracted, samples by time | extracted, balanced |
|---|---|---|---|---|
| tt | 0.11 | 1.25 | 1.25 | 0.14 |
| ss_cold | 0.70 (26.6 at its first sample) | 8.30 | 1.82 | 0.32 |
| ss_hot | | 0.75 | 0.75 | 0.60 |
| ff_cold | | 1.93 | 1.93 | 0.27 |
| ff_hot | | 1.40 | 1.40 | 0.20 |

The schematic figures are from `--schematic` runs of the same bench at tt and ss_cold.

## Two causes

**The bench counted edges of the supply ramp.** The bench read the residue at the fifth and sixth fall of stage 2's early phase. During the 100 ns supply ramp the clock generator gives an extra fall at some corners and none at others, so at ss_cold (schematic and extracted) the "fifth" fall came at 300 ns, one cycle earlier than at tt, when the bias was still coming up and the output common mode sat at 1.33 V. The bench now finds the first two falls after 3.5 clock periods in both its runs (about 400 ns and 500 ns in the fast run), which are the samples that it was written to read. The limit and the comparison with the slow run are unchanged.

**sumn carried 9 fF more wiring than sump.** In the first extraction sump had 34.9 fF and sumn 43.8 fF, most of the difference to vssa: sumn runs down the two outer gaps of the array, beside the grounded dummy ring, and across the ring's top, while sump runs down the centre gap between signal plates. A scratch copy of the extracted bench deck run for 16 cycles at ss_cold showed what the bench read:

| Sample (fall of ph2e) | output common mode, fast run | residue, fast run | residue, slow run |
|---|---|---|---|
| 6 (400 ns) | 1.009 V | 473.92 mV | 475.75 mV (0.878 V) |
| 15 | 0.804 V | -484.02 mV | -484.03 mV |
| 16 | 0.807 V | 477.22 mV | 476.90 mV |

Once the common mode had settled, the fast run lay within 0.3 mV of the slow one, so the amplifier settles in time. Early on, the residue followed the output common mode at about 16 mV per volt: with unequal capacitance on the two summing nodes, the common-mode charge that the outputs push through C2 at start-up leaves a differential error. The same scratch deck with 8.4 fF to vssa and 1.8 fF to vdda added on sump read 0.44 mV at tt and 0.71 mV at ff_cold, against 1.25 mV and 1.93 mV.

## Fix

layout/mdac1.tcl gives sump a met5 plate over the top row of dummies, centred on its strap and joined to it by via4 in the centre gap. The plate's width, 17 um, was set from three extractions (10 um left 2.5 fF, 14 um 1.2 fF, 17 um 0.3 fF between the nodes). `signoff extract signoff/mdac1.toml mdac1` now gives sump 43.6 fF and sumn 44.0 fF, with 21.7 fF and 21.8 fF of that to vssa, and DRC and LVS stay clean. The stage's beta falls by the 9 fF on sump (about 1 % on that side), which the settling figures above include.
