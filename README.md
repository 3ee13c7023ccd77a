# Betapipe

Betapipe is an 8-bit, 10 MS/s pipelined ADC hard IP for SKY130. It runs from 1.8 V (1.62 V to
1.98 V, -40 C to 85 C) and converts a 1.0 Vpp differential input about a 0.8 V common mode against
references of 1.05 V and 0.55 V. Six 1.5-bit stages and a 2-bit flash make the codes, and the
correction logic adds them with their one-bit overlap. The stages are scaled: stage i is built at
k = 0.6^(i-1), floored at 0.3, so input pair, sampling capacitors, Miller capacitor and first-stage
current shrink along the pipeline while each output stage is sized for the load it really drives.

```
            vrefp vrefn vcm        ibias             clk
              |     |    |           |                |
           +--+-----+----+--+     +--+---+       +----+-----+
           |  ladder, decaps |     | bias |       | clockgen |  ph1, ph2, early phases
           +-------+---------+     +--+---+       +----+-----+
                   | t2..t6           | vb*, vcmi      |
 vinp,vinn  +------+--+   +--------+  |  +--------+    |  +--------+
 ---------->| stage 1 |-->| stage 2|--+->| ...    |--->| stage 6|--> flash2
            | mdac1   |   | mdac   |     | k 0.36 |    | k 0.3  |      |
            | subadc  |   | subadc |     | to 0.3 |    | subadc |      |
            +----+----+   +---+----+     +---+----+    +---+----+      |
                 b1           b2             b3..b5        b6          bf
                 +------------+---------------+------------+-----------+
                                     |
                           betapipe_correct (RTL)  --> d[7:0], valid
```

## Results

The table is the sign-off run's own (spec/table.md of `signoff run signoff/betapipe.toml`), and
every figure in it is from the schematic netlists, as stage 1 is not drawn yet. What is not met
yet, and why, is listed in signoff/pending.

RESULTS_TABLE

## Use

Two commands set it up and run it, from a clone with the tools below installed:

```
make convert     # the converter at typical: SNDR, SFDR and power of the transistor chain
make test        # known-answer tests, then signoff run on every configuration, then signoff/pending
```

`make sizing` prints the sizing script's tables. CI runs `bash .ci/run`, which installs what is
missing and runs `make test`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 | every transistor bench |
| SKY130 kit (sky130A under PDK_ROOT) | device models, standard cells for the flow |
| signoff | the project's sign-off: runs the benches over corners and mismatch and holds each figure to the specification's limits; only its last line SIGNOFF PASS is signed off |
| Icarus Verilog 13 | the correction RTL, its benches and the chain's code replay |
| OpenROAD-flow-scripts | the correction logic through the stock sky130hd flow |
| Python 3 with numpy and pytest | measurement code and its tests |

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file: ota, sccmfb, mdac, mdac1, comparator, subadc, flash2, ladder, clockgen, bias |
| top/ | the stage, pipeline and top levels with estimated wire loads |
| benches/ | ngspice decks and the commands around them |
| betapipe/ | sizing, measurement (SNDR, DNL, noise) and bench scripts |
| rtl/ | correction logic and its benches |
| flow/ | the stock OpenROAD flow on the correction logic |
| signoff/ | sign-off configuration, the locked limits and the list of open items |
| doc/ | datasheet, design review and design notes |
| tests/ | known-answer tests, cases and planted faults |
