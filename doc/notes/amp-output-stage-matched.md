# Matched output stage at lower power, not taken yet

The output stage's current is M3's current multiplied by M6 (l = 0.5) against M3 (l = 1), so it
moves with threshold roll-off and mismatch. We tried to set it by matched devices and to size each
stage's output stage for its own second pole. The candidate below brought the six OTAs from
2.32 mW to 1.46 mW at tt, but stage 1 lost its main-loop margin at three corners, so it is not in
the design. The figures are from `signoff sim signoff/betapipe.toml BENCH --corner CORNER
--schematic` and from `python3 -m betapipe.sizing`, run on 2026-12-23 on the branch's working tree
after the wiring estimates of stages 2 to 6 were committed (stage 1 on its schematic).

## The candidate

| Device | Design | Candidate | Why |
|---|---|---|---|
| M6, M7 | 33ko / 0.5 | 68ko / 1, 17 fingers of 4 um | M3's length and finger, so the current is M3's times 17/4 |
| M8, M9 | 40ko / 1 | 40ko / 1, 10 units of 4 um | units of the bias block's 10 uA vbn device at M6's current |
| M5 | 18k / 2 | 20k / 2 | crossover back up, faster slewing |
| Cc | 350k fF | 450 sqrt(k) fF | second pole of the slower l = 1 device; later stages cross over at sqrt(k) of stage 1 |
| RZ | 6/k + 4/ko | 6/k + 8/ko | 1/gm of the smaller M6 |
| ko, stages 2 to 6 | 0.863, 0.867, 0.37 | 0.583, 0.515, 0.405 | sqrt(k) times the effective load ratio, held at k or above |

## What failed

**M6 at l = 1 with the old Cc.** At M3's density (about 1.2 uA/um, gm/id near 8.6) a 4 um finger
carries 18 fF of gate, so an l = 1 output source loads the first-stage output with several times
the gate of the l = 0.5 one for the same gm. With Cc = 350 fF, stage 1 at ff_hot gave 38.6 deg
(8 fingers, 184 uW) and 45.3 deg (12 fingers, 247 uW), against 73.1 deg at 485 uW for the design.
A larger Cc brings the second pole up relative to the crossover: 12 fingers at Cc = 500 fF gave
64.8 deg at ff_hot.

**M3 at l = 0.5 to match M6 instead.** M3 4k / 0.5 with M6 in 5 of its fingers gave 67.1 deg but
66.1 dB of gain at ff_hot, where the load and its cascode run out of room (see Load cascode
headroom and the cascode bias replicas).

**Cc = 500 fF.** Small-signal margins were good (72.7 deg at ss_hot, 69.5 deg at ff_hot), but the
step bench at ss_hot read 2.84 mV (3.12 mV with 14 fingers), against 0.39 mV for the design on its
schematic. Cc = 400 fF read 0.15 mV but gave 58.4 deg at ff_hot. Cc = 450 fF with the tail at 20k
read 0.69 mV. The settling error is very sensitive to Cc here and we did not find the mechanism.

**Cc following k in the scaled stages.** With the wiring estimates, stages 3 to 5 fell to 57.6 deg
at ff_hot. Cc in sqrt(k) brought them to 74 deg to 79 deg, with their crossover at 27 MHz to 31 MHz.

**Stage 6 at the MIM floor.** At ko = 0.245 stage 6 gave 54.0 deg at ss_cold: the 8/ko part of the
nulling resistor puts the zero under the crossover (71 MHz). ko = 0.32 gave 62.1 deg and ko = 0.4
gave 69.7 deg, so ko is held at k or above.

## Figures of the candidate

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| mdac1_loop pm_deg | 59.6 | 47.8 | 63.0 | 57.3 | 63.2 |
| mdac1_loop dc_gain_db | 80.3 | 81.2 | 79.4 | 80.9 | 76.9 |
| stage_loops pm_deg, worst | 73.1 | 66.0 | 75.3 | 71.9 | 70.1 |
| stage_loops cmfb_pm_deg, worst | 72.4 | 75.8 | 74.2 | 69.7 | 67.7 |
| mdac1_step settle_error_mv | | 1.99 | 0.73 | | 0.20 |
| noise input_noise_mv | 0.437 | 0.422 | 0.422 | 0.461 | 0.453 |

Stage 1's margin fails at tt, ss_cold and ff_cold. There its crossover rises to 84 MHz (tt) and
115 MHz (ss_cold), because the nulling zero lifts the loop gain near the crossover, and the
second pole of the l = 1 source does not follow. At ss_cold the step bench's first sample read
1.99 mV (0.76 mV at the second), which is start-up of the output common mode rather than linear
settling. The sizing script put the six OTAs and their CMFB at 1.460 mW at tt (0.425 mW in stage 1),
against 2.317 mW. `signoff sim signoff/betapipe.toml chain --corner tt --schematic`, with stage 6
still at ko = 0.245, gave 1.503 mW for the converter and 48.31 dB of SNDR (model 0.23 dB from it).
The step bench was not run at tt and ff_cold.

## Next

The nulling resistor should be set against the crossover at the cold corners as well as at
ff_hot, where it was tuned. A smaller 6/k part, or a resistor that tracks 1/gm6 (a triode
device biased from the output stage) rather than a fixed poly length, would keep the zero on the
second pole over the corners.
