# Sample rate and bias

Every current in the converter is a copy of the bias input, ibias: the OTA tails and output sinks
mirror vbn, the CMFB refers to vbo, and vcmi comes from a replica at the pair's current density.
The clock generator and the comparators draw only when they switch. So a converter clocked slower
can run on a proportionally smaller bias and keep its settling in clock periods, and its power
should fall with the rate, less the reference ladder, which draws a fixed current from the
references.

We checked this on the transistor chain and on the short block benches at 5 MS/s with 5 uA and at
2.5 MS/s with 2.5 uA. The clock period is the parameter tclk_ns (default 100) of benches/chain.sp,
benches/mdac1_step.sp, benches/clockgen_timing.sp and of the loop benches, and the bias is
ibias_ua (default 10) of benches/ibias.sp. At their defaults every bench is the 10 MS/s bench it
was before.

## Chain at lower rates

`make rates` runs the chain bench (benches/chain.sp and its post) at tt and ss_cold at each rate,
from signoff/records/rates.toml, which CI does not read:

    signoff sim signoff/records/rates.toml chain_rate --corner tt,ss_cold --at ibias_ua=5 --at tclk_ns=200 -j 2 --out build/rates/5m
    signoff sim signoff/records/rates.toml chain_rate --corner tt,ss_cold --at ibias_ua=2.5 --at tclk_ns=400 -j 2 --out build/rates/2m5

The record is the same 64 samples of a 29-cycle tone at -1 dBFS. The tone, the run length (73.6
periods) and the power window (6.5 to 70.5 periods) follow the clock period, so the record stays
coherent. The post checks that the clock in the waveforms ran at the period it was given, within
0.1 %.

The figures below come from `make rates` on commit 4c8d30e, 2026-12-24, with the four chains side by
side (started 20:58 UTC). The 10 MS/s figures are CI's on commit 973bf60 (the datasheet's chain
table). Power is every supply and reference pin, each reference as the magnitude of its mean V
times I, with the bias input counted at vdda. The bias column is what the pin received, from the
bench's current sense.

| Rate, bias | Corner | SNDR, dB | SFDR, dB | Residual, LSB rms | Power, mW | Power against 10 MS/s | Bias received, uA |
|---|---|---|---|---|---|---|---|
| 10 MS/s, 10 uA (CI, 973bf60) | tt | 49.00 | 57.80 | 0.287 | 2.190 | 100 % | 10 set, not in CI's table |
| 5 MS/s, 5 uA | tt | 49.01 | 56.55 | 0.286 | 1.276 | 58.2 % | 4.993 |
| 2.5 MS/s, 2.5 uA | tt | 49.41 | 58.55 | 0.273 | 0.762 | 34.8 % | 2.494 |
| 10 MS/s, 10 uA (CI, 973bf60) | ss_cold | 48.64 | 58.02 | 0.297 | 1.865 | 100 % | 10 set, not in CI's table |
| 5 MS/s, 5 uA | ss_cold | 48.86 | 58.97 | 0.291 | 1.019 | 54.6 % | 4.993 |
| 2.5 MS/s, 2.5 uA | ss_cold | 49.82 | 56.35 | 0.261 | 0.587 | 31.5 % | 2.493 |

The run folders are build/rates/5m/spec/chain_rate/CORNER_ibias_ua_5.0_tclk_ns_200.0 and
build/rates/2m5/spec/chain_rate/CORNER_ibias_ua_2.5_tclk_ns_400.0.

The fit residual stays at or below an ideal quantizer's 0.289 LSB at every rate, so the slower
chain loses nothing that 64 samples can show. SNDR at 2.5 MS/s is within 1 dB of 10 MS/s at tt
(+0.41 dB) and 1.18 dB above it at ss_cold. The step at ss_cold is in the chain's favour. On 64
samples the quantization error alone moves SNDR by about 2 dB with small changes of phase, gain and
offset (an ideal quantizer at the fitted instants gives 48.05 dB on the 2.5 MS/s record and 49.45
dB on the 10 MS/s one), and the residual fell from 0.297 to 0.261 LSB, so nothing was lost.

Power at 2.5 MS/s is under a third of the 10 MS/s power at ss_cold (31.5 %) but not at tt, where it
is 34.8 %, 0.032 mW above a third (0.730 mW). The OTA output stages, about 77 % of the power, do
not follow the bias: their M6 copies the load M3 at half its length, and the ratio of the two
currents grows from 10.2 to 14.4 at tt as the bias falls to a quarter (design note Output stages
do not follow a scaled bias). Each stage draws about 34 % of its 10 uA power, and the reference
ladder (about 44 uW) does not scale at all. The clock generator and the comparators scale with
the rate. The same holds at 5 MS/s, which draws 58.2 % of the 10 MS/s power at tt against half.
The item is on signoff/pending.

The chain's post also converts the same input with the real-number model, after block runs that
measure each stage's settling, the tracking network and the comparators. Those block runs are
written for a 100 ns clock and a 4.53 MHz tone, so at any other period the post leaves the
comparison out and says so in its log. The model rows at lower rates are not checked.

## Short benches at 2.5 MS/s

The signoff/betapipe.toml rows ending in _2m5 repeat the 10 MS/s rows of stage-1 settling, the
loop gains and margins, the operating-point checks and the clock generator's timing at
at = {ibias_ua = 2.5, tclk_ns = 400} (the clock generator's rows at tclk_ns = 400 alone, since it
takes no bias). Each has the limit of its 10 MS/s row.

The figures come from one run of each bench at each corner, one at a time, on commit a7920d0
(2026-12-24, 21:15 to 22:05 UTC), and from mdac1_step at tt on commit 352abfa, which has the same
decks and scripts (22:09 to 22:18 UTC), each with

    signoff sim signoff/betapipe.toml BENCH --corner CORNER --at ibias_ua=2.5 --at tclk_ns=400 -j 1 --out build/r2m5/BENCH_CORNER

(clockgen_timing with --at tclk_ns=400 alone). Stage 1 is extracted in mdac1_loop and mdac1_step,
as at 10 MS/s. The last column is the worst figure of the 10 MS/s row in CI on 973bf60.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | 10 MS/s, worst |
|---|---|---|---|---|---|---|---|
| residue_settling_2m5, mV | at most 2 | 0.049 | 0.051 | 0.046 | 0.025 | 0.047 | 0.196 |
| opamp_gain_2m5, dB | at least 60 | 64.82 | 65.82 | 63.92 | 65.76 | 60.10 | 67.25 |
| opamp_pm_2m5, deg | at least 60 | 72.55 | 75.71 | 72.05 | 74.33 | 68.42 | 66.55 |
| cmfb_pm_2m5, deg | at least 60 | 81.18 | 83.01 | 82.80 | 78.38 | 77.52 | 86.03 |
| stages_pm_2m5, deg | at least 60 | 74.76 | 76.59 | 73.94 | 76.83 | 71.93 | 69.01 |
| stages_cmfb_pm_2m5, deg | at least 60 | 64.63 | 64.20 | 65.59 | 63.17 | 63.98 | 73.49 |
| mdac1_op_check_2m5, mV | at most 20 | 15.93 | 11.81 | 2.22 | 19.78 | 3.54 | 14.08 |
| stages_op_check_2m5, mV | at most 20 | 4.90 | 2.82 | 2.41 | 6.70 | 1.78 | 6.52 |
| clock_nonoverlap_min_2m5, ns | at least 1 | 1.625 | 2.448 | 2.448 | 1.113 | 1.802 | 1.113 |
| clock_nonoverlap_max_2m5, ns | at most 3 | 1.641 | 2.471 | 2.473 | 1.123 | 1.830 | 2.473 |
| clock_early_lead_min_2m5, ns | at least 0.5 | 0.845 | 1.295 | 1.250 | 0.587 | 0.883 | 0.587 |
| clock_early_lead_max_2m5, ns | at most 1.5 | 0.850 | 1.299 | 1.256 | 0.591 | 0.889 | 1.299 |

Every row is met at every corner. Two have little room. Stage 1's DC gain is 60.10 dB at ff_hot,
and its operating-point check is 19.78 mV at ff_cold (14.07 mV at 10 MS/s). The gain falls by 7.1
to 7.7 dB from its 10 MS/s figure at every corner (72.36 to 64.82 dB at tt, 67.25 to 60.10 dB at
ff_hot), and the summing nodes sit 0.19 V lower on a quarter of the current (0.632 V against 0.823
V at tt). The CMFB margin of stages 2 to 6 falls by 9.7 to 13.2 deg (73.49 to 63.17 deg at ff_cold).
The least is the first-stage common-mode (c1) loop of stages 3 to 6, while the switched-capacitor
loop stays above 110 deg. The clock generator gives the 10 MS/s figures of the datasheet to within
1 ps at every corner, since its phases come from the clock's edges through fixed delays.

At their defaults the changed benches reproduce CI's 10 MS/s figures: mdac1_loop and stage_loops at
tt on a7920d0 (build/r2m5/mdac1_loop_tt_10m, build/r2m5/stage_loops_tt_10m) gave DC gain 72.36 dB,
margins 74.98 and 75.70 deg and operating-point errors 9.775 and 1.109 mV. On cfae361,
clockgen_timing at tt (build/r2m5/clockgen_timing_tt_default) gave the datasheet's 1.625 ns and
0.8446 ns, and mdac1_step at tt (build/r2m5/mdac1_step_tt_default) its 0.1109 mV, with 0.049 mV
again at 400 ns.

The step bench reads samples 22 and 23 against the same samples with their amplification phase
stretched by 200 ns, as at 10 MS/s (design review, RV21). Its time step follows the clock period
(0.2 ns at 100 ns, 0.8 ns at 400 ns), so a run at 400 ns takes about as many steps as at 100 ns
and costs about the same. Start-up (stage 1's output common mode and vcmi within 20 mV of their
settled values) takes 4.0 us (ss_cold, ss_hot) to 4.4 us, 10 to 11 clock periods as at 10 MS/s,
so samples 22 and 23 are read well after it.

We checked the longer step once at tt: the deck that signoff wrote for the 400 ns run
(build/r2m5/step_tt_scaled), run by ngspice with the step held at 0.2 ns, gave settle_error_mv
0.045 against 0.049 with the step at 0.8 ns, the two residues within 0.05 mV, the same t_amp_ns
(197.6) and startup_ns (4400), and took 1023 s against 452 s. At ss_hot the same check gave 0.053 mV
against 0.046 mV, with the residues within 0.06 mV, in 887 s against 358 s.

The loop benches keep their 0.2 ns step and run four times the simulated time at 400 ns. Their
phases keep the 1 ns offsets from the start and middle of each period, with widths of half a
period less 2.5 ns (ph1e 1 ns shorter), so the transient ends 1 ns before the last ph2 falls.

## Run time

Each run of the _2m5 rows was timed once on this machine with other work beside it (load 5 to 8
on 8 threads). Times are in seconds, from start to end of `signoff sim`, with the 10 MS/s times of
the chain-timing record beside them.

| Bench | tt | ss_cold | ss_hot | ff_cold | ff_hot | 10 MS/s |
|---|---|---|---|---|---|---|
| mdac1_step at 400 ns | 516 | 467 | 358 | 459 | 478 | 482 (ff_cold, in CI on 973bf60) |
| mdac1_loop at 400 ns | 46 | 62 | 45 | 47 | 43 | 36 (tt) |
| stage_loops at 400 ns | 90 | 87 | 75 | 87 | 90 | 79 (tt) |
| clockgen_timing at 400 ns | 116 | 114 | 109 | 109 | 105 | 53 (tt) |

The rows add about 12 minutes of one core at each corner under this load, about 60 CPU-minutes over
the five corners, against the 285 CPU-minutes that CI took on 973bf60. Most of it is the step bench.
At its 0.2 ns step it would have taken 2.3 to 2.5 times longer (above), and it cannot read earlier
than 20 periods (RV21), so the scaled step is the cheapest form that keeps that rule. The benches'
minutes hold: twice the longest time plus a tenth is under 5 minutes for the loop and clock benches
and under the step bench's 20 (516 s at tt is its longest).

The four chains ran side by side under the same load. From the deck written to the post's log
closed, they took 22 min 38 s (5 MS/s, tt), 24 min 41 s (5 MS/s, ss_cold), 28 min 46 s (2.5 MS/s,
tt) and 31 min 5 s (2.5 MS/s, ss_cold), within a few seconds of their ngspice time since the post
leaves the block runs out. A chain at 10 MS/s took 17 to 26 minutes of ngspice at tt in the CI runs
of the chain-timing record, so a lower rate costs little more. The latches and the clock edges set
the step count, and a record holds as many of them at any rate. chain_rate's 70 minutes are twice
the longest, plus a tenth, rounded up.
