# Residue error of the step bench and start-up

mdac1_step reads the residue when stage 2's early phase falls for the fifth and sixth time, about 400 ns and 500 ns after the start, and compares it with a run whose clock is ten times slower. The supplies and the bias current ramp for the first 100 ns, so both samples fall inside start-up. A scratch copy of the step deck that saved more nodes and ran 16 cycles showed what the bench's error was made of at ss_hot with the old design:

| | value |
|---|---|
| output common mode at the first sample | 1.17 V (0.82 V settled) |
| vcmi at the first sample | 0.76 V (0.97 V settled) |
| residue, first sample, fast clock | 481.83 mV |
| residue, settled, fast clock | 479.27 mV |
| residue, first sample, slow clock | 479.95 mV |

The OTA itself settled to about 0.7 mV of the slow run. The rest was start-up. The output common mode sat near vdda until the bias was up, the switched-capacitor CMFB then removed only half of the sense error each cycle, and at 1.2 V of output common mode M6 is close to triode.

## What was slow

| Node | Cause | Fix |
|---|---|---|
| vbn | 10 uA charging the tail gates (128 um2 at k = 1) and 0.2 pF | tail at 18k / 2 um, a quarter of the gate area |
| vcmi | 10 uA through a 107-square resistor into 1.6 pF, and summing-node charge every phase | transistor replica, 20 uA, 0.8 pF |
| vbnc | its pull-down was a tail replica with its gate on vcmi, so vbnc sat near vdda until vcmi was up and then fell slowly | the vbnc branch returns through the vcmi branch's tail replica |
| output common mode | refresh and sense caps equal | refresh caps 80 fF, sense caps 40 fF at ko = 1, so two thirds of the error goes each cycle |

The vbnc failure was found after the first replica: at ss_cold vbnc was still 1.43 V at the first sample against 1.12 V settled, which pushed M1C into triode, and the bench read 4.56 mV. Sharing XMRT lets the vbnc branch borrow the vcmi branch's current while it comes down.

## Results

`signoff sim signoff/betapipe.toml mdac1_step --corner CORNER --out build/sim/NAME`, settle_error_mv:

| Corner | before | after |
|---|---|---|
| tt | 0.20 | 0.10 |
| ss_cold | 1.64 | 0.86 |
| ss_hot | 1.87 | 0.48 |
| ff_cold | 0.19 | 0.02 |
| ff_hot | | 0.27 |

The "before" figures are the sign-off run's, which did not run ff_hot. At ss_cold the output common mode is still 0.2 V high at the first sample, and that is most of the 0.86 mV. In the scratch run at ss_cold the settled fast-clock residue lies within 0.14 mV of the slow run.

`signoff sim signoff/betapipe.toml noise --corner ss_hot` gives 0.417 mV of input-referred noise (stage 1 alone 330 uV), against 0.363 mV before and the specification's 0.6 mV.

The bench has since moved to steady state, and the refresh caps and the vcmi replica were set again from it (see Stage-1 residue in steady state and start-up).
