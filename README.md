# Betapipe

Betapipe is an 8-bit, 10 MS/s pipelined ADC hard IP for SKY130. It runs from 1.8 V (1.62 V to
1.98 V, -40 C to 85 C) and converts a 1.0 Vpp differential input about a 0.8 V common mode against
references of 1.05 V and 0.55 V. Six 1.5-bit stages and a 2-bit flash make the codes, and the
correction logic adds them with their one-bit overlap. The stages are scaled: stage i is built at
k = 0.5^(i-1), floored at 0.299 where two comparators and the wiring reach a third of its sampling
capacitance, so input pair, sampling capacitors and first-stage current shrink with k along the
pipeline, the Miller capacitor with k^0.75, and each output stage is sized by ko for the load it
really drives and the crossover its stage needs. Stage 1 is
drawn (layout/mdac1.tcl), and every bench that uses it simulates its extracted netlist.

Two modes serve a burst receiver. The pd pin (1.8 V logic, active high) puts the converter to
sleep between bursts: it cuts the bias mirror, parks the clock phases and holds the codes, with
valid low. And since every current in the converter is a copy of ibias, a lower sample rate runs
on a proportionally smaller bias, checked at 5 MS/s on 5 uA and at 2.5 MS/s on 2.5 uA.

```
            vrefp vrefn vcm        ibias             clk
              |     |    |           |                |
           +--+-----+----+--+     +--+---+       +----+-----+
           |  ladder, decaps |     | bias |       | clockgen |  ph1, ph2, early phases
           +-------+---------+     +--+---+       +----+-----+
                   | t2..t6           | vb*, vcmi      |
 vinp,vinn  +------+--+   +--------+  |  +--------+    |  +--------+
 ---------->| stage 1 |-->| stage 2|--+->| ...    |--->| stage 6|--> flash2
            | mdac1   |   | mdac   |     | k      |    | k      |      |
            | subadc  |   | k 0.5  |     | 0.299  |    | 0.299  |      |
            +----+----+   +---+----+     +---+----+    +---+----+      |
                 b1           b2             b3..b5        b6          bf
                 +------------+---------------+------------+-----------+
                                     |
                           betapipe_correct (RTL)  --> d[7:0], valid
```

## Results

The table below is spec/table.md of the sign-off run in CI (`bash .ci/run` on a clean clone of
commit 973bf60, 2026-12-24, 45 minutes (2,730 s) on 8 cores with an empty HOME, 285 CPU-minutes),
with the C2/C1 row of signoff/mdac1.toml added at its end. For its last 7 minutes, in the planted
faults, the eight chains of `make chain_mc` ran beside it. Both configurations gave SIGNOFF PASS.
signoff/mdac1.toml: DRC clean in both decks, LVS matched, its layout fault caught.
signoff/betapipe.toml: every row met and its three faults caught (a halved Miller capacitor, an
unscaled C2 unit that the model's Monte Carlo must catch, and an early stage-3 code in the logic).
signoff/pending holds no signoff item. It lists the output stages set by matched devices (design
review RV19), CI's fit on 2 cores, and two finds on finger geometry. Power is 2.19 mW at tt, of
which 57 uW is the copy of the output stage that biases the output sinks and holds every stage's
output common mode within 5 mV of vcm. Beside SNDR the chain's post prints the rms residual of its
codes after a fit of gain, offset and sampling delay: 0.284 to 0.302 LSB over the five corners,
against 0.289 LSB for an ideal 8-bit quantizer (doc/datasheet.md).

Stage 1 (mdac1) is drawn, and every row whose bench uses it (the chain, the stage-1 loop, step and
noise benches, and the block runs that give the model its parameters) simulates its extracted
netlist, with every other block from its schematic. signoff's Status column says "on the
schematic" for those rows too, since the rest of the converter is a schematic, so the last column
says which netlists each row used. The model rows come from the real-number model (doc/model.md),
and the logic rows from the RTL in Icarus and the routed netlist of the stock flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| SNDR, transistor chain, typical | at least 44 | 49 | dB | tt | 49 | 49 | met on the schematic | stage 1 extracted |
| SNDR, transistor chain, every corner | at least 41 | 48.526 | dB | ff_cold | 48.526 | 49.088 | met on the schematic | stage 1 extracted |
| stage-1 opamp DC gain | at least 60 | 67.245 | dB | ff_hot | 67.245 | 73.488 | met on the schematic | stage 1 extracted |
| stage-1 main loop phase margin | at least 60 | 66.55 | deg | ff_hot | 66.55 | 80.933 | met on the schematic | stage 1 extracted |
| stage-1 CMFB loop phase margin | at least 60 | 86.025 | deg | ff_hot | 86.025 | 92.805 | met on the schematic | stage 1 extracted |
| worst main loop phase margin, stages 2 to 6 | at least 60 | 69.012 | deg | ff_hot | 69.012 | 77.502 | met on the schematic | schematic |
| worst CMFB loop phase margin, stages 2 to 6 | at least 60 | 73.49 | deg | ff_cold | 73.49 | 77.579 | met on the schematic | schematic |
| stage-1 residue error at the end of the amplification phase | at most 2 | 0.1963 | mV | ss_hot | 0.0772 | 0.1963 | met on the schematic | stage 1 extracted |
| comparator offset sigma | at most 25 | 10.169 | mV | ss_cold, sigma of 50 samples | 10.169 | 10.169 | met on the schematic | schematic |
| input-referred thermal noise, rms, estimate | at most 0.6 | 0.45006 | mV | ff_cold temp=85 | 0.39719 | 0.45006 | met on the schematic | stage 1 extracted |
| power at 10 MS/s | at most 6 | 2.19 | mW | tt | 2.19 | 2.19 | met on the schematic | stage 1 extracted |
| power at 10 MS/s, stretch | at most 3.5 | 2.19 | mW | tt | 2.19 | 2.19 | met on the schematic (stretch) | stage 1 extracted |
| model dies with no missing code and DNL within 0.5 LSB, 200 dies | at least 99 | 100 | % | ss_cold | 100 | 100 | met on the schematic | model, from block runs with stage 1 extracted |
| model SNDR, noise off, against the transistor chain, magnitude of the difference | at most 1.5 | 0.1153 | dB | tt | 0.1153 | 0.1153 | met on the schematic | model and chain, stage 1 extracted |
| self-checking bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and model |
| reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and model |
| worst setup slack over the slow and fast corners, 5% derate | at least 0 | 42.916 | ns | tt | 42.916 | 42.916 | met | routed logic |
| worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.145 | ns | tt | 0.145 | 0.145 | met | routed logic |
| routing violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met | routed logic |
| non-overlap between ph1 and ph2, least | at least 1 | 1.1126 | ns | ff_cold | 1.1126 | 2.4484 | met on the schematic | schematic |
| non-overlap between ph1 and ph2, greatest | at most 3 | 2.4726 | ns | ss_hot | 1.1226 | 2.4726 | met on the schematic | schematic |
| early phase ahead of its phase, least | at least 0.5 | 0.58671 | ns | ff_cold | 0.58671 | 1.2946 | met on the schematic | schematic |
| early phase ahead of its phase, greatest | at most 1.5 | 1.2994 | ns | ss_cold | 0.5909 | 1.2994 | met on the schematic | schematic |
| stage-1 loop bench, operating point against the settled transient | at most 20 | 14.075 | mV | ff_cold | 3.2334 | 14.075 | met on the schematic | stage 1 extracted |
| stages 2 to 6 loop bench, operating point against the settled transient | at most 20 | 6.5175 | mV | ss_hot | 0.46571 | 6.5175 | met on the schematic | schematic |
| comparator offset sigma at the +0.125 V threshold | at most 25 | 9.0475 | mV | ss_cold, sigma of 50 samples | 9.0475 | 9.0475 | met on the schematic | schematic |
| comparator offset sigma at the -0.125 V threshold | at most 25 | 8.8683 | mV | ss_cold, sigma of 50 samples | 8.8683 | 8.8683 | met on the schematic | schematic |
| comparator offset sigma at the 0 V flash threshold | at most 25 | 8.8449 | mV | ss_cold, sigma of 50 samples | 8.8449 | 8.8449 | met on the schematic | schematic |
| comparator offset sigma at the -0.25 V flash threshold | at most 25 | 11.193 | mV | ss_cold, sigma of 50 samples | 11.193 | 11.193 | met on the schematic | schematic |
| strobe to DAC select, sub-ADC | at most 3 | 1.1017 | ns | ss_cold | 0.47774 | 1.1017 | met on the schematic | schematic |
| overlap of any two DAC selects | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic | schematic |
| C2/C1 of the drawn array against 1, worse side | at most 0.2 | 0.094146 | % | ff_cold | 0.06781 | 0.094146 | met | stage 1 extracted |

The datasheet (doc/datasheet.md) gives every row at every corner, and the model's linearity and
long spectra.

The rows of the power-down pin and of the rate-scaled bias came after that run, and are not in its
table. Their figures come from their own runs on this release's commits, each named in its record:

| Row | Limit | Worst | Where | Record |
|---|---|---|---|---|
| supply current in power-down, bias, clock generator, stages 1 and 2 and ladder | at most 10 uA | 4.67 uA (0.036 uA at tt) | ff_hot | doc/notes/clk-power-down.md, power_down on beb6f39 |
| wake-up, pd falling to the bias lines within 1 % and stage 1's residue within 2 mV | at most 2 us | 0.697 us | ss_cold, ss_hot | the same |
| residue_settling_2m5 to stages_op_check_2m5, the 10 MS/s rows at 2.5 MS/s on 2.5 uA | the 10 MS/s limits | all met, least margin stage-1 DC gain 60.10 dB | ff_hot | doc/rates.md, on a7920d0 |
| clock_nonoverlap_min_2m5 to clock_early_lead_max_2m5, the clock generator at 2.5 MS/s | the 10 MS/s limits | all met, within 1 ps of 10 MS/s | every corner | doc/rates.md, on a7920d0 |

At 2.5 MS/s on 2.5 uA the chain gives 49.41 dB at tt and 49.82 dB at ss_cold, and draws 0.762 mW
at tt, 34.8 % of its 10 MS/s power, where a third was the aim: the output stages do not follow the
bias (design review RV28, on signoff/pending). The model's 200-die yield stays at 99 % or more at
both slow corners down to 5 uA of ibias, a bias margin of 50 %, and stage 2 is blamed first below
it (doc/bias_margin.md). Below 5 uA the model reads high against the transistor chain, so that margin
holds on the model alone.

## Use

Two commands set it up and run it, from a clone with the tools below installed:

```
make convert     # the converter at typical: SNDR, SFDR and power of the transistor chain, and the model beside it
make test        # known-answer tests, then signoff run on every configuration, then signoff/pending
```

`make convert` draws stage 1 if its layout is missing or older than the layout script, runs the
chain bench at tt alone and ends with status 0 when its rows are met. It was last timed as a make target
on 2026-12-23 (51 min 53 s on a fresh clone of 0deaaba beside a CI run), on an earlier design. The
same bench at tt in CI on 973bf60 took 29 min 25 s with its post (17 min 0 s in ngspice), with the
other four corners beside it, and gave SNDR 49.00 dB, power 2.19 mW and the model 0.12 dB from the
chain. The chain's post converts the same input with the real-number model, after the block
runs that give the model its parameters at that corner, and prints model_gap_db beside the chain's
SNDR.

`make sizing` prints the sizing script's derivation of alpha and k_min and its tables, and exits
non-zero while one of its own checks is unmet. It takes its noise figures from the noise bench on
the extracted stage 1 at ff, 85 C, and runs in about 2 minutes. `make layout` draws stage 1 into
build/gds/mdac1.gds and `make layout-plot` draws doc/img/mdac1_layout.png from it. Longer runs stay
outside CI, and their results are recorded with their runs:

| Target | Run | Record |
|---|---|---|
| `make crossings` | each block's shortest bench at the crossings of the ranges that the corners leave out | doc/crossings.md |
| `make chain_mc` | the chain with eight fixed-seed mismatch samples at tt and ss_cold | doc/crossings.md |
| `make model_mc` | the model's 200-die Monte Carlo at ss_cold and ss_hot, as in CI, for `make plot-dies` | doc/datasheet.md |
| `make linearity` | the model's code-density DNL and INL, 2^18 samples, at tt, ss_cold and ss_hot | doc/model_records.md |
| `make spectrum` | the model's 4096-point spectra at -1 dBFS near Nyquist and -6 dBFS near fs/4 | doc/model_records.md |
| `make power-blocks` | every block's power at tt, each OTA split into first stage and output stage, on the schematic | doc/notes/power-blocks.md |
| `make rates` | the chain at 5 MS/s on 5 uA and at 2.5 MS/s on 2.5 uA, at tt and ss_cold, four chains side by side (about 31 minutes) | doc/rates.md |
| `make bias-margin`, `make bias-chain` | model_mc at ss_cold and ss_hot with ibias cut from 10 to 3 uA, naming the stage behind each failing die, and the chain at ss_cold at 4 and 3 uA | doc/bias_margin.md |
| `make power-down-entry` | the supply current as the converter enters power-down from conversion, at tt | doc/notes/clk-power-down.md |
| `make plots`, `make plot-dies`, `make plot-bias` | the datasheet's pictures of those records, of model_mc's 200 dies and of the yield against ibias | doc/img/ |

CI runs `bash .ci/run`, which installs what is missing and runs `make test`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every transistor bench, with the KLU solver except for .noise and the model's swing sweep |
| SKY130 kit (sky130A under PDK_ROOT) | device models, standard cells for the flow |
| signoff | the project's sign-off: runs the benches over corners and mismatch and holds each figure to the specification's limits; only its last line SIGNOFF PASS is signed off |
| Icarus Verilog 13 | the correction RTL, its benches, the chain's code replay and the real-number model |
| Magic 8.3 | draws stage 1 from layout/mdac1.tcl with the kit's device generators; signoff's DRC and extraction |
| netgen | signoff's LVS |
| KLayout | signoff's DRC deck and the layout picture |
| OpenROAD-flow-scripts | the correction logic through the stock sky130hd flow |
| Python 3 with numpy, pytest and matplotlib | measurement code, its tests and the datasheet's pictures |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file: ota, sccmfb, mdac, mdac1, comparator, subadc, flash2, ladder, clockgen, bias |
| layout/ | the stage-1 layout script, its C2/C1 bench and the picture's generator |
| top/ | the stage, pipeline and top levels with estimated wire loads |
| benches/ | ngspice decks and the commands around them |
| betapipe/ | sizing, measurement (SNDR, DNL, noise), bench scripts, the block runs that feed the model, and plots |
| rtl/ | correction logic and its benches |
| model/ | the real-number model of the pipeline and its conversion testbench (doc/model.md) |
| flow/ | the stock OpenROAD flow on the correction logic |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/ | datasheet, design review and design notes |
| tests/ | known-answer tests, cases and planted faults |
