# Betapipe datasheet

Betapipe is an 8-bit, 10 MS/s pipelined ADC for SKY130. The input is sampled directly by stage 1,
six 1.5-bit stages each resolve one effective bit and pass on twice their residue, and a 2-bit flash
ends the chain. The correction logic adds the stage codes with their one-bit overlap, so a
comparator may be off by up to a quarter of the reference (125 mV) without a code error.

We scale the stages. Stage i is built at k = 0.5^(i-1), floored at k_min = 0.299, and input pair
width, C1 and C2 and first-stage current follow k, and the Miller capacitor follows k^0.75. The sizing script
(`make sizing`) derives both: the noise bench's stage figures at ff, 85 C leave room for stages 2
to 6 even with all of them at the floor, so noise sets no lower bound and alpha takes the specification's 0.5, and
k_min is where two comparators of 4.94 fF and 30 fF of wiring reach a third of the sampling
capacitance. A later stage therefore crosses over at k^0.25 of stage 1's frequency (0.84 of it at
k = 0.5, 0.74 at 0.299), since it needs less settling accuracy by the gain of the stages before
it; with the Miller capacitor at sqrt(k) the later stages' settling cost 0.8 dB of SNDR at ss_cold
(doc/notes/amp-output-stage-matched.md). The output stage of each OTA follows its own factor ko,
set from the load that the stage really drives (the next stage's capacitors and bottom plates, its
comparators and the wiring), which does not shrink as fast as k, and from its crossover:
ko = k^0.25 C_load(i) / C_load(1), held at k or above.

| Stage | k | ko | C1 = C2 per side, nominal | Sampling capacitance per side, tt | Summing-node wiring per side | Sampled noise at 85 C, at its input |
|---|---|---|---|---|---|---|
| 1 | 1 | 1 | 200 fF | 400 fF | 44 fF, extracted | 166 uV |
| 2 | 0.5 | 0.617 | 100 fF | 196 fF | 33 fF, estimated | 243 uV |
| 3 | 0.299 | 0.534 | 60 fF | 117 fF | 29 fF, estimated | 325 uV |
| 4 | 0.299 | 0.534 | 60 fF | 117 fF | 29 fF, estimated | 325 uV |
| 5 | 0.299 | 0.534 | 60 fF | 117 fF | 29 fF, estimated | 325 uV |
| 6 | 0.299 | 0.299 | 60 fF | 117 fF | 29 fF, estimated | 325 uV |

The sampling capacitance, wiring and sampled noise are those of the noise bench at tt and 85 C
(the noise bench at tt of run ci), stage 1 from its extraction and stages 2 to 6 with the wiring that cells/mdac.sp estimates
from it (half fixed and half following k). The kit's MIM model has no fringe
term, so stages 2 to 6 come out about 2 % below nominal, which moves no ratio. Every stage's sampled
noise counts its summing-node wiring: the switch leaves kT (Cs + Cp) of charge on each summing node,
all of which the amplification phase moves onto C1, the feedback capacitor.

## Operating conditions

| Condition | Value |
|---|---|
| Supply, vdda and vddd | 1.8 V typical, 1.62 V to 1.98 V |
| Temperature | -40 C to 85 C |
| Sample rate | 10 MS/s (clk at 10 MHz, 1.8 V CMOS), or lower with ibias scaled in proportion (checked at 5 and 2.5 MS/s) |
| Input | 1.0 Vpp differential full scale (+/-0.5 V), common mode 0.8 V, from 50 ohm per side |
| References | vrefp 1.05 V and vrefn 0.55 V, vcm 0.8 V, each from 10 ohm or less |
| Bias | 10 uA into ibias at 10 MS/s, the rate in MS/s times 1 uA below it |
| Output | d[7:0] in offset binary, 128 at zero differential input, from the correction logic |

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | Analog input, 0.8 V +/- 0.25 V on each side |
| vrefp, vrefn | in | References, 1.05 V and 0.55 V, decoupled on chip by 9.8 pF each |
| vcm | in | Common mode, 0.8 V, decoupled on chip by 9.8 pF |
| ibias | in | 10 uA bias current at 10 MS/s, sunk by the IP. Held at vssa in power-down |
| pd | in | Power-down, 1.8 V CMOS, active high. Tie low if unused |
| clk | in | Sample clock, 10 MHz, 1.8 V CMOS. Stage 1 samples on its rising edge |
| b1_1 b1_0 to b6_1 b6_0 | out | Raw stage codes (00, 01 or 10), to the correction logic |
| bf_1 bf_0 | out | Flash code |
| vdda, vssa | supply | Analog supply, 1.62 V to 1.98 V |
| vddd, vssd | supply | Clock generator, comparators and decoders |

The correction logic (rtl/betapipe_correct.sv) takes clk, rst_n, pd and the stage codes and gives d[7:0]
and valid. Odd-stage and flash codes are captured on clk's falling edge and even-stage codes on the
rising edge, and d holds the sample taken at rising edge k from rising edge k+4 on.

## Timing

| Interval | Value at tt | Range over corners | Run |
|---|---|---|---|
| Sample instant | ph1e falling, about 1 ns after clk rises | | clockgen_timing |
| Sampling delay of stage 1's tracking network at 4.53 MHz | 0.42 ns | 0.19 ns (ff_cold) to 2.84 ns (ss_cold) | ci, chain's block runs |
| Non-overlap of ph1 and ph2 | 1.63 ns | 1.11 ns (ff_cold) to 2.47 ns (ss_hot) | ci, clockgen_timing |
| Early phase ahead of its phase | 0.84 ns | 0.59 ns (ff_cold) to 1.30 ns (ss_cold) | ci, clockgen_timing |
| Strobe to DAC select | 0.71 ns | 0.48 ns (ff_cold) to 1.10 ns (ss_cold) | ci, subadc_timing |
| Start-up, stage 1's output common mode and vcmi within 20 mV of their settled values | 1.1 us | 1.0 us (ss_hot) to 1.1 us | ci, mdac1_step |
| Wake-up, pd falling to the bias within 1 % and stage 1's residue within 2 mV | 0.60 us | 0.50 us (ff_cold) to 0.70 us (ss_cold, ss_hot) | power_down, on beb6f39 |
| Latency | 4 rising edges of clk | | logic |

The sample taken at rising edge k of clk appears on d, with valid high, from rising edge k+4 on.
d is registered on the rising edge, so it is read on the falling edge or at the next rising edge.
valid is low from reset until the first sample whose codes were all captured after reset.

## Performance

Every figure in this section comes from the sign-off run in CI on a clean clone of commit 973bf60
(2026-12-24, run "ci", 45 minutes (2,730 s) on 8 cores with an empty HOME), whose summary table the
README gives, unless it names another run. Stage 1 is simulated from its extracted layout wherever a
bench uses it (the chain, the stage-1 loop, step and noise benches, and the model's block runs), and
every other block from its schematic with the kit's models and estimated wire loads. The model rows
come from the real-number model (doc/model.md) with parameters from block runs made in the same run
at the same corner. Both configurations gave SIGNOFF PASS, and the four planted faults (one in a
circuit, one that moves the model's yield, one in the layout and one in the logic) were all caught.

The table is printed by `python3 -m betapipe.datasheet build/signoff/betapipe/spec/values.csv` from
that run's values. A blank cell is a corner at which the specification does not state the row. The
noise row is at 85 C at every corner, and the logic and flow rows, which no process corner bears
on, stand under tt.

| Row | Limit | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Netlist |
|---|---|---|---|---|---|---|---|---|
| SNDR, transistor chain, typical | at least 44 | dB | 49 |  |  |  |  | stage 1 extracted |
| SNDR, transistor chain, every corner | at least 41 | dB | 49 | 48.64 | 48.92 | 48.53 | 49.09 | stage 1 extracted |
| stage-1 opamp DC gain | at least 60 | dB | 72.36 | 73.49 | 71.55 | 73.07 | 67.25 | stage 1 extracted |
| stage-1 main loop phase margin | at least 60 | deg | 74.98 | 80.93 | 75.25 | 75.89 | 66.55 | stage 1 extracted |
| stage-1 CMFB loop phase margin | at least 60 | deg | 90.37 | 92.43 | 92.81 | 86.66 | 86.03 | stage 1 extracted |
| worst main loop phase margin, stages 2 to 6 | at least 60 | deg | 75.7 | 77.33 | 74.18 | 77.5 | 69.01 | schematic |
| worst CMFB loop phase margin, stages 2 to 6 | at least 60 | deg | 75.92 | 77.43 | 77.58 | 73.49 | 73.69 | schematic |
| stage-1 residue error at the end of the amplification phase | at most 2 | mV | 0.1109 | 0.1022 | 0.1963 | 0.0772 | 0.1231 | stage 1 extracted |
| comparator offset sigma | at most 25 | mV |  | 10.17 |  |  |  | schematic |
| input-referred thermal noise, rms, estimate | at most 0.6 | mV | 0.4202 | 0.3972 | 0.3972 | 0.4501 | 0.4468 | stage 1 extracted |
| power at 10 MS/s | at most 6 | mW | 2.19 |  |  |  |  | stage 1 extracted |
| power at 10 MS/s, stretch | at most 3.5 (stretch) | mW | 2.19 |  |  |  |  | stage 1 extracted |
| model dies with no missing code and DNL within 0.5 LSB, 200 dies | at least 99 | % |  | 100 | 100 |  |  | model, from block runs with stage 1 extracted |
| model SNDR, noise off, against the transistor chain, magnitude of the difference | at most 1.5 | dB | 0.1153 |  |  |  |  | model and chain, stage 1 extracted |
| self-checking bench around the model, failed checks | at most 0 |  | 0 |  |  |  |  | RTL and model |
| reset test in Icarus, outputs unknown after reset | at most 0 |  | 0 |  |  |  |  | RTL and model |
| worst setup slack over the slow and fast corners, 5% derate | at least 0 | ns | 42.92 |  |  |  |  | routed logic |
| worst hold slack over the slow and fast corners, 5% derate | at least 0 | ns | 0.145 |  |  |  |  | routed logic |
| routing violations after the stock flow | at most 0 |  | 0 |  |  |  |  | routed logic |
| non-overlap between ph1 and ph2, least | at least 1 | ns | 1.625 | 2.448 | 2.448 | 1.113 | 1.802 | schematic |
| non-overlap between ph1 and ph2, greatest | at most 3 | ns | 1.641 | 2.471 | 2.473 | 1.123 | 1.83 | schematic |
| early phase ahead of its phase, least | at least 0.5 | ns | 0.8446 | 1.295 | 1.25 | 0.5867 | 0.8834 | schematic |
| early phase ahead of its phase, greatest | at most 1.5 | ns | 0.8496 | 1.299 | 1.256 | 0.5909 | 0.8889 | schematic |
| stage-1 loop bench, operating point against the settled transient | at most 20 | mV | 9.775 | 6.88 | 4.126 | 14.07 | 3.233 | stage 1 extracted |
| stages 2 to 6 loop bench, operating point against the settled transient | at most 20 | mV | 1.109 | 0.4657 | 6.517 | 3.48 | 5.663 | schematic |
| comparator offset sigma at the +0.125 V threshold | at most 25 | mV |  | 9.048 |  |  |  | schematic |
| comparator offset sigma at the -0.125 V threshold | at most 25 | mV |  | 8.868 |  |  |  | schematic |
| comparator offset sigma at the 0 V flash threshold | at most 25 | mV |  | 8.845 |  |  |  | schematic |
| comparator offset sigma at the -0.25 V flash threshold | at most 25 | mV |  | 11.19 |  |  |  | schematic |
| strobe to DAC select, sub-ADC | at most 3 | ns | 0.7133 | 1.102 | 1.068 | 0.4777 | 0.71 | schematic |
| overlap of any two DAC selects | at most 0 | ns | 0 | 0 | 0 | 0 | 0 | schematic |

ss_cold is ss, 1.62 V, -40 C with res and cap high; ss_hot ss, 1.62 V, 85 C; ff_cold ff, 1.98 V,
-40 C with res and cap low; ff_hot ff, 1.62 V, 85 C with res and cap low. The C2/C1 ratio of the
drawn array, from signoff/mdac1.toml, is within 0.094 % of 1 on the worse side (ff_cold), against
0.2 %. doc/crossings.md gives each block's shortest bench at the remaining crossings of the ranges
and the chain's spread over eight mismatch samples at tt and ss_cold.

The noise figure is an estimate. ngspice has no periodic noise analysis, so each stage's
amplification-phase noise comes from .noise in its closed loop, its sampled noise is kT/C of the
capacitors in the netlist, and the two are referred to the input through the stage gains (sampled
noise divided by 4^(i-1), amplification noise by 4^i).

### Chain and model

The chain converts a coherent 64-sample sine of 29 cycles (4.53 MHz) at -1 dBFS with every analog
block as transistors. Its post replays the stage codes through the correction RTL, and converts the
same input with the model, noise and mismatch off. The model takes the source at the instants at
which stage 1's ph1e fell, earlier by the sampling delay that a tracking-phase run of the extracted
stage 1 gives at that corner. A 64-sample record of an 8-bit quantizer moves by a few dB as the
tone's phase moves within a sample, so the model's SNDR over eight start phases is printed beside it.

The post fits the output codes to the source in LSB as gain times the source at the ph1e instants
less a delay, plus an offset, and takes the ideal quantizer at the fitted instants. Beside SNDR it
prints the fit's figures:

| Figure | Meaning |
|---|---|
| residual_lsb | rms of the codes less the fit. An ideal quantizer leaves 0.289 LSB, and more is analog loss |
| codes_gain | fitted gain, about 1 (a negative gain is an inverted output, which SNDR can't see) |
| codes_delay_ns | how long before ph1e's fall stage 1 holds the source, searched over +/-20 ns |

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Chain SNDR, dB | 49.00 | 48.64 | 48.92 | 48.53 | 49.09 |
| Chain SFDR, dB | 57.80 | 58.02 | 55.17 | 56.56 | 55.92 |
| Residual of the codes after the fit, LSB rms | 0.287 | 0.297 | 0.289 | 0.302 | 0.284 |
| Fitted sampling delay, ns | 0.44 | 2.67 | 1.42 | 0.21 | 0.53 |
| Ideal 8-bit quantizer at the fitted instants, dB | 49.90 | 49.45 | 48.54 | 48.24 | 49.51 |
| Model SNDR on the same input, dB | 48.88 | 48.59 | 49.10 | 48.97 | 48.60 |
| Gap between model and chain (the row at tt, at most 1.5), dB | 0.12 | 0.04 | 0.19 | 0.45 | 0.49 |
| Model SNDR over eight start phases, dB | 48.5 to 50.5 | 48.4 to 50.0 | 48.1 to 50.7 | 48.8 to 49.9 | 48.1 to 50.4 |

The residual is within 5 % of an ideal quantizer's 0.289 LSB at every corner, so the chain loses
nothing that 64 samples can show, and the SNDR's spread over the corners is the record's luck: on a
64-sample record an ideal quantizer moves by 2 dB with the sampling phase (48.24 to 49.90 dB above).
The fitted delay is the tracking network's lag, which the model's block runs measure separately
(0.42 ns at tt and 2.84 ns at ss_cold). At ff_cold one code of the 64 reads one below the fit's
value (sample 1, 0.74 LSB off), which gives the 0.302 LSB and costs 0.44 dB against the run before
the sink bias changed; the other 63 codes and every code at the other corners are the same as in
that run. Sample 1 is the first of the record, about 0.65 us after the supplies start to rise, inside stage
1's start-up of about 1 us, and whether start-up is the cause was not separated.

![Output codes and spectrum at tt](img/chain_spectrum_tt.png)

The picture is made by `python3 -m betapipe.plots RUN_FOLDER doc/img/chain_spectrum_tt.png "NAME"`
from the tt chain run of run ci.

### Linearity and long spectra, from the model

The 64-sample record is quantization-limited, so linearity and long spectra come from the model.
model_mc converts 200 dies at ss_cold and ss_hot, each with its capacitors drawn from the kit's MIM
mismatch over the units' areas and its comparator offsets from ten fixed-seed comparator samples,
through a code-density ramp of 20 samples to a code with noise on.

| Figure, 200 dies | ss_cold | ss_hot | Limit |
|---|---|---|---|
| Dies with no missing code and DNL within 0.5 LSB | 100 % | 100 % | at least 99 % |
| Worst DNL, noise on, LSB | 0.398 | 0.448 | |
| Worst DNL, the same dies with noise off, LSB | 0.250 | 0.251 | |
| Worst INL, the same dies with noise off, LSB | 0.238 | 0.243 | |
| Comparator offset sigma drawn, worst of ten samples' thresholds, mV | 11.0 | 11.3 | |

With 20 samples to a code each code's count moves in steps of 0.05 LSB, and with the noise on the
counts scatter by about one sample at each code edge, so most of the gap between the two worst
DNLs is the histogram's own scatter. With the noise off and the comparator offsets also set to
zero, the same 200 dies at ss_hot give a worst DNL of 0.15 LSB (betapipe.model.convert run by hand
on run ci's ss_hot parameters). The rest of the 0.25 LSB comes from the flash comparators' offsets,
which the redundancy does not cover. Stage 1's capacitor ratio has a sigma of about 0.07 %, which
moves the codes at its two decision points by about 0.045 LSB per sigma.

![DNL spread over 200 dies](img/model_dies_dnl.png)

The picture is made by `make plot-dies MODEL_MC_RUN=RUN_FOLDER` from the ss_hot model_mc run of run
ci.

`make linearity` and `make spectrum` run the model's long records on the nominal die with noise on
(doc/model_records.md, runs of 2026-12-23, outside CI): a ramp of 2^18 samples and two 4096-point
coherent records. They were made before stages 2 to 6 took their estimated wiring and the Miller
capacitor at k^0.75, and were not run again on this release.

| Figure | tt | ss_cold | ss_hot |
|---|---|---|---|
| Worst DNL, LSB | 0.037 | 0.038 | 0.043 |
| Worst INL, LSB | 0.060 | 0.058 | 0.064 |
| Missing codes | 0 | 0 | 0 |
| SNDR at 4.978 MHz, -1 dBFS, dB | 48.54 | 48.66 | 48.53 |
| SFDR at 4.978 MHz, -1 dBFS, dB | 68.9 | 66.6 | 66.7 |
| SNDR at 2.493 MHz, -6 dBFS, dB | 43.55 | 43.65 | 43.50 |

An ideal 8-bit quantizer gives 48.75 dB and 43.72 dB on the same two records, so the model's
records are quantization-limited too.

![DNL and INL of the nominal die at tt](img/model_linearity_tt.png)

![4096-point spectra at tt](img/model_spectrum_tt.png)

### Power

The chain's power, every supply and reference pin (each reference as the magnitude of its mean V
times I) and the 10 uA bias input at vdda, at 10 MS/s, from run ci:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Power, mW | 2.190 | 1.865 | 1.746 | 2.819 | 1.927 |
| With the sinks biased from vbn (CI on 8b11300), mW | 2.132 | 1.824 | 1.704 | 2.734 | 1.877 |

The copy of the output stage that biases the sinks (doc/notes/amp-tail-sinks.md) costs 57 uW at tt
and holds every stage's output common mode within 5 mV of vcm at every corner, where the sinks at
vbn left it 15 mV off at ff_cold. ff_cold, the only corner at 1.98 V, draws the most.

Under mismatch (`make chain_mc`, doc/crossings.md) the chain's power has a sigma of 4.4 % over eight
samples at tt (2.003 to 2.302 mW) and 6.2 % over six at ss_cold, and its SNDR a least of 48.53 dB at
tt and 47.18 dB at ss_cold.

Figures of merit at tt, from the chain's SNDR and power of run ci (`python3 -m betapipe.datasheet`):
Walden 0.95 pJ per conversion step, Schreier 142.6 dB.

The breakdown by block comes from `make power-blocks` (doc/notes/power-blocks.md), which runs every
block on the schematic from its own supply and splits each OTA by its tail and output-sink currents.
Its run on 5cc2ef4 (2026-12-24) is of this release's circuits and gives 2.175 mW in all, against
2.190 mW for the chain with stage 1 extracted.

| Block, tt, uW | OTA first stage | OTA output stage | Sub-ADC |
|---|---|---|---|
| Stage 1 | 62.1 | 475.4 | 6.5 |
| Stage 2 | 30.9 | 287.6 | 6.5 |
| Stage 3 | 18.7 | 263.1 | 6.1 |
| Stages 4 and 5, each | 18.4 | 250 | 6.2 |
| Stage 6 | 18.6 | 140.6 | 6.3 |

The flash takes 4.8 uW, the clock generator 88.1 uW, the bias with its 10 uA input 165.9 uW, and the
ladder with the references 44.1 uW. The CMFB and the switches draw nothing of their own from vdda,
since the charge that they move comes from vcm, vbo, the references and the clock lines. The OTA
output stages take 77 % of the converter, which is where the next power step has to come from.

![Stage 1 as drawn](img/mdac1_layout.png)

The layout picture is made by `make layout-plot` from build/gds/mdac1.gds: the C1/C2 array in its
ring of dummies at the top, with sump's balance plate over the top row, the switch row below it,
and the amplifier at the bottom with the averaging resistors to its left and the Miller, CMFB and
bypass capacitors to its right.

## Power-down

pd high cuts the bias mirror, parks the clock phases with ph1, ph1e and ph2e high and ph2 low, and
holds every comparator in reset. The stage codes and d keep their last values, and valid goes low
at once. In power-down ibias is shorted to vssa, so a reference current that is left on returns
through the pin at a few millivolts and draws nothing from vdda or vddd. clk may run, stop at either
level or float. pd is changed while clk is low, within 5 ns of its falling edge. valid rises again on
the fifth rising edge after pd falls, with the first sample whose codes were all taken after it
fell. The converter is accurate again after the wake-up time, so the first six samples after pd
falls are discarded at the slowest corner (five at tt). The state of every node in power-down, and
what holds it, is in doc/notes/clk-power-down.md.

The figures cover the bias, the clock generator, stages 1 and 2 with their sub-ADCs and the ladder,
after a long sleep (power_down bench, one run at each corner on beb6f39, 2026-12-24). The row holds
vdda and vddd together to 10 uA, under 1 % of the power while converting.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Supply current in power-down, vdda and vddd, uA | 0.036 | 0.0006 | 0.087 | 0.010 | 4.67 |
| of which vddd, uA | 0.027 | 0.0001 | 0.053 | 0.008 | 4.10 |
| Ladder current from vrefp to vrefn, uA | 26.8 | 24.5 | 23.2 | 31.8 | 30.1 |
| Wake-up, ns | 597 | 697 | 697 | 497 | 597 |

Entering from conversion at tt, the supply current falls from 603 uA to 13.1 uA within 0.23 us and
is 2.44 uA after 2 us (`make power-down-entry` on 30bc607). It then creeps toward the long-sleep
figure as the OTAs' first-stage outputs drift up to vdda.

## Lower sample rates

The clock generator and the comparators draw only when they switch, and every other current is a
copy of ibias, so a slower clock runs on a proportionally smaller bias. `make rates` ran the chain at
tt and ss_cold on 4c8d30e (2026-12-24, doc/rates.md), and the 10 MS/s figures are those of run ci:

| Rate, bias | Corner | SNDR, dB | SFDR, dB | Residual, LSB | Power, mW | Against 10 MS/s |
|---|---|---|---|---|---|---|
| 10 MS/s, 10 uA | tt | 49.00 | 57.80 | 0.287 | 2.190 | 100 % |
| 5 MS/s, 5 uA | tt | 49.01 | 56.55 | 0.286 | 1.276 | 58.2 % |
| 2.5 MS/s, 2.5 uA | tt | 49.41 | 58.55 | 0.273 | 0.762 | 34.8 % |
| 10 MS/s, 10 uA | ss_cold | 48.64 | 58.02 | 0.297 | 1.865 | 100 % |
| 5 MS/s, 5 uA | ss_cold | 48.86 | 58.97 | 0.291 | 1.019 | 54.6 % |
| 2.5 MS/s, 2.5 uA | ss_cold | 49.82 | 56.35 | 0.261 | 0.587 | 31.5 % |

Power falls less than the rate because the output stages draw about 34 % of their 10 uA current
on a quarter of the bias (design review RV28) and the ladder's 44 uW does not scale. The short
benches hold every 10 MS/s limit at 2.5 MS/s on 2.5 uA at every corner (the rows ending in _2m5),
with the least room in stage 1's DC gain, 60.10 dB at ff_hot. Start-up takes 10 to 11 clock periods
at any rate (4.0 to 4.4 us at 2.5 MS/s).

## Bias margin

`make bias-margin` ran the model's 200-die Monte Carlo at ss_cold and ss_hot with ibias cut in steps
(doc/bias_margin.md, 2026-12-24). The yield (no missing code, DNL within 0.5 LSB) stays at 99 % or
more at both corners down to 5 uA (99.5 % at ss_hot), a margin of 50 % below the nominal 10 uA. It
falls to 66.5 % at ss_hot at 4 uA, where stage 2 is blamed first (24 of 40 failing dies converted
again) and stage 1 next (22), because their residues no longer settle in the 46 ns amplification
phase. The transistor chain at ss_cold gives 45.65 dB at 4 uA and 36.19 dB at 3 uA, where the model
reads 3.97 dB and 9.53 dB higher, so below 5 uA the model is not a guide.

![Model yield against ibias at ss_cold and ss_hot](img/bias_margin.png)

## Known limits of this release

- Only stage 1 (mdac1) is drawn. Every other block is simulated from its schematic with the
  estimated wire loads of top/betapipe.sp.
- Power at tt is 2.19 mW. The OTAs' output stages take most of it, and their current is still set
  by M6 at l = 0.5 against the load M3 at l = 1, so it moves with threshold roll-off and mismatch.
  Three matched output stages were tried and none kept the margins
  (doc/notes/amp-output-stage-matched.md): at l = 1 stage 1 lost its main-loop margin or, with a
  larger Cc, its settling; with the loads at l = 0.5 its extracted settling, its gain at ff_hot and
  its spread under mismatch all got worse. The specification's limit is 6 mW and its stretch 3.5 mW.
- Stages 2 to 6 are simulated from their schematic, whose fingered devices carry the drain and
  source area of a single finger, more than the layout would draw (signoff/pending).
- The first samples after the supplies come up fall inside stage 1's start-up of about 1 us.
- Power-down leaves the reference ladder on, and leakage sets its current at fast, hot silicon
  (4.67 uA at ff_hot, nine tenths of it on vddd). After entry from conversion the current reaches
  that figure slowly (signoff/pending).
- valid does not wait for the analog wake-up after power-down.
- At 2.5 MS/s the converter draws 34.8 % of its 10 MS/s power at tt, not a quarter, because the
  output stages do not follow the bias (design review RV28).
- At ss_cold stage 1's tracking network lags the source by 2.8 ns at 4.53 MHz, against 0.42 ns at
  tt, because the summing-node gate has little overdrive at 1.62 V and -40 C. It costs no SNDR on
  the chain's record, since a pure delay moves no code, but it is a phase shift of about 5 degrees
  at that frequency.
- The model has no tracking bandwidth, jitter or memory between samples, and stages 2 to 6 take
  stage 1's slew rate, a rule whose error moves no code (doc/model.md). The flash comparators' noise is in neither the model nor the noise
  estimate.
