# Matched output stage at lower power, not taken yet

Three attempts are recorded here. The first is the candidate below; the second and third follow
under Second attempt and Third attempt. None is in the design. The power step that was taken
instead, the Miller capacitor following k^0.75 in stages 2 to 6, is under What was taken.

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

## Second attempt: M6 at l = 1 with a larger Cc

Run on 2026-12-24 with `signoff sim signoff/betapipe.toml mdac1_loop --corner CORNER --schematic`
(and mdac1_step) on copies of the project in which only cells/ota.sp was changed: M6 and M7 in
M3's own 4 um finger at l = 1, M3, M3C and the tail as in the design. Stage-1 main-loop margin in
deg and stage-1 power at tt:

| M6, M7 | Cc | RZ length | tt | ss_cold | ss_hot | ff_cold | ff_hot | Power, uW |
|---|---|---|---|---|---|---|---|---|
| 68 / 1 | 450 fF | 14 um | 64.5 | 55.5 | 69.0 | 62.0 | 64.1 | 382 |
| 68 / 1 | 450 fF | 10 um | 68.4 | 77.2 | 73.2 | 65.5 | 60.7 | 382 |
| 68 / 1 | 450 fF | 6 um | 62.0 | 73.4 | 65.8 | 59.7 | 54.6 | 382 |
| 68 / 1 | 450 fF | 2 um | 52.1 | 60.6 | 55.1 | 50.5 | 47.2 | 382 |
| 68 / 1 | 600 fF | 10 um | 82.5 | 91.7 | 86.5 | 80.0 | 73.5 | 382 |
| 72 / 1 | 600 fF | 10 um | 83.6 | 91.7 | 87.6 | 81.1 | 74.7 | 401 |
| 72 / 1 | 600 fF | 7 um | 77.4 | 88.8 | 80.6 | 75.2 | 68.7 | 401 |
| 72 / 1 | 500 fF | 7 um | 69.9 | 81.5 | 73.6 | 67.4 | 61.7 | 401 |

With 600 fF the margins hold, but the step bench fails: 0.44 mV at tt, 16.3 mV at ss_cold and
4.54 mV at ss_hot with RZ 10 um, 7.5 mV and 13.3 mV at ss_cold with RZ 4 um and 7 um, and 1.90 mV
at ss_cold with 500 fF and RZ 7 um, whose margin is 61.7 deg at ff_hot. A copy of the ss_cold step
deck run for 16 clock periods showed two causes. The output common mode was still at 1.04 V at the
bench's first sample (0.79 V settled), so start-up is slower, and even settled the fast-clock
residue stayed 1.8 mV short of the slow run's, because the first stage slews into the larger Cc
(the bench read 40.6 V/us at ss_cold against 57.6 V/us for the design, extracted, in CI on 8352b0d). The tail current, which would speed
slewing, also sets M6's current through the mirror, so every lever that restores settling gives
back the power.

## Third attempt: the loads at M6's length

Run the same way on 2026-12-24. M3 and M4 at l = 0.5 (4k / 0.5, one 4 um finger; two 2 um
fingers in stage 1's layout), M6 and M7 at 24ko / 0.5 (six times M3), Cc 400 sqrt(k) fF, RZ as in
the design, ko 0.584, 0.517, 0.517, 0.517 and 0.405 from the sizing script with that Cc law. The
layout script drew it with the output sources in the loads' 2 um finger, and `signoff run
signoff/mdac1.toml` passed DRC, LVS, the C2/C1 row and the layout fault. Stage 1:

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| mdac1_loop pm_deg, schematic | 85.2 | 92.3 | 87.0 | 85.1 | 75.6 |
| mdac1_loop pm_deg, extracted | 78.1 | 85.1 | 80.4 | 77.0 | 69.8 |
| mdac1_loop dc_gain_db, extracted | 70.7 | 71.7 | 69.4 | 71.6 | 65.0 |
| stage1_power_uw, extracted | 549.7 | 455.7 | 462.5 | 659.4 | 470.9 |
| mdac1_step settle_error_mv, schematic | 0.09 | 0.23 | 0.39 | 0.01 | 0.25 |
| mdac1_step settle_error_mv, extracted | 0.43 | 1.17 | 1.04 | 0.61 | 0.71 |
| noise input_noise_mv, schematic | 0.396 | 0.383 | 0.383 | 0.420 | 0.416 |

It fails on four counts. The extracted step bench reads 1.17 mV at ss_cold and 1.04 mV at ss_hot,
above the 1.0 mV that the design keeps (0.75 mV and 0.51 mV in CI on 8352b0d), and with Cc at
350 fF the extracted margin at ff_hot falls to 64.7 deg. The gain at ff_hot is 65.0 dB against
67.3 dB, since the load's lower threshold at l = 0.5 leaves M3 and M3C less room. The extracted stage 1 draws
550 uW at tt against 514 uW for the design (CI on 8352b0d), since its mirror ratio is now whole,
and the sizing script's operating point puts 142.2 uA in each output source against 18.2 uA in M3,
a ratio of 7.8 for widths of 6: at l = 0.5 the output source's higher drain voltage adds a third.
And the spread under mismatch grew. `signoff sim signoff/betapipe.toml mdac1_loop --corner tt
--schematic --samples 20` gave stage1_power_uw a sigma of 41.2 uW on 577 uW (7.1 %), against
33.4 uW on 576 uW (5.8 %) for the design, because M3's gate area fell from 16 um2 to 2 um2. Wider
loads at l = 0.5 did not bring it back: 8k / 0.5 with 48ko / 0.5 gave 6.5 % (595 uW), and 8k / 0.5
with 40ko / 0.5 gave 6.5 % (509 uW) but 64.3 dB of gain at ff_hot on the schematic.

The chain with this stage 1 and stages 2 to 6 at Cc 400 sqrt(k) (`signoff sim
signoff/betapipe.toml chain --corner CORNER --schematic`) gave 48.31 dB and 1.920 mW at tt, and
47.28 dB and 1.717 mW at ss_cold, where model_agreement read 1.78 dB against its 1.5 dB limit.
That loss at ss_cold belongs to the later stages' Cc law, not to this stage 1 (next section).

## What was taken

Stage 1 keeps its drawn sizes. Stages 2 to 6 take the power step: their Miller capacitor follows
k^0.75 instead of k, so each crosses over at k^0.25 of stage 1's frequency, and the sizing script
derives ko = k^0.25 C_load(i) / C_load(1), held at k or above. Chains at ss_cold on the schematic,
run on 2026-12-24 as above, show how far the later stages' bandwidth can fall:

| Stage 1 | Cc of stages 2 to 6 | ko, stages 2 / 3 to 5 / 6 | SNDR, ss_cold | Power, ss_cold | model_gap_db |
|---|---|---|---|---|---|
| third attempt | 400 sqrt(k) fF | 0.584 / 0.517 / 0.405 | 47.28 dB | 1.717 mW | 1.78 |
| third attempt | 400 k^0.65 fF | 0.654 / 0.601 / 0.405 | 47.04 dB | 1.831 mW | 2.02 |
| third attempt | 400 k^0.75 fF | 0.706 / 0.664 / 0.405 | 47.64 dB | 1.916 mW | 1.40 |
| third attempt | 400 k fF | 0.856 / 0.857 / 0.405 | 48.61 dB | 2.174 mW | 0.49 |
| design | 350 sqrt(k) fF | 0.586 / 0.52 / 0.405 | 47.83 dB | 1.813 mW | 1.38 |
| design | 350 k^0.75 fF | 0.71 / 0.669 / 0.405 | 48.61 dB | 2.038 mW | 0.49 |
| design | 350 k fF, as before | 0.863 / 0.867 / 0.37 | 48.61 dB | 2.318 mW | 0.58 |

The last row gave the same codes at every sample as the row with Cc following k, so at k^0.75 the
later stages' settling no longer shows in the record. Fitting the codes without their first two or
four samples moves no row by more than 0.1 dB, so the loss with sqrt(k) is not start-up but
settling of stages 2 to 6 in every sample.

The design before and after, both on the schematic (the later stages are never drawn, and stage 1
is the same in both), from the same command at the other corners:

| Corner | SNDR before | SNDR after | Power before | Power after |
|---|---|---|---|---|
| tt | 48.31 dB | 48.31 dB | 2.666 mW | 2.348 mW |
| ss_cold | 48.61 dB | 48.61 dB | 2.318 mW | 2.038 mW |
| ss_hot | 47.89 dB | 47.89 dB | 2.175 mW | 1.918 mW |
| ff_hot | 48.10 dB | 48.10 dB | 2.290 mW | 2.022 mW |
| ff_cold | | 48.44 dB | | 2.955 mW |

So k^0.75 takes 12 % off the converter at tt and moves no SNDR on the schematic, and sqrt(k)
would take 0.8 dB at ss_cold for another 0.25 mW. The gaps to the ideal quantizer (2.3 dB at
ss_cold and 3.0 dB at ss_hot on the schematic) are there before and after, so they are not the
later stages' crossover. With Cc at k^0.75 the stages' loops gave (`signoff sim
signoff/betapipe.toml stage_loops --corner CORNER --schematic`) a worst main-loop margin of 70.4 deg
at ff_hot (63.1 deg before), a worst CMFB margin of 72.3 deg, and at least 68.8 dB of gain, and
stage 1's extracted step bench read 0.76 mV at ss_cold with the lighter stage-2 load (0.75 mV
before). The matched output stage, with its better-defined ratio, is still the open part of RV19.
