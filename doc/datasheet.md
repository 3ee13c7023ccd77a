# Betapipe datasheet

Betapipe is an 8-bit, 10 MS/s pipelined ADC for SKY130. The input is sampled directly by stage 1,
six 1.5-bit stages each resolve one effective bit and pass on twice their residue, and a 2-bit flash
ends the chain. The correction logic adds the stage codes with their one-bit overlap, so a
comparator may be off by up to a quarter of the reference (125 mV) without a code error.

We scale the stages. Stage i is built at k = 0.5^(i-1), floored at k_min = 0.405, and input pair
width, C1 and C2, Miller capacitor and first-stage current all follow k. The sizing script
(`make sizing`) derives both: the stage-1 noise at 85 C leaves room for stages 2 to 6 even with all
of them at the floor, so noise sets no lower bound and alpha takes the specification's 0.5, and
k_min is where two comparators of 12 fF and 30 fF of wiring reach a third of the sampling
capacitance. The closed-loop bandwidth of every stage therefore stays close to that of stage 1
while its power falls. The output stage of each OTA follows its own factor ko, set from the load
that the stage really drives (the next stage's capacitors, its comparators and the wiring), which
does not shrink as fast as k.

| Stage | k | ko | C1 = C2 per side, nominal | Sampling capacitance per side, tt | Sampled noise at 85 C, at its input |
|---|---|---|---|---|---|
| 1 | 1 | 1 | 200 fF | 400 fF, and 44 fF of summing-node wiring | 166 uV |
| 2 | 0.5 | 0.747 | 100 fF | 196 fF | 225 uV |
| 3 | 0.405 | 0.718 | 81 fF | 159 fF | 250 uV |
| 4 | 0.405 | 0.718 | 81 fF | 159 fF | 250 uV |
| 5 | 0.405 | 0.718 | 81 fF | 159 fF | 250 uV |
| 6 | 0.405 | 0.303 | 81 fF | 159 fF | 250 uV |

The sampling capacitance and sampled noise are those of `signoff sim signoff/betapipe.toml noise
--corner tt` at 85 C (2026-12-23), stage 1 from its extraction. The kit's MIM model has no fringe
term, so stages 2 to 6 come out about 2 % below nominal, which moves no ratio. Stage 1's sampled
noise counts its summing-node wiring: the switch leaves kT (Cs + Cp) of charge on each summing node,
all of which the amplification phase moves onto C2.

## Performance

Every figure below is from the schematic netlists with the kit's models, as stage 1 is not drawn
yet. Each names the run that made it. Runs of `signoff sim` give one bench at the named corners,
and the release figures are those of the whole `signoff run` in the README.

| Figure | tt | ss_cold | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|---|
| SNDR, 64 coherent samples, -1 dBFS, dB | 48.8 | 43.1 | 48.4 | 48.3 | 44 at tt, 41 at every corner | chain-4c |
| SFDR, dB | 53.1 | 48.8 | 56.3 | 54.7 | | chain-4c |
| Power, mW | 2.01 | 1.88 | 1.65 | 2.55 | 6 at tt, stretch 3.5 | chain-4c |
| Stage-1 OTA DC gain, dB | 68.0 | 70.9 | 66.7 | 69.3 | 60 | loops-4c |
| Stage-1 main-loop phase margin, deg | 73.6 | 79.0 | 73.9 | 74.3 | 60 | loops-4c |
| Stage-1 common-mode loops, lower margin, deg | 80.9 | 82.5 | 82.6 | 78.5 | 60 | loops-4c |
| Stages 2 to 6, worst main-loop margin, deg | 64.1 | 67.6 | 65.0 | 64.5 | 60 | loops-4c |
| Input-referred noise at 85 C, mV rms (estimate) | 0.384 | 0.363 | 0.363 | 0.412 | 0.6 | noise-4c |
| Stage-1 residue error, full-scale step, mV | 0.20 | 1.64 | 1.87 | 0.19 | 2 | step-4c |

The runs named here are these commands, run on 2026-12-22 with the netlists of this release. The
sign-off run in CI (commit 07c29bb, in the README) gave the same worst and least figures for every
row.

| Run | Command |
|---|---|
| chain-4c | `signoff sim signoff/betapipe.toml chain --corner tt,ss_cold,ss_hot,ff_cold` |
| loops-4c | `python3 -m betapipe.loops mdac1` and `python3 -m betapipe.loops stages` at each corner, with the header and netlist that signoff gives these benches |
| noise-4c | `python3 -m betapipe.noise_bench` at each corner, the same way, at 85 C |
| step-4c | `signoff sim signoff/betapipe.toml mdac1_step --corner C` for each corner C |
| offset-ss | `signoff sim signoff/betapipe.toml comparator_offset --corner ss_cold`, 50 mismatch samples |

Comparator offset sigma at 1.62 V, ss, -40 C over 50 samples (offset-ss) is 11.7 mV at the +0.25 V
threshold, and 10.6, 10.5, 9.4 and 13.0 mV at +0.125, 0, -0.125 and -0.25 V, against 25 mV.

The noise figure is an estimate. ngspice has no periodic noise analysis, so each stage's
amplification-phase noise comes from .noise in its closed loop, its sampled noise is kT/C of the
capacitors in the netlist, and the two are referred to the input through the stage gains (sampled
noise divided by 4^(i-1), amplification noise by 4^i).

![Output codes and spectrum at tt](img/chain_spectrum_tt.png)

The plot is made by `python3 -m betapipe.plots RUN_FOLDER doc/img/chain_spectrum_tt.png "NAME"`
from the tt run of chain-4c.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vinp, vinn | in | Analog input, 0.8 V +/- 0.25 V on each side |
| vrefp, vrefn | in | References, 1.05 V and 0.55 V, decoupled on chip by 9.8 pF each |
| vcm | in | Common mode, 0.8 V, decoupled on chip by 9.8 pF |
| ibias | in | 10 uA bias current, sunk by the IP |
| clk | in | Sample clock, 10 MHz, 1.8 V CMOS. Stage 1 samples on its rising edge |
| b1_1 b1_0 to b6_1 b6_0 | out | Raw stage codes (00, 01 or 10), to the correction logic |
| bf_1 bf_0 | out | Flash code |
| vdda, vssa | supply | Analog supply, 1.62 V to 1.98 V |
| vddd, vssd | supply | Clock generator, comparators and decoders |

The correction logic (rtl/betapipe_correct.sv) takes clk, rst_n and the stage codes and gives d[7:0]
and valid. Odd-stage and flash codes are captured on clk's falling edge and even-stage codes on the
rising edge, and d holds the sample taken at rising edge k from rising edge k+4 on.

## Timing

| Interval | Value at tt | Range over corners | Run |
|---|---|---|---|
| Non-overlap of ph1 and ph2 | 1.61 ns | 1.11 ns (ff_cold) to 2.59 ns (ss_cold) | clockgen_timing at each corner |
| Early phase ahead of its phase | 0.82 ns | 0.57 ns to 1.27 ns | clockgen_timing at each corner |
| Strobe to DAC select | 0.64 ns | 0.43 ns to 0.97 ns | subadc_timing at each corner |
| Latency, clk rising edges | 4 | | logic |

## Known limits of this release

- Only stage 1 (mdac1) is drawn. Every other block is simulated from its schematic with the
  estimated wire loads of top/betapipe.sp.
- Power at tt is 2.30 mW, about 0.3 mW above the 2.0 mW that the first cut drew. The scaling floor
  rose from k = 0.3 to 0.405, where two comparators and the wiring reach a third of a stage's
  sampling capacitance, and the output stages follow their real loads (ko up to 0.747), so stages
  2 to 6 draw more than before. The specification's limit is 6 mW and its stretch 3.5 mW.
- The extracted stage 1 draws 11 % less than its schematic at tt, because its load and output-source
  fingers differ in width (doc/notes/lay-mdac1.md). The figures above are the extracted ones.
- The model rows wait for the real-number model, which is not built yet.
