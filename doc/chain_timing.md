# Chain run time

The chain bench converts 74 clock periods (six of start-up, the 64-sample record and four of
latency) at 1.1k transistors, on one thread. Its post then runs the block benches that give the
model its parameters at that corner, three ngspice processes at a time, and converts the record with
the model. The chain is the longest run of the sign-off by far, so its cost sets how long CI takes
and whether it finishes at all.

Two settings decide that cost. The project runs with trtol = 1, because at ngspice's default the
StrongARM latches can settle the wrong way within one long time step (notes/cmp-timestep.md), and
that costs about four times the default's run time. The linear solver is KLU since the runs below.
ngspice uses Sparse 1.3 unless `klu` is among the options, and KLU gives wrong .noise results, so
the noise bench selects Sparse again for its own decks (`.options sparse` after the corner header,
which overrides the solver of the header's option line).

## Solver

The two chains below were started together on 2026-12-23 at commit 49605d1, with
`signoff sim CONFIG chain --corner tt -j 1`, where CONFIG was signoff/betapipe.toml with only its
spice options changed. The machine was shared with other runs throughout (8 threads, load 6 to 8).
The Sparse chain ran out of the bench's 45 minutes, so its deck was run again with ngspice alone
from 19:20 UTC, beside the ss_cold and trtol = 1.5 chains below, and its codes were replayed
through the correction RTL as the post does.

| Options | ngspice, chain | With the post | SNDR | SFDR | Power |
|---|---|---|---|---|---|
| reltol=1e-3 trtol=1 (Sparse) | over 45 min, timed out | | | | |
| the same, run again alone | 52 min 37 s | | 49.147 dB | 57.20 dB | 2.3006 mW |
| reltol=1e-3 trtol=1 klu | 30 min 46 s | 41 min 32 s | 49.113 dB | 57.78 dB | 2.3006 mW |

The Sparse run's SNDR is that of CI on d677aa7. The two records differ in one stage decision of one
sample. At sample 23 stage 6 decided 0 with KLU and +1 with Sparse, the flash then took 2 against
1, and the output code is 184 against 185. A line fitted through all 64 KLU codes against the
source puts that sample 0.50 LSB below its code, which is on the edge between 184 and 185 to the
fit's precision. Its residue sat on stage 6's comparator threshold and on a flash threshold at
once, so any rounding decides it, and the other 63 samples and every other stage decision are
equal. The model rows are equal too: the model gives 48.885 dB with KLU, as in CI, and only the
gap moves with the chain (0.228 dB against 0.262 dB).

The other benches were run at tt with both solvers, one after another, on 2026-12-23 with the
KLU commit's noise bench (`signoff sim CONFIG BENCH --corner tt --samples 0 -j 1`). The figures
are those that each bench prints.

| Bench | Figures | Equal | Different, with KLU against Sparse |
|---|---|---|---|
| clockgen_timing | 30 | all | |
| subadc_timing | 20 | all | |
| comparator_offset | 15 | 11 | four of the five trip offsets by 0.2 uV or less (0.84943 against 0.84926 mV at the +0.25 V threshold) |
| noise | 60 | all | |
| mdac1_loop | 17 | 11, the gains, margins and bandwidths | the operating levels by 5 uV or less (op_error_mv 8.9733 against 8.9724), stage-1 power 514.27 against 514.29 uW |
| stage_loops | 44 | 11, the DC gains and feedback factors | phase margins by up to 0.02 deg (pm_deg, the stages_pm row, 76.412 against 76.392), unity-gain frequencies by up to 0.05 %, operating levels by 0.5 uV |
| mdac1_step | | | settle_error_mv 0.1389 against 0.1392 in CI on commit d677aa7 (the Sparse run here waited for a free process and ran out of its 30 minutes) |

At ss_cold the KLU chain gave 48.884 dB and the model 49.032 dB (CI with Sparse: 48.88 dB and
49.03 dB), and stage_loops gave pm_deg 83.10 deg, cmfb_pm_deg 78.72 deg and op_error_mv 0.7251
against 82.95 deg, 78.71 deg and 0.7247 in CI. The differences are far inside the simulator's own
tolerance (reltol = 1e-3). The two solvers round differently, so Newton stops at a slightly different iterate and the time step follows another
path, and the settled levels that each bench reads move in their last digits. model_mc was not run
with either solver for this comparison.

## Latch time step

The hazard is a step that covers the whole regeneration, after which Newton picks whichever latch
state the matrix favours. We looked for options that hold it at a lower cost than trtol = 1 for
every device. The comparator testbenches ran at tt with no mismatch, with their own
`.options trtol=1` line removed so that the configuration's options applied, one after another on
2026-12-23 at commit 49605d1 (`signoff sim CONFIG comparator_offset --corner tt --samples 0`, and
the same for subadc_timing). A setting passes when every trip point lands within 1 mV of its
threshold and the sub-ADC takes all four decisions at 5 mV of overdrive.

| Options (all with klu) | Trip points at +0.25, +0.125, 0, -0.125, -0.25 V, mV | Sub-ADC | Offset bench, ngspice |
|---|---|---|---|
| reltol=1e-3 trtol=1 | 0.85, 0.71, -0.42, -0.56, -0.69 | right, select 0.643 ns | 28.5 s |
| reltol=1e-3 (trtol 7) | -68.15, -68.29, -68.43, -68.56, -68.70 | wrong decision | 24.4 s |
| reltol=1e-3 method=gear | 0.86, -47.29, -7.43, -47.57, -48.71 | wrong decisions | 49.2 s |
| reltol=1e-3 trtol=3 | -67.15, -69.29, -69.43, -69.57, -67.70 | right | 23.0 s |
| reltol=1e-3 trtol=2 | -5.15, -0.29, 0.57, 0.43, -5.70 | right | 39.8 s |
| reltol=1e-3 trtol=1.5 | 0.85, 0.71, -0.42, -0.56, -0.70 | right | 30.9 s |
| reltol=1e-3 chgtol=1e-16 | -16.16, -4.29, -4.43, -4.57, -16.70 | right | 35.2 s |
| reltol=1e-3 chgtol=1e-17 | -19.16, -1.29, -1.42, -1.56, -19.70 | right | 40.9 s |
| reltol=1e-3 chgtol=1e-18 | 0.85, 0.72, -0.41, -0.56, -0.70 | right | 51.6 s |
| reltol=1e-3 trtol=2 chgtol=1e-15 | 0.85, 0.72, -0.41, -0.56, -0.69 | right | 51.8 s |
| reltol=1e-4 | 0.85, 0.72, -0.41, -0.56, -0.70 | right | 37.2 s |

The offset bench alone says little about cost, since every strobe forces short steps whatever the
options. Of the settings that pass, trtol = 1.5 is the only one that loosens the step for every
device, so it was the one run as a whole chain. It ran from the KLU chain's own deck with only the
option line changed (ngspice alone, no post), from 19:15 UTC on 2026-12-23, beside the ss_cold chain
of the next section.

| Options | Corner | ngspice, chain | Stage codes against trtol = 1 | Power |
|---|---|---|---|---|
| reltol=1e-3 trtol=1 klu | tt | 30 min 46 s (from 18:33 UTC, beside the Sparse chain) | reference | 2.3006 mW |
| reltol=1e-3 trtol=1.5 klu | tt | 23 min 39 s | equal at all 147 clock edges | 2.3007 mW |

trtol = 1.5 held at tt, but we keep trtol = 1. The two chains did not run side by side, so the
saving (about a quarter) is not yet measured cleanly, trtol = 2 already misses the offset bench by
5 mV, and no other corner was run. A whole sign-off with trtol = 1.5 and a side-by-side pair of
chains at ss_cold would be needed first. A tighter step only around the strobe edges or breakpoints
at the strobe cannot be written as an option, since the strobes come out of the clock generator and
ngspice has no step limit over a time window.

## Time-outs

Every bench was timed once on this machine while it was fully loaded (the other chains above and
other work, load 6 to 8 on 8 threads), with the options of the KLU commit. The chain was also timed
at ss_cold, the slowest corner in CI. A bench's minutes are twice its time here, plus a tenth,
rounded up to 5 minutes, so that it holds on a machine of our kind twice as slow under CI's full
load. CI ran every chain corner in 25 minutes here with Sparse, while the Sparse chain above timed
out after 45, so our load was heavier than CI's and the rule has some margin.

| Bench | Measured at | Time here | Minutes |
|---|---|---|---|
| chain | ss_cold, KLU, with its post | 59 min 23 s, of which the post's slow swing sweep took about 17 min (notes/model-klu-swing.md) and ngspice 33 min 6 s | 100 |
| chain | tt, KLU, with its post | 41 min 32 s, of which 30 min 46 s in ngspice | |
| model_mc | ss_cold, estimate | 7 min 36 s in CI on d677aa7, so about 14 min here | 35 |
| mdac1_step | ff_cold, in CI on 973bf60 | 8 min 2 s (CI on 973bf60, above) | 20 |
| noise | tt (85 C) | 2 min 19 s | 10 |
| flow | once | 3 min 2 s | 10 |
| stage_loops | tt | 1 min 19 s | 5 |
| clockgen_timing | tt | 53 s | 5 |
| comparator_offset | tt, one sample | 41 s | 5 |
| mdac1_loop | tt | 36 s | 5 |
| subadc_timing | tt | 11 s | 5 |
| logic | once | 4 s | 5 |
| mdac1_ratio (signoff/mdac1.toml) | tt | 6 s of CPU | 5 |
| mdac1_loop (signoff/mdac1.toml) | tt, as in signoff/betapipe.toml | 36 s | 5 |

The chain's minutes take its ss_cold run with the post as it now runs, about 44 minutes here (the
ngspice time plus the post's 11 minutes at tt). A machine twice as slow needs about 88 minutes, so
the 120 minutes of CI leave little room beside it.

## CI with KLU

CI on a clean clone of commit 0deaaba (2026-12-23, 8 cores, empty HOME, KLU, stage 2 to 6 wiring
estimates in place) ran beside `make convert` on another clone and `make power-blocks`, so ten
ngspice processes shared eight cores for most of the chain's time. Every chain started at 20:49.

| Corner | ngspice | With the post |
|---|---|---|
| tt | 39 min 2 s | 54 min 16 s |
| ss_cold | 46 min 2 s | 56 min 49 s |
| ss_hot | 34 min 28 s | 51 min 3 s |
| ff_cold | 44 min 29 s | 56 min 24 s |
| ff_hot | 35 min 58 s | 52 min 37 s |

The post took 11 to 17 minutes under that load, most of it the block runs. model_mc took 19 minutes
at each slow corner, mdac1_step about 11 minutes and noise about 4. The spec group closed after
3,533 s, and the whole of CI took 74 minutes (4,444 s). After this run the chain's minutes went from 100
to 125, model_mc's from 35 to 45 and noise's from 10 to 15, by the same rule (twice the time under
this load, plus a tenth). KLU cut the chain's ngspice time by about 40 % (Solver, above), short of
the half that a whole CI would need to fit a 2-core machine, and trtol = 1 is still the main cost.

Two later CI runs on clean clones (2026-12-24, 8 cores, empty HOME, KLU) took less, under lighter
load. Times are from the run folders' file times: the deck written, the chain's log closed, the
post's log closed.

| Corner | 8352b0d, ngspice | 8352b0d, with the post | 1b8a886, ngspice | 1b8a886, with the post |
|---|---|---|---|---|
| tt | 25 min 57 s | 33 min 13 s | 23 min 57 s | 29 min 31 s |
| ss_cold | 29 min 58 s | 34 min 39 s | 26 min 30 s | 30 min 49 s |
| ss_hot | 22 min 24 s | 31 min 18 s | 23 min 14 s | 29 min 21 s |
| ff_cold | 29 min 25 s | 34 min 26 s | 26 min 56 s | 30 min 48 s |
| ff_hot | 22 min 12 s | 31 min 23 s | 21 min 53 s | 28 min 59 s |

CI on 8352b0d ran niced beside up to twenty ngspice processes of block-level design runs and took
about 40 minutes (01:33 to 02:13 UTC); its spec group closed after 2,081 s. CI on 1b8a886 ran beside
`make crossings` and `make power-blocks` and took 37 minutes (2,197 s); its spec group closed after
1,850 s. The chain's minutes stay at 125, which holds the slowest of these with more than the rule's
margin.

## CI on 973bf60

CI on a clean clone of 973bf60 (2026-12-24, 8 cores, empty HOME, KLU) ran alone until its planted
faults, and beside the eight chains of `make chain_mc` for its last 7 minutes. It took 45 minutes
(2,730 s), and its spec group closed after 2,151 s. Times are from the run folders' file times.

| Corner | ngspice, chain | With the post | mdac1_step |
|---|---|---|---|
| tt | 17 min 0 s | 29 min 25 s | 7 min 20 s |
| ss_cold | 20 min 47 s | 31 min 9 s | 7 min 4 s |
| ss_hot | 17 min 23 s | 29 min 21 s | 7 min 14 s |
| ff_cold | 19 min 27 s | 30 min 56 s | 8 min 2 s |
| ff_hot | 17 min 19 s | 28 min 36 s | 7 min 13 s |

The step bench took 263 to 300 s in CI on 8b11300 and now takes up to 482 s, with the sink bias
copy in the bias block and the stage-1 switches in fingers; which of the two costs the time was not
separated. At 15 minutes it ran out in a CI run of 5cc2ef4 that shared the 8 cores with a second CI
run of the same commit, started by mistake, and with `make power-blocks`, about three times CI's own
load. Its minutes went to 20, twice the 482 s plus a tenth, rounded up.

## CPU time of the sign-off

CI on 973bf60 was run under `/usr/bin/time -v`: 17,005 s of user time and 108 s of system time over
every process of `.ci/run`, 285 CPU-minutes, or 6.3 cores on average over its 45 minutes. Part of
its planted-fault phase shared the cores with `make chain_mc`, so the figure is a little high.

On 2 cores of this speed that is at least 143 minutes, so CI does not fit its 120 minutes on a
2-core machine, and a machine twice as slow would need about 285 minutes. The five chains' ngspice runs alone
take about 92 CPU-minutes of it (17 to 21 minutes each, one thread), and each chain's post then runs
three block processes for 10 to 12 minutes. Fitting 2 cores would need fewer chain corners in CI
or a cheaper latch setting (the trtol = 1.5 result above).

The estimate that stood here before, about 440 CPU-minutes, was summed from benches timed one by one
on a loaded machine, with every process sharing its core with another thread.

## Earlier records

A 10-cycle chain (1.06 us of transient) took about 40 s at tt at ngspice's default, and 169 s at tt
and 165 s at ff_cold with trtol = 1. The whole chain took 8 min 35 s at tt at the default. In the
sign-off run of CI on a clean clone of commit 6c70e4f (2026-12-23, 8 cores, Sparse) the five chain
runs took 21 min 56 s to 25 min 41 s, and the whole of CI took 27 minutes. Since the model came in,
CI on a clean clone of commit d677aa7 (2026-12-23, 8 cores, Sparse) gave 21 min 17 s (ff_hot) to
25 min 25 s (ss_cold) for the chain with its post, 7 min 36 s for model_mc at ss_cold and
31 minutes for the whole of CI. CI on a clean clone of 49605d1 on another machine of the project's
kind, also with Sparse, stopped every chain at its 45 minutes, and the developers' run of the same
commit took 33 minutes.
