# Bias margin

Every current in the converter is mirrored from the 10 uA that the ibias pin sinks: the OTA tails
and output sinks, vcmi's replica and the cascode levels. Cutting ibias lowers each OTA's gm, so the
amplification loops cross over lower (tau grows), the output stages slew more slowly and the DC gain
changes. With a fixed 46 ns amplification window, the residues then settle less completely, and
at some current the linearity of the converter fails. We want two answers from that: how far
ibias can fall before the model's 200-die yield (no missing code, DNL within 0.5 LSB) drops below
99 % at ss_cold or ss_hot, and which stage fails first when it does.

## How it is run

`make bias-margin` runs model_mc at ss_cold and ss_hot at each of 10, 8, 7, 6, 5, 4 and 3 uA:

```
signoff sim signoff/betapipe.toml model_mc --corner CORNER --at ibias_ua=X -j 1 --out build/bias_margin/CORNER/ibias_X
```

The runs go one at a time, since the block runs of each keep three ngspice processes busy. Every
block run simulates at the cut current (the loop, step, noise and tracking decks, doc/model.md).
The loop decks, the noise bench and the step deck each measure the current that their ibias pin
received, and model_mc prints them (loop_s1_ibias_ua to loop_s6_ibias_ua, step_ibias_ua,
noise_ibias_ua). `python3 -m betapipe.bias_margin build/bias_margin` refuses a run in which any of
them is more than 1 % from the step's current, then prints the table below and the margin. The
comparators are dynamic and take no bias current.

For each failing die model_mc names the stages whose repair restores it (doc/model.md, Repaired
stages). A repaired stage has an exact gain of 2, full settling, no clipping, no offset or noise
and nominal comparator thresholds, so a stage named for a die is one without whose errors the die
would pass.
The table gives the stage named for the most failing dies at each step.

The bias margin is the least current down to which every step meets 99 % at both corners. A step
whose block runs fail counts as failing.

`make bias-chain` runs the transistor chain at ss_cold at two steps (BIAS_CHAIN_STEPS, 4 and 3 uA
by default), and `make plot-bias` draws doc/img/bias_margin.png from the run folders.

## Results

The bias margin is 5 uA, 50 % below the nominal 10 uA: the yield is 99 % or more at both corners
down to 5 uA (99.5 % at ss_hot, one die at 0.502 LSB) and falls to 66.5 % at ss_hot at 4 uA.
ss_hot fails first, a step ahead of ss_cold, and stage 2 is blamed first there (24 of the 40 dies
converted again), with stage 1 close behind (22). On the transistors the margin below 5 uA is not
confirmed (see below).

Yield counts the dies with no missing code and every DNL within 0.5 LSB, with noise and mismatch on.
From 5 uA on, at most 40 failing dies of a run are blamed (doc/model.md), and the column gives the
stage named for the most of them.

| Corner | ibias, uA | Yield, % | Worst DNL, LSB | Failing dies | Blamed first | Run folder |
|---|---|---|---|---|---|---|
| ss_cold | 10 | 100 | 0.398 | 0 | none | build/bias_margin/ss_cold/ibias_10/spec/model_mc/ss_cold_ibias_ua_10.0 |
| ss_cold | 8 | 100 | 0.398 | 0 | none | build/bias_margin/ss_cold/ibias_8/spec/model_mc/ss_cold_ibias_ua_8.0 |
| ss_cold | 7 | 100 | 0.398 | 0 | none | build/bias_margin/ss_cold/ibias_7/spec/model_mc/ss_cold_ibias_ua_7.0 |
| ss_cold | 6 | 100 | 0.398 | 0 | none | build/bias_margin/ss_cold/ibias_6/spec/model_mc/ss_cold_ibias_ua_6.0 |
| ss_cold | 5 | 100 | 0.397 | 0 | none | build/bias_margin/ss_cold/ibias_5/spec/model_mc/ss_cold_ibias_ua_5.0 |
| ss_cold | 4 | 100 | 0.452 | 0 | none | build/bias_margin/ss_cold/ibias_4/spec/model_mc/ss_cold_ibias_ua_4.0 |
| ss_cold | 3 | 44.5 | 0.753 | 111 | stage2 (13 of 40 dies) | build/bias_margin/ss_cold/ibias_3/spec/model_mc/ss_cold_ibias_ua_3.0 |
| ss_hot | 10 | 100 | 0.448 | 0 | none | build/bias_margin/ss_hot/ibias_10/spec/model_mc/ss_hot_ibias_ua_10.0 |
| ss_hot | 8 | 100 | 0.448 | 0 | none | build/bias_margin/ss_hot/ibias_8/spec/model_mc/ss_hot_ibias_ua_8.0 |
| ss_hot | 7 | 100 | 0.447 | 0 | none | build/bias_margin/ss_hot/ibias_7/spec/model_mc/ss_hot_ibias_ua_7.0 |
| ss_hot | 6 | 100 | 0.446 | 0 | none | build/bias_margin/ss_hot/ibias_6/spec/model_mc/ss_hot_ibias_ua_6.0 |
| ss_hot | 5 | 99.5 | 0.502 | 1 | stage1 (1 of 1 dies) | build/bias_margin/ss_hot/ibias_5/spec/model_mc/ss_hot_ibias_ua_5.0 |
| ss_hot | 4 | 66.5 | 0.654 | 67 | stage2 (24 of 40 dies) | build/bias_margin/ss_hot/ibias_4/spec/model_mc/ss_hot_ibias_ua_4.0 |
| ss_hot | 3 | 0 | 1 | 200 | none | build/bias_margin/ss_hot/ibias_3/spec/model_mc/ss_hot_ibias_ua_3.0 |

The parameters that move are the loops' gain and settling. The step bench's slew figure does not
fall steadily below 6 uA (it reads 36 V/us at 5 uA and 48 V/us at 3 uA at ss_cold), and we have not
checked its measure at those currents. The swing grows by less than 0.08 V as the bias falls.

| Corner | ibias, uA | s1_a0 | s1_tau, ns | s6_tau, ns | s1_slew, V/us | Static worst DNL, LSB |
|---|---|---|---|---|---|---|
| ss_cold | 10 | 4725 | 2.41 | 3.90 | 83.0 | 0.250 |
| ss_cold | 8 | 4219 | 3.18 | 4.97 | 64.2 | 0.300 |
| ss_cold | 7 | 3917 | 3.70 | 5.69 | 54.1 | 0.301 |
| ss_cold | 6 | 3577 | 4.35 | 6.63 | 44.4 | 0.301 |
| ss_cold | 5 | 3192 | 5.23 | 7.90 | 36.5 | 0.301 |
| ss_cold | 4 | 2751 | 6.49 | 9.76 | 38.2 | 0.353 |
| ss_cold | 3 | 2240 | 8.50 | 12.75 | 48.1 | 0.654 |
| ss_hot | 10 | 3781 | 3.37 | 5.10 | 72.4 | 0.251 |
| ss_hot | 8 | 3388 | 4.24 | 6.34 | 58.5 | 0.251 |
| ss_hot | 7 | 3149 | 4.83 | 7.20 | 51.5 | 0.301 |
| ss_hot | 6 | 2877 | 5.60 | 8.32 | 44.5 | 0.302 |
| ss_hot | 5 | 2567 | 6.65 | 9.85 | 37.4 | 0.353 |
| ss_hot | 4 | 2211 | 8.17 | 12.08 | 30.3 | 0.605 |
| ss_hot | 3 | 1801 | 10.64 | 15.72 | 40.0 | 1.000 |

At ss_cold the yield holds at 100 % down to 4 uA, where the worst DNL of the 200 dies has grown
from 0.398 to 0.452 LSB (0.353 LSB without noise), and falls to 44.5 % at 3 uA. No die of the 3 uA
run misses a code. The 111 failing dies fail on DNL alone (worst 0.753 LSB), and their blame is
spread over the pipeline. Of the 40 dies converted again, stage 2's repair restores 13, stage 1's
9, stage 3's 8 and stage 6's 7, and 12 need two repairs at once. At 3 uA every stage leaves its residue
short by a fraction of a percent, and a die fails where two or three of those errors add at the
same code, so no one stage stands out. Stage 2's tau is 10.6 ns against stage 1's 8.5 ns, so its
linear settling leaves exp(-46/10.6) = 1.3 % against 0.45 %, which outweighs the factor of two by
which an error of stage 2 shrinks at the input. We take that to be why stage 2 is named first.

ss_hot runs slower at every current (tau 6.65 ns for stage 1 at 5 uA against 5.23 ns at ss_cold),
so it reaches the same settling a step earlier. At 4 uA it yields 66.5 %, with 67 dies failing on
DNL (worst 0.654 LSB) and none missing a code. Of the 40 dies converted again, stage 2's repair
restores 24, stage 1's 22, the flash's 19 and stage 3's 16, and only 2 need two repairs, so at
this step most failing dies sit just past the limit and any one of several repairs brings them
back. At 3 uA no die passes, 35 miss codes, and no single repair restores any of the 40 dies.

![Yield against ibias at ss_cold and ss_hot](img/bias_margin.png)

## The transistor chain at cut bias

The model's first failing step at ss_cold is 3 uA, so the transistor chain ran at 3 and 4 uA at
ss_cold (`make bias-chain`). The first failing step of the two corners together is 4 uA at ss_hot,
where no chain was run. The chain is the nominal die, with no mismatch, so we set it beside
the model's nominal die at the same step (noise and mismatch off, on model_mc's ramp) and beside
the chain at 10 uA, from `make chain_mc` on 2de197d (doc/crossings.md, and its post.log for the
model's figures). The code error is each of
the 64 codes less a straight line through them against the source at the fitted instants. An ideal
quantizer stays within about half an LSB of that line, and a code beside a missing one, or a code
twice as wide, takes it to one LSB or more. With 64 samples on 45 distinct codes, the record can
show such an error only at the codes that it hits.

| ibias | SNDR | SFDR | Fit residual | Worst code error | Codes 1 LSB or more off | Model SNDR, same input | model_gap_db | Power | Pin current |
|---|---|---|---|---|---|---|---|---|---|
| 10 uA | 48.64 dB | 58.02 dB | 0.297 LSB | | | 48.59 dB | 0.04 dB | 1.865 mW | |
| 4 uA | 45.65 dB | 51.59 dB | 0.420 LSB | 0.83 LSB | 0 of 64 | 49.62 dB | 3.97 dB | 0.913 mW | 3.993 uA |
| 3 uA | 36.19 dB | 38.30 dB | 1.233 LSB | 3.12 LSB | 24 of 64 | 45.72 dB | 9.53 dB | 0.753 mW | 2.993 uA |

The model's nominal die has no missing code at either step, with a worst DNL of 0.10 LSB at 4 uA
and 0.21 LSB at 3 uA. At 4 uA the
transistors still meet the chain's SNDR rows (at least 44 dB typical and 41 dB at every corner),
and no code is a whole LSB off the fit, but they have lost 3 dB against 10 uA where the model has
lost none, and model_gap_db is 3.97 dB against its limit of 1.5 dB. At 3 uA the transistors fail
outright. SNDR is 36.2 dB, 24 of the 64 codes are one to three LSB off the line, and two samples of
almost the same input (15.1 and 15.2 LSB) give codes 16 and 19. A 64-sample record cannot tell a
missing code from a large INL, but it shows that the codes no longer follow the input to within
the 0.5 LSB of DNL that the yield asks for. The model fails at 3 uA too, so both put the first failing step
at 3 uA at ss_cold, but the model puts its nominal die at 45.7 dB where the transistors give
36.2 dB. doc/notes/model-bias-gap.md gives what the record shows of the cause: codes that depend
on the sample before, which the memoryless model cannot give.

## Runs

Every run was made on 2026-12-24 in this worktree, on the commit named, with the circuits and
block runs of 902bb7d in all of them. Up to four ngspice processes ran at a time (three before
22:30 UTC), shared between the two sweeps and the chains, so run times are not those of an idle
machine.

| Corner | ibias, uA | Started, UTC | Ended, UTC | Commit |
|---|---|---|---|---|
| ss_cold | 10 | 21:06:34 | 21:16:45 | 865ee86 |
| ss_cold | 8 | 21:16:46 | 21:27:42 | ae6b386 |
| ss_cold | 7 | 21:27:49 | 21:43:09 | ae6b386 |
| ss_cold | 6 | 21:43:10 | 21:57:57 | 22e34b2 |
| ss_cold | 5 | 21:57:57 | 22:21:13 | 80234c9 |
| ss_cold | 4 | 22:21:13 | 22:33:32 | 54ca940 |
| ss_cold | 3 | 22:33:32 | 22:45:16 | 00b8371 |
| ss_hot | 10 | 21:21:29 | 21:33:02 | ae6b386 |
| ss_hot | 8 | 21:33:02 | 21:46:02 | 22e34b2 |
| ss_hot | 7 | 21:46:02 | 21:58:50 | 22e34b2 |
| ss_hot | 6 | 21:58:51 | 22:35:22 | 80234c9 |
| ss_hot | 5 | 22:35:22 | 22:45:00 | 00b8371 |
| ss_hot | 4 | 22:45:05 | 22:53:56 | 00b8371 |
| ss_hot | 3 | 22:40:29 | 22:50:53 | 00b8371 |

The chains ran with `signoff sim signoff/betapipe.toml chain --corner ss_cold --at ibias_ua=X -j 1
--out build/bias_margin/chain/ibias_X`, as `make bias-chain` does, on 80234c9: 4 uA from 21:51:28
to 22:25:53 UTC and 3 uA from 21:57:54 to 22:31:13 UTC, each with its post.

The figures of the tables are those that `python3 -m betapipe.bias_margin build/bias_margin`
prints from the run folders (the last column of the first table), and the chain's from its
run.log and post.log.

## CI

model_mc in CI runs at 10 uA, where no die fails, and its blame then takes no time (time_blame_s
0.1 s at ss_cold and 0.0 s at ss_hot in the 10 uA runs above). The planted fault unscaled_c2_unit,
applied with git apply to a copy of ae6b386 and run there with `signoff sim signoff/betapipe.toml
model_mc --corner ss_cold` (21:24 to 21:48 UTC), fails all 200 dies at ss_cold (yield 0 %, 193 with missing codes), and no single repair restores any
of them (blamed_none = 200), since the fault spoils stages 2 to 6 at once. That run blamed all 200
dies and took 499 s for it, which is why the blame now stops at 40 dies.
