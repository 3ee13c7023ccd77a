# Stage scaling: alpha and k_min

Stage i is built at k = alpha^(i-1), floored at k_min, and its output stage at ko from its own load. `python3 -m betapipe.sizing` (`make sizing`) derives both numbers forward from stage 1 and prints the derivation, every stage's k, ko and sizes, and its power table. It then checks that the stage instances in top/betapipe.sp and the stage-2 load of the step bench carry exactly the derived k and ko, and exits non-zero when they do not. The loop and noise benches read k and ko from the top level, so they always measure the stages that the chain simulates.

## Alpha from the noise budget

The script runs the noise bench's own code (betapipe/noise_bench.py) at ff, 1.98 V, 85 C with the
passives low, which is ff_cold's corner at the noise row's temperature and the row's worst corner
in CI. Stage 1 is the extracted netlist, as in sign-off (`make sizing` writes it with `signoff
extract signoff/mdac1.toml mdac1`), and stages 2 to 6 are at the k and ko of the top level. Every
device of the stages is counted: input pair, loads and cascodes, output stage, switches, CMFB and
bias.

The first script counted only the input pair and the loads, as 2 kT gamma (1 + gm3/gm1) / (beta
Cc) at the ss_hot operating point. It gave 242 uV of stage-1 amplification noise at the output where
the bench gives 574 uV, and 198 uV of stage 1 at the input against 339 uV. It made up for that with
a margin of 4 on the later stages' share, which the bench's own figures then did not meet (273 uV
against an allowed 247 uV, before the bias input was fed 10 uA). The derivation now starts from the bench's figures and keeps a margin of
2, for what the bench leaves out (comparators, flash) and for stages moved to a k that it did not
simulate.

A stage moved from the k that the bench simulated to another k keeps its figures scaled. The
sampled noise goes as 1/k with C1 and C2 and the amplification noise as 1/k^0.75 with the Miller
capacitor. On the bench's own stages the rule moves stage 2 (k = 0.5) to 501 uV at k = 0.405,
where the bench gives stage 3 500 uV.

| Step, ff, 1.98 V, 85 C | Value |
|---|---|
| stage 1 sampled, at its input | 180 uV |
| stage 1 amplification, at its output | 569 uV |
| stage 1 at the input | 337 uV |
| remainder of 0.6 mV, and half its variance | 497 uV, 351 uV |
| stages 2 to 6 with every stage at k_min | 289 uV |
| stages 2 to 6 at alpha = 0.5 | 271 uV |
| total | 432 uV |

These are from `make sizing` on commit f6776f1 (2026-12-24), which ended with 0 unmet in 1 min
37 s. On the same commit `signoff sim signoff/betapipe.toml noise --corner ff_cold` gave
s1_sampled_uv = 180.47, s1_amplified_uv = 568.45, stage1_input_uv = 336.7 and input_noise_mv =
0.4322 with the bias pin at 9.993 uA, so the script and the bench agree within 0.3 %.

Even with every later stage at the floor the rest fits, so noise sets no lower bound and alpha takes the specification's lower limit, 0.5.

## The floor

The floor is where the next stage's two comparator inputs (4.94 fF each, measured by benches/comparator_load.sp, doc/notes/cmp-input-load.md) and the estimated output wiring (30 fF) reach a third of that stage's C1 + C2, 400 k fF per side. That gives k_min = 3 x 39.88 / 400 = 0.299, so stages 3 to 6 all sit at the floor. It was 0.405 while the script took an estimate of 12 fF, and the table below is from that time.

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
