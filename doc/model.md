# Real-number model

model/betapipe_model.sv models the six 1.5-bit stages and the 2-bit flash with real numbers, and
feeds their codes to rtl/betapipe_correct.sv, which it instantiates unchanged. It takes every figure
of the circuit from a parameter file, so the same model can stand for one corner's block runs or
for the test values in tests/cases/. We use it for the records that are too long for the transistor
chain: code-density DNL and INL, long spectra and the 200-die Monte Carlo.

## Stage

At its sampling edge a stage takes its input (vin for stage 1, the previous residue otherwise),
adds the sampled noise, decides, and computes the residue that the next stage samples half a period
later:

    vs      = vin + sampled_noise * N(0,1)
    D       = +1 if vs > threshold_high + offset_high
              -1 if vs < threshold_low + offset_low
               0 otherwise
    r       = (C2p/C1p + C2n/C1n) / 2
    v_final = ((1 + r) * vs - r * D * vref) / (1 + 1/(a0 * beta)) + offset
    residue = clip(settle(v_final), -swing, +swing) + amplifier_noise * N(0,1)

C1 is the flip-around capacitor and C2 the DAC capacitor, so r is the C2/C1 ratio of the
specification's table, and an ideal stage has r = 1 and a gain of 2. The stage code is D + 1, which
gives 00, 01 and 10 for D = -1, 0 and +1.

The output starts from 0 V, because ph1 shorts it. settle() follows a linear response with time
constant tau, except that the output slews at the slew rate while the linear rate would be higher.
With knee = slew * tau, a target below the knee settles to v_final * (1 - exp(-t_amp/tau)). A larger
target slews for (|v_final| - knee) / slew and then settles linearly, so its error at the end of the
window is knee * exp(-(t_amp - slewing time) / tau). For example, with the test values tau = 0.7 ns,
slew = 400 V/us and t_amp = 46 ns, the knee is 0.28 V, and a 0.5 V step slews for 0.55 ns and
still has 65 time constants left, so only the finite-gain factor remains.

The flash compares the stage-6 residue with its three thresholds, each with its own offset, and
its code is the number of thresholds that the residue reaches. A residue exactly on a threshold
counts as above it, so that an ideal die gives floor() exactly at the code edges.

## Parameters

The parameter file has one `name value` per line, `#` starts a comment, and values are in SI
units, every voltage differential. betapipe/blocks.py writes it from block runs at one corner, and
both betapipe/model.py and the model reject a file with a missing, unknown or repeated name.

| Name | Meaning |
|---|---|
| corner | corner name, a word |
| vref | vrefp - vrefn seen by the stages, V |
| t_amp | amplification window, from ph2 rising to the next stage's sampling instant, s |
| comparator_sigma | offset sigma of every comparator, drawn per die, V |
| flash_threshold_low, _mid, _high | flash thresholds on the stage-6 residue, systematic offset included, V |
| s*n*_c1p, s*n*_c1n | nominal C1 of the positive and negative side, F |
| s*n*_c2p, s*n*_c2n | nominal C2 of the positive and negative side, F |
| s*n*_c1p_sigma, ..._c2n_sigma | one-sigma random error of each capacitor, F |
| s*n*_a0 | DC gain of the OTA in its loop |
| s*n*_beta | feedback factor of the amplification loop, with every parasitic |
| s*n*_tau | linear settling time constant, 1/(2 pi f_c) at the main loop's crossover, s |
| s*n*_slew | slew rate of the differential residue, V/s |
| s*n*_swing | the residue is clipped at +/- swing, V |
| s*n*_offset | residue offset at the stage output, V |
| s*n*_threshold_low, _high | sub-ADC thresholds on the stage input, systematic offset included, V |
| s*n*_sampled_noise | rms noise of the sampled input, referred to the stage input, V |
| s*n*_amplifier_noise | rms noise of the residue at the stage output, V |

Stages are numbered n = 1 to 6. The capacitor sigmas come from the kit's MIM matching over the
units of each capacitor, with the units added in quadrature. Gains, capacitors, tau, slew, swing
and vref must be positive, sigmas and noise must not be negative, and offsets and thresholds can
have either sign.

## Dies

draw_die(seed, die) sets up one die. Every capacitor is drawn from N(nominal, sigma) and every
comparator offset from N(0, comparator_sigma), in a fixed order: per stage C1p, C1n, C2p, C2n, then
the high and the low comparator, and after stage 6 the three flash comparators from the low
threshold up. Mismatch and noise draw from two streams, each seeded from the run's seed and the die
number, so a die is the same whichever dies run before it, and turning noise off leaves its
mismatch alone. The draws use $dist_normal at 2^24 counts per sigma, because Icarus computes it
natively and far faster than a normal generator written in SystemVerilog.

With mismatch off every die is the nominal die (capacitors at their nominal values, comparator
offsets zero). With noise off the sampled and amplifier noise are left out, so a nominal die with
noise off gives the same codes on every run.

## Repaired stages

make_ideal(stage), called after draw_die, repairs one stage of the die. The repaired stage has
C2/C1 = 1 and a gain of exactly 2, settles fully within t_amp, never clips, adds no residue offset
and no noise, and decides on the nominal thresholds -Vref/4 and +Vref/4 with no comparator offset.
Stage 7 stands for the flash, whose repair puts its thresholds on -Vref/2, 0 and +Vref/2 with no
offset. The repaired stage still takes its noise draws, so every other stage sees exactly the
noise of the unrepaired die, and a change in the codes comes from the repaired stage alone.

model_mc uses this to name the stage behind each failing die. Every die that fails (a missing code
or a DNL beyond 0.5 LSB) is converted again seven times, with one of stages 1 to 6 or the flash
repaired each time, and a repair that makes the die pass is said to restore it. A die can be
restored by more than one repair, when two stages each take it just past the limit, or by none,
when it needs two repairs at once. For example, a die whose stage-3 C2/C1 is 1.3 misses codes and
is restored by the stage-3 repair alone, and with stage 5 spoiled as well no single repair
restores it (tests/test_blame.py).

## Timing

The model keeps the chip's timing, so the correction RTL sees its codes in the same order as in
the transistor chain and in rtl/correct_tb.sv. Stages 1, 3, 5 and the flash sample on the rising
edge of clk, stages 2, 4 and 6 on the falling edge, and each code appears 2 ns after its edge.

| Block | Samples sample k at |
|---|---|
| stage 1 | rising edge k |
| stage 2 | falling edge after rising edge k |
| stage 3 | rising edge k+1 |
| stage 4 | falling edge after rising edge k+1 |
| stage 5 | rising edge k+2 |
| stage 6 | falling edge after rising edge k+2 |
| flash | rising edge k+3 |
| d | registered at rising edge k+4 |

Only the correction logic has a reset. If reset is released between two edges, the next rising edge
takes sample 0, and valid rises with its code four edges later.

## Running it

From Python, `betapipe.model.convert(parameters, vin, folder, dies, seed, noise, mismatch)` takes a
parameter file or dictionary and an array of input voltages, and returns the codes as a dies x
samples array, with the latency removed. With die_numbers it converts those dies only, one row
each in the order given, and repair repairs one stage on every die. It compiles the model into folder once, and compiles
again only when a source is newer than the build. `ideal_codes(vin, vref)` gives the ideal
converter's codes, clamp(floor(128 (vin/vref + 1)), 0, 255).

The conversion testbench model/convert_tb.sv can also be run by hand:

```
iverilog -g2012 -o build/model.vvp rtl/betapipe_correct.sv model/betapipe_model.sv model/convert_tb.sv
vvp -n build/model.vvp +params=tests/cases/model_typical.params +inputs=build/vin.txt \
    +out=build/codes.txt +dies=200 +seed=1 +noise=1 +mismatch=1
```

| Plusarg | Meaning |
|---|---|
| +params=FILE | parameter file, required |
| +inputs=FILE | one differential input voltage per line, one per sample, required |
| +out=FILE | codes, required |
| +seed=S | seed of the run, required |
| +dies=N | number of dies, 1 if not given |
| +noise=0 or 1 | sampled and amplifier noise, on if not given |
| +mismatch=0 or 1 | capacitor and comparator draws, on if not given |
| +die_list=FILE | die numbers, one per line, converted in place of dies 0 to N-1 |
| +repair=N | repair stage N (1 to 6, 7 for the flash) on every die, none if 0 or not given |

The output has a line `# die N` ahead of each die, then one code per line, so that line k of a die
is the code of input k. The testbench stops with $fatal on a missing or unreadable parameter or
input line, an unknown code, or valid low where a code is expected.

Icarus 13 converted 200 dies of a 6,000-sample ramp in 73 s on one core of the 8-core build
machine, with noise and mismatch on (tests/cases/model_typical.params). Noise costs about 40 % of that, because every stage draws two
normal numbers per sample.

## In sign-off

Two benches of signoff/betapipe.toml use the model, and each runs its own block benches first, in
the same signoff run and at the same corner, on the extracted stage 1 and the schematic of the rest
(betapipe/blocks.py, doc/notes/model-blocks.md):

| Parameter | Block run |
|---|---|
| a0, beta, tau | the loop benches of stage 1 and of stages 2 to 6 (tau from the main loop's crossover) |
| swing | a DC sweep of the level shift in the loop bench's static deck, down to 20 dB below the gain at zero output |
| slew, t_amp, stage 1's offset | the step bench (stages 2 to 6 take stage 1's slew, and their offset is zero because their schematic is symmetric) |
| thresholds, comparator_sigma | the comparator bench, once nominal and with ten fixed-seed mismatch samples |
| sampled_noise, amplifier_noise | the noise bench |
| capacitors and their sigmas | the netlist, with the kit's MIM mismatch coefficient over each unit's area |

Stages 2 to 6 have no step bench of their own, so they take two figures by rule rather than by
run. Their slew rate is stage 1's: each output stage's current and its load both follow ko, so the
rate stays the same to first order. The error of that rule does not reach the codes. A full-scale
residue slews for about a nanosecond of the 46 ns window, and in the model a slew rate ten times
lower or higher in stages 2 to 6 leaves every code of an 8,001-point ramp unchanged
(tests/test_model.py, with the typical test parameters). Their offset is zero because their
schematic is symmetric, and a mismatch offset only shifts the transfer. A 20 mV residue offset at
the output of stage i moves the input-referred transfer by 20 mV / 2^i and leaves the code widths,
so it adds no missing code and no DNL beyond the ramp's count steps (checked for stages 2 and 3 in
the same test file). The converter's own offset is not a row of the specification.

model_mc then converts 200 dies (seed DIE_SEED of betapipe/model_mc.py), each over a ramp of 20
samples to a code that overranges both ends by two codes, so each code's DNL is read in steps of
0.05 LSB. A die passes with no missing code and every DNL within 0.5 LSB, and yield_pct counts the
dies that pass, with noise and mismatch on. The same dies are converted once more with the noise off,
and static_yield_pct and static_worst_dnl_lsb give their static DNL without the histogram's scatter.
Every die's DNL goes to die_dnl.txt in the run folder, for `make plot-dies`.

The failing dies are then converted again with one stage repaired at a time (see Repaired stages
above), with noise and mismatch on as in the yield. Up to 40 of them are converted, the lowest die
numbers first, and blamed_dies says how many. model_mc prints failing_dies, the number of those
dies that each repair restores (blamed_stage1 to blamed_stage6 and blamed_flash, zero when no die
fails) and blamed_none for the dies that no single repair restores. blame.txt in the run folder
lists each of them with its repairs. A corner where every die passes costs no extra time. Where
all 200 fail, the 40 dies cost about a minute and a half on three cores (all 200 took 499 s).

The chain's post converts the chain's own record with the nominal die and the noise off. Its inputs
are the source's differential voltage at the instants at which ph1e fell in the transistor run,
taken earlier by the sampling delay and scaled by the sampling gain that a tracking-phase AC run of
the extracted stage 1 gives at the tone (doc/notes/model-sample-delay.md). The model itself has no
tracking bandwidth, so this is where the lag enters. model_gap_db is the difference between the
model's SNDR and the chain's, and the model's SNDR at eight start phases, an eighth of a clock
period apart, is printed beside it, so that a small gap is seen not to be one phase's luck.

## Checks

tests/test_model.py runs in `make unit` and holds the model to answers worked out by hand:

| Test | Expected |
|---|---|
| ideal die (tests/cases/model_ideal.params) over a ramp of 5,001 points | exactly the ideal codes |
| stage thresholds moved by up to 100 mV | exactly the ideal codes, and wrong codes once stage 1 moves by 150 mV |
| stage-1 C2/C1 = 1 - 1/32 | codes 95 and 160 missing, half codes on each side, every other code DNL 254/250 - 1 |
| stage-1 C2/C1 = 1 + 1/32 | codes 95 to 97 and 158 to 160 at 1.5, 2 and 1.5 widths over 258 widths in all |
| same seed, other seed | the same codes, other codes, and a die independent of the dies before it |
| noise on an ideal die | codes move by one only, within six input-referred sigmas of a code edge |

The C2/C1 answers come from the stage equation. With r = 1 + e every code is 2/(2 + e) of an ideal
LSB wide, and at each stage-1 decision (+/-Vref/4) the transfer jumps by -64 e LSB. For e = -1/32
the jump is a gap of two LSB, so at +Vref/4 codes 159 and 161 keep half their width and 160 is
missing, and codes 94 to 96 do the same at -Vref/4.

The logic bench (benches/logic.sh) adds rtl/model_tb.sv to the random-code and reset benches. It
drives the correction logic with the model's codes over a slow ramp (2,600 samples over +/-1.02
Vref) and a sine (2,048 samples, 1.01 Vref), with exact capacitors, unbounded gain, no noise and
fixed stage thresholds moved by up to 110 mV. It checks valid on every edge and every code against
the rule that, with exact capacitors and gain and every stage comparator less than Vref/4 from its
nominal threshold, each code equals the ideal code of its own input. Its failures are added into
the bench's failures.

## Not modelled

- memory between samples other than the pipeline itself (no residue carried over, no charge
  injection or dielectric absorption)
- reference settling and the reference's own noise
- noise and metastability of the comparators, and the flash's timing
- the sampling network's tracking bandwidth (the agreement check applies its measured delay
  to the inputs instead) and clock jitter
- nonlinearity of the capacitors and the OTA, other than clipping at the swing
