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
commit 1b8a886, 2026-12-24, 37 minutes (2,197 s) on 8 cores with an empty HOME, with `make
crossings` and `make power-blocks` running beside it), with the C2/C1 row of signoff/mdac1.toml
added at its end. Both configurations gave SIGNOFF PASS. signoff/mdac1.toml: DRC clean in both
decks, LVS matched, its layout fault caught. signoff/betapipe.toml: every row met and its three
faults caught (a halved Miller capacitor, an unscaled C2 unit that the model's Monte Carlo must
catch, and an early stage-3 code in the logic). signoff/pending holds no signoff item, and one
part not yet built: the output stages set by matched devices (design review RV19). Three matched
output stages were tried and none kept the margins (doc/notes/amp-output-stage-matched.md); the
power came down instead by the Miller capacitor of stages 2 to 6, which now follows k^0.75, from
2.61 mW to 2.29 mW at tt, with the chain's SNDR the same at tt, ss_hot and ff_hot, 0.04 dB lower
at ss_cold (one code of one sample) and 0.41 dB higher at ff_cold.

Stage 1 (mdac1) is drawn, and every row whose bench uses it (the chain, the stage-1 loop, step and
noise benches, and the block runs that give the model its parameters) simulates its extracted
netlist, with every other block from its schematic. signoff's Status column says "on the
schematic" for those rows too, since the rest of the converter is a schematic, so the last column
says which netlists each row used. The model rows come from the real-number model (doc/model.md),
and the logic rows from the RTL in Icarus and the routed netlist of the stock flow.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| SNDR, transistor chain, typical | at least 44 | 49.344 | dB | tt | 49.344 | 49.344 | met on the schematic | stage 1 extracted |
| SNDR, transistor chain, every corner | at least 41 | 48.884 | dB | ss_cold | 48.884 | 49.344 | met on the schematic | stage 1 extracted |
| stage-1 opamp DC gain | at least 60 | 67.346 | dB | ff_hot | 67.346 | 73.953 | met on the schematic | stage 1 extracted |
| stage-1 main loop phase margin | at least 60 | 66.088 | deg | ff_hot | 66.088 | 82.038 | met on the schematic | stage 1 extracted |
| stage-1 CMFB loop phase margin | at least 60 | 85.453 | deg | ff_hot | 85.453 | 91.962 | met on the schematic | stage 1 extracted |
| worst main loop phase margin, stages 2 to 6 | at least 60 | 70.378 | deg | ff_hot | 70.378 | 81.084 | met on the schematic | schematic |
| worst CMFB loop phase margin, stages 2 to 6 | at least 60 | 72.254 | deg | ff_hot | 72.254 | 78.195 | met on the schematic | schematic |
| stage-1 residue error at the end of the amplification phase | at most 2 | 0.7585 | mV | ss_cold | 0.1468 | 0.7585 | met on the schematic | stage 1 extracted |
| comparator offset sigma | at most 25 | 11.721 | mV | ss_cold, sigma of 50 samples | 11.721 | 11.721 | met on the schematic | schematic |
| input-referred thermal noise, rms, estimate | at most 0.6 | 0.43489 | mV | ff_cold temp=85 | 0.38795 | 0.43489 | met on the schematic | stage 1 extracted |
| power at 10 MS/s | at most 6 | 2.2944 | mW | tt | 2.2944 | 2.2944 | met on the schematic | stage 1 extracted |
| power at 10 MS/s, stretch | at most 3.5 | 2.2944 | mW | tt | 2.2944 | 2.2944 | met on the schematic (stretch) | stage 1 extracted |
| model dies with no missing code and DNL within 0.5 LSB, 200 dies | at least 99 | 100 | % | ss_cold | 100 | 100 | met on the schematic | model, from block runs with stage 1 extracted |
| model SNDR, noise off, against the transistor chain, magnitude of the difference | at most 1.5 | 0.4594 | dB | tt | 0.4594 | 0.4594 | met on the schematic | model and chain, stage 1 extracted |
| self-checking bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and model |
| reset test in Icarus, outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met | RTL and model |
| worst setup slack over the slow and fast corners, 5% derate | at least 0 | 42.916 | ns | tt | 42.916 | 42.916 | met | routed logic |
| worst hold slack over the slow and fast corners, 5% derate | at least 0 | 0.145 | ns | tt | 0.145 | 0.145 | met | routed logic |
| routing violations after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met | routed logic |
| non-overlap between ph1 and ph2, least | at least 1 | 1.1152 | ns | ff_cold | 1.1152 | 2.4542 | met on the schematic | schematic |
| non-overlap between ph1 and ph2, greatest | at most 3 | 2.4781 | ns | ss_hot | 1.1252 | 2.4781 | met on the schematic | schematic |
| early phase ahead of its phase, least | at least 0.5 | 0.58795 | ns | ff_cold | 0.58795 | 1.2959 | met on the schematic | schematic |
| early phase ahead of its phase, greatest | at most 1.5 | 1.3007 | ns | ss_cold | 0.59191 | 1.3007 | met on the schematic | schematic |
| stage-1 loop bench, operating point against the settled transient | at most 20 | 12.746 | mV | ff_cold | 3.8603 | 12.746 | met on the schematic | stage 1 extracted |
| stages 2 to 6 loop bench, operating point against the settled transient | at most 20 | 6.6821 | mV | ss_hot | 0.66235 | 6.6821 | met on the schematic | schematic |
| comparator offset sigma at the +0.125 V threshold | at most 25 | 10.584 | mV | ss_cold, sigma of 50 samples | 10.584 | 10.584 | met on the schematic | schematic |
| comparator offset sigma at the -0.125 V threshold | at most 25 | 9.3827 | mV | ss_cold, sigma of 50 samples | 9.3827 | 9.3827 | met on the schematic | schematic |
| comparator offset sigma at the 0 V flash threshold | at most 25 | 10.457 | mV | ss_cold, sigma of 50 samples | 10.457 | 10.457 | met on the schematic | schematic |
| comparator offset sigma at the -0.25 V flash threshold | at most 25 | 13.052 | mV | ss_cold, sigma of 50 samples | 13.052 | 13.052 | met on the schematic | schematic |
| strobe to DAC select, sub-ADC | at most 3 | 0.97013 | ns | ss_hot | 0.42825 | 0.97013 | met on the schematic | schematic |
| overlap of any two DAC selects | at most 0 | 0 | ns | tt | 0 | 0 | met on the schematic | schematic |
| C2/C1 of the drawn array against 1, worse side | at most 0.2 | 0.094078 | % | ff_cold | 0.067802 | 0.094078 | met | stage 1 extracted |

The datasheet (doc/datasheet.md) gives every row at every corner, and the model's linearity and
long spectra.

## Use

Two commands set it up and run it, from a clone with the tools below installed:

```
make convert     # the converter at typical: SNDR, SFDR and power of the transistor chain, and the model beside it
make test        # known-answer tests, then signoff run on every configuration, then signoff/pending
```

`make convert` draws stage 1 if its layout is missing or older than the layout script, runs the
chain bench at tt alone and ends with status 0 when its rows are met. On 2026-12-23 on a fresh clone
of commit 0deaaba with an empty HOME it took 51 min 53 s and ended with status 0, with SNDR
49.34 dB, power 2.61 mW and the model 0.46 dB from the chain, while CI ran beside it on the same 8
cores. That run was made before stages 2 to 6 took the Miller capacitor at k^0.75, and `make
convert` was not timed again since; CI's tt chain of 1b8a886 gives the same SNDR at 2.29 mW.
The chain's post converts the same input with the real-number model, after the block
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
| `make plots`, `make plot-dies` | the datasheet's pictures of those records and of model_mc's 200 dies | doc/img/ |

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
