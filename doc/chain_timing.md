# Chain run time

The chain bench converts 74 clock periods (six of start-up, the 64-sample record and four of
latency) at 1.1k transistors, on one thread. Before the 64-sample record was run at every corner we
timed a 10-cycle chain (1.06 us of transient, the same deck with an earlier stop) at tt and ff_cold.

| Run | Options | ngspice time |
|---|---|---|
| 10 cycles, tt | reltol=1e-3 | about 40 s |
| 10 cycles, tt | reltol=1e-3 trtol=1 | 169 s |
| 10 cycles, ff_cold | reltol=1e-3 trtol=1 | 165 s |
| 74 cycles, tt, `signoff sim signoff/betapipe.toml chain --corner tt` | reltol=1e-3 | 8 min 35 s |

The project runs with trtol=1, because at ngspice's default the StrongARM latches can settle the
wrong way within one long time step (see notes/cmp-timestep.md). From the 10-cycle runs a whole
chain then takes about 21 minutes at tt and ff_cold, so the chain bench is given 45 minutes.

In the sign-off run of CI on a clean clone of commit 6c70e4f (2026-12-23, 8 cores, every bench side
by side, stage 1 extracted) the five chain runs took, from their start to the end of their
post-processing, 25 min 6 s (tt), 25 min 41 s (ss_cold), 22 min 28 s (ss_hot), 24 min 49 s
(ff_cold) and 21 min 56 s (ff_hot), inside the bench's 45 minutes, and the whole of CI took
27 minutes (1,614 s). The extracted stage 1 and the fifth corner make each chain run slower than in
the first cut's CI run (commit 07c29bb, 15 min 54 s at tt, 17 minutes for all of CI).

Since the model came in, the chain's post also runs the block benches that give the model its
parameters at that corner (the step bench sets their length) and converts the record with the
model. In the sign-off run of CI on a clean clone of commit d677aa7 (2026-12-23, 8 cores) the five
chain runs took, from their start to the end of their post, 24 min 42 s (tt), 25 min 25 s
(ss_cold), 22 min 45 s (ss_hot), 25 min 15 s (ff_cold) and 21 min 17 s (ff_hot), of which the post
took 3 min 6 s to 3 min 23 s. model_mc took 7 min 36 s at ss_cold and 6 min 57 s at ss_hot beside
them, and the whole of CI took 31 minutes (1,842 s). CI on commit 2f4ac00 gave the same figures in 36 minutes (2,159 s),
with `make convert` running beside it on the same cores.
