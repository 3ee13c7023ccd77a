# Noise bench

`python3 -m betapipe.noise_bench` estimates the converter's input-referred thermal noise at 85 C. ngspice has no periodic noise analysis and its devices are silent in transient, so the figure is an estimate built from .noise and kT/C. The bench runs the clocked transient of the loop benches on all six stages at once, then the static amplification-phase deck with the same .nodeset and DC closure, and fails if the operating point lies more than 20 mV from the transient.

In the static deck the closure resistors are made noiseless (noisy=0), because they stand in for charge held on the capacitors. Each stage's differential output noise is swept from 10 kHz to 10 GHz and integrated. The next stage samples that output through its own switches, a network of 1 GHz to 2 GHz bandwidth, so the whole closed-loop spectrum counts. The sampled noise is kT/C differential on C1 + C2 of one side, which the bench copies from the cell in the netlist onto an AC source and measures at the corner, so the kit's capacitor corner is included. Sampled noise is divided by 4^(i-1) and amplification noise by 4^i. A lone res_high_po fed by an ideal current source checks that the kit's poly resistor gives 4kTR in .noise.

| Figure | Meaning |
|---|---|
| input_noise_mv | input-referred rms noise of stages 1 to 6 |
| sN_sampled_uv | kT/C of stage N at its own input |
| sN_amplified_uv | amplification-phase noise of stage N at its own output |
| sN_cap_ff | C1 + C2 of one side of stage N, from the netlist |
| sN_top_decade_pct | share of sN_amplified in the top decade of the sweep |
| stage1_input_uv | stage 1 alone, at the converter's input |
| flash_noise_mv | 0, the flash comparators are not simulated |
| poly_noise_ratio | poly resistor noise over 4kTR |
| op_error_mv | largest distance of the .op from the transient |

At 85 C the bench gives 0.384 mV at tt, 0.363 mV at ss_cold and ss_hot, and 0.412 mV at ff_cold, against 0.6 mV. Stage 1 alone is 301 uV at tt and 322 uV at ff_cold, where the low MIM corner shrinks C1 and C2 to 343 fF per side. One corner takes about 35 s. After the changes in Load cascode headroom and the cascode bias replicas, ss_hot gives 0.417 mV, with stage 1 alone at 330 uV.

## Extracted stage 1

The bench first stopped on the extracted stage 1 (`signoff sim signoff/betapipe.toml noise --corner
tt`): it refused any plain capacitor on a summing node, and the extraction has 44 fF of wiring on
each. Those capacitors now count. The summing switch leaves kT (Cs + Cp) of charge on each summing
node, and the amplification phase moves all of it onto C1, the feedback capacitor, so the sampled variance at the input is
kT/C of the sampling capacitors times (1 + Cp / Cs). The bench measures Cp of each side with the
same AC source as Cs, prints it as s1_sum_wiring_ff, and uses the larger side. Stage 1's sampled
noise at tt and 85 C rose from 157 uV to 166 uV, and the input-referred total is 0.425 mV there
(0.451 mV at ff_cold, the worst corner, in the CI run on commit 966f89b).
