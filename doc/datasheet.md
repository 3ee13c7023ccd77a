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

Every figure below is from the sign-off run in CI on commit 6c70e4f (2026-12-23), run "ci", whose
table the README gives. Stage 1 is simulated from its extracted layout wherever a bench uses it
(chain, stage-1 loop, step and noise); every other block from its schematic with the kit's models
and estimated wire loads.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Netlist |
|---|---|---|---|---|---|---|---|
| SNDR, 64 coherent samples, -1 dBFS, dB | 49.1 | 48.9 | 48.9 | 48.5 | 49.1 | 44 at tt, 41 at every corner | stage 1 extracted |
| SFDR, dB | 57.2 | 57.7 | 56.2 | 56.6 | 57.8 | | stage 1 extracted |
| Power, mW | 2.30 | 2.00 | 1.87 | 2.91 | 1.98 | 6 at tt, stretch 3.5 | stage 1 extracted |
| Stage-1 OTA DC gain, dB | 72.9 | 74.0 | 72.1 | 73.6 | 67.3 | 60 | stage 1 extracted |
| Stage-1 main-loop phase margin, deg | 77.0 | 84.5 | 78.4 | 77.4 | 68.0 | 60 | stage 1 extracted |
| Stage-1 common-mode loops, lower margin, deg | 90.2 | 90.6 | 91.7 | 87.3 | 85.3 | 60 | stage 1 extracted |
| Stages 2 to 6, worst main-loop margin, deg | 76.4 | 82.9 | 76.2 | 78.5 | 69.1 | 60 | schematic |
| Stages 2 to 6, worst common-mode margin, deg | 77.8 | 78.7 | 78.8 | 75.8 | 74.0 | 60 | schematic |
| Input-referred noise at 85 C, mV rms (estimate) | 0.425 | 0.409 | 0.409 | 0.451 | 0.448 | 0.6 | stage 1 extracted |
| Stage-1 residue error, full-scale step, mV | 0.14 | 0.32 | 0.60 | 0.27 | 0.20 | 2 | stage 1 extracted |
| C2/C1 of the drawn array against 1, worse side, % | 0.079 | 0.068 | | 0.094 | | 0.2 | stage 1 extracted |

ss_cold is ss, 1.62 V, -40 C with res and cap high; ss_hot ss, 1.62 V, 85 C; ff_cold ff, 1.98 V,
-40 C with res and cap low; ff_hot ff, 1.62 V, 85 C with res and cap low. Power at tt and the C2/C1
row (from signoff/mdac1.toml at tt, ss_cold and ff_cold) are rows of the run; power at the other
corners is printed by the same chain runs. doc/crossings.md gives each block's shortest bench at
the remaining crossings of the ranges and the chain's spread over eight mismatch samples at tt and
ss_cold.

Comparator offset sigma at 1.62 V, ss, -40 C over 50 samples (run ci) is 11.7 mV at the +0.25 V
threshold, and 10.6, 10.5, 9.4 and 13.0 mV at +0.125, 0, -0.125 and -0.25 V, against 25 mV.

The noise figure is an estimate. ngspice has no periodic noise analysis, so each stage's
amplification-phase noise comes from .noise in its closed loop, its sampled noise is kT/C of the
capacitors in the netlist, and the two are referred to the input through the stage gains (sampled
noise divided by 4^(i-1), amplification noise by 4^i).

![Output codes and spectrum at tt](img/chain_spectrum_tt.png)

The plot is made by `python3 -m betapipe.plots RUN_FOLDER doc/img/chain_spectrum_tt.png "NAME"`
(which needs matplotlib) from the tt chain run of run ci, stage 1 extracted.

![Stage 1 as drawn](img/mdac1_layout.png)

The layout picture is made by `make layout-plot` from build/gds/mdac1.gds, the GDS of run ci's
commit: the C1/C2 array in its ring of dummies at the top, with sump's balance plate over the top
row, the switch row below it, and the amplifier at the bottom with the averaging resistors to its
left and the Miller, CMFB and bypass capacitors to its right.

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
| Non-overlap of ph1 and ph2 | 1.63 ns | 1.12 ns (ff_cold) to 2.48 ns (ss_hot) | ci, clockgen_timing |
| Early phase ahead of its phase | 0.85 ns | 0.59 ns (ff_cold) to 1.30 ns (ss_cold) | ci, clockgen_timing |
| Strobe to DAC select | 0.64 ns | 0.43 ns (ff_cold) to 0.97 ns (ss_hot) | ci, subadc_timing |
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
