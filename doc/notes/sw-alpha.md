# Stage scaling: alpha and k_min

Stage i is built at k = alpha^(i-1), floored at k_min, and its output stage at ko from its own load. `python3 -m betapipe.sizing` (`make sizing`) derives both numbers forward from stage 1 and prints the derivation, every stage's k, ko and sizes, and its power table. It then checks that the stage instances in top/betapipe.sp and the stage-2 load of the step bench carry exactly the derived k and ko, and exits non-zero when they do not. The loop and noise benches read k and ko from the top level, so they always measure the stages that the chain simulates.

## Alpha from the noise budget

The script first runs the loop bench's settled transient and static .op on stage 1 at ss, 1.62 V, 85 C with the passives high, and reads the pair and load gm from it. Stage 1's noise at the converter's input is then its kT/C on C1 + C2 of one side plus a quarter of the OTA's closed-loop output noise, 2 kT gamma (1 + gm3/gm1) / (beta Cc). A stage at scale k has 1/k of that noise at its own input, and stage i is divided by 4^(i-1) on the way to the input, so stages 2 to 6 together carry the stage-1 variance times the sum of 1/(k_i 4^(i-1)).

That amplification term counts only the input pair and the loads. The noise bench, which also sees the switches, the CMFB and the output stage, finds stage 1 at 290 uV at ss_hot and 326 uV at ff_hot against the script's 199 uV. Stages 2 to 6 may therefore take only a quarter of the variance that stage 1 leaves under 0.6 mV. The smallest alpha that fits, within the specification's 0.5 to 1, is the result.

| Step | Value |
|---|---|
| pair gm, load gm, tail current (ss, 85 C) | 323 uS, 152 uS, 35.5 uA |
| stage 1 sampled, 400 fF per side | 157 uV |
| stage 1 amplification, at its output | 244 uV |
| stage 1 at the input | 199 uV |
| remainder of 0.6 mV, and a quarter of its variance | 566 uV, 283 uV |
| stages 2 to 6 with every stage at k_min | 180 uV |
| stages 2 to 6 at alpha = 0.5 | 167 uV |

Even with every later stage at the floor the rest fits, so noise sets no lower bound and alpha takes the specification's lower limit, 0.5. The room that the old estimate showed (0.41 mV worst of 0.6 mV) is spent on power, not on noise.

## The floor

The floor is where the next stage's two comparator inputs (4.89 fF each, measured by benches/comparator_load.sp, doc/notes/cmp-input-load.md) and the estimated output wiring (30 fF) reach a third of that stage's C1 + C2, 400 k fF per side. That gives k_min = 3 x 39.78 / 400 = 0.298, so stages 3 to 6 all sit at the floor. It was 0.405 while the script took an estimate of 12 fF, and the table below is from that time.

| Stage | k | ko | C1, fF | Cc, fF | Load, fF | Tail, uA | Output branch, uA | Supply, uA |
|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 1 | 200 | 350 | 361.0 | 37.2 | 149.4 | 335.7 |
| 2 | 0.5 | 0.747 | 100 | 175 | 269.5 | 18.5 | 105.9 | 230.1 |
| 3 to 5 | 0.405 | 0.718 | 81 | 142 | 259.3 | 15.0 | 96.7 | 208.2 |
| 6 | 0.405 | 0.303 | 81 | 142 | 109.3 | 15.0 | 40.9 | 96.7 |

The currents come from the loop bench's .op at tt (tail and one output branch) and its transient (the stage's mean supply current over the last period), not from nominal figures. The script prints 0.604 mW for stage 1 and 1.713 mW for stages 2 to 6 at tt. Stage 1 now drives a lighter stage 2 (k = 0.5 against 0.6), so its load fell from 401 fF to 361 fF, and ko of every later stage is taken against that smaller load.

## Results

| Run | Figure | Before | After |
|---|---|---|---|
| `signoff sim signoff/betapipe.toml noise --corner ss_hot` | input noise, 85 C | 0.363 mV | 0.368 mV |
| `signoff sim signoff/betapipe.toml noise --corner ff_hot` | input noise, 85 C | | 0.417 mV |
| `signoff sim signoff/betapipe.toml stage_loops` at tt, ss_cold, ss_hot, ff_cold, ff_hot | worst main loop margin, stages 2 to 6 | 64.1 deg | 64.1 deg (ff_hot) |
| the same | worst CMFB loop margin | 82.6 deg | 79.8 deg (ff_cold) |
| `signoff sim signoff/betapipe.toml mdac1_loop` at the same corners | stage-1 main loop margin | 73.5 deg | 68.6 deg (ff_hot) |

The "before" figures are the sign-off run recorded in the README, which did not have the ff_hot corner yet. Every "after" figure was taken with the vcmi replica of the bias block merged and the wider stage-1 input gates. The same command gave 68.2 deg for the stage-1 margin at ff_hot before these changes. The chain's power and SNDR at tt are in the note on stage-1 sampling at ss_cold.
