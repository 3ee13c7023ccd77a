# Clock generator and correction logic

## Clock generator

The clock generator (cells/clockgen.sp) is a cross-coupled NAND pair on vddd. Phase 1 is enabled while clk is low and phase 2 while clk is high, and each enable also waits until the other phase's late output has fallen. The feedback is taken from ph2b and ph1b at the 1 pF outputs, so the non-overlap always includes the real edge of the other phase. Four inverters at l=0.65 um in each feedback set the gap.

Each NAND output (a1, a2) drives two paths. The early phase comes through an inverter (pe1), and the late phase through nand(a1, delayed a1) (pl1), so both rise together but the late phase falls only after eight inverters at l=0.34 um have passed the edge. Every phase and its complement come from the same node. The true side goes through an always-on transmission gate where the complement has an inverter, then both pass through the same tapered drivers (3/7.5 um, then 12/30 um). The generator has 120 transistors.

At clk rising, ph1e falls first, then ph1 falls, and ph2 and ph2e rise together once ph1b has crossed the NAND threshold and the feedback delay has passed. The falling edge of clk works the same way with the phases swapped.

## Timing bench

benches/clockgen_timing.sp drives clk from a 50 ohm source with 0.5 ns edges, loads each of the eight outputs with 1 pF of cap_mim_m3_1 and ramps vddd from 0 V over 100 ns. Edges are measured at vdd/2 in the third clock period, and power is averaged over the third and fourth. The command was `signoff sim signoff/betapipe.toml clockgen_timing --corner CORNER -j 2` for each corner.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|---|
| nonoverlap_min_ns | 1 at ff_cold | 1.61 | 2.59 | 2.40 | 1.11 |
| nonoverlap_max_ns | 3 at ss_cold | 1.61 | 2.59 | 2.40 | 1.11 |
| early_lead_min_ns | 0.5 | 0.82 | 1.27 | 1.22 | 0.57 |
| early_lead_max_ns | 1.5 | 0.82 | 1.27 | 1.22 | 0.57 |
| skew_max_ns | about 0.2 | 0.027 | 0.135 | 0.025 | 0.041 |
| ph1e_fall_after_clk_ns | | 0.52 | 0.71 | 0.75 | 0.35 |
| edge_min_ns (10 % to 90 %) | | 0.30 | 0.38 | 0.45 | 0.18 |
| edge_max_ns (10 % to 90 %) | 0.3 to 0.5 at tt | 0.39 | 0.65 | 0.56 | 0.28 |
| power_uw | about 300 at tt | 295 | 263 | 265 | 319 |

The loads alone take 8 x 1 pF x vdd^2 x 10 MHz, which is 259 uW at 1.8 V, so the generator itself uses about 36 uW at tt. The non-overlap at ff_cold and ss_cold keeps only 0.1 ns and 0.4 ns of margin, and a change to the drivers or loads needs a rerun at both.

## Correction logic

rtl/betapipe_correct.sv captures b1, b3, b5 and bf on the falling edge and b2, b4, b6 on the rising edge, and then delays each code in the rising-edge domain until all seven codes of one sample are present. A stage code of 11 is read as 10 before the sum. For the sample that stage 1 takes at rising edge k, d is registered at rising edge k+4.

| Code | Captured at | Registers in the rising domain |
|---|---|---|
| b1 | falling k+0.5 | 3 |
| b2 | rising k+1 | 3, including the capture |
| b3 | falling k+1.5 | 2 |
| b4 | rising k+2 | 2, including the capture |
| b5 | falling k+2.5 | 1 |
| b6 | rising k+3 | 1, the capture |
| bf | falling k+3.5 | none |

All registers clear asynchronously on rst_n low. valid rises on the fifth rising edge after rst_n is released, which is the first d built only from codes captured after reset.

## Logic testbenches

`bash benches/logic.sh` compiles each testbench with rtl/betapipe_correct.sv in Icarus (iverilog -g2012) under build/logic and prints the totals.

| Testbench | What it does | Result |
|---|---|---|
| correct_tb | 4000 samples, four extreme patterns then random codes including 11, each code changing 0.5 ns to 5 ns after its own edge. It checks d against its own sum and valid against the edge count, with a second reset asserted mid-run and no clock edge | 3991 checks, 0 failures |
| reset_tb | Codes and rst_n unknown at start, then reset asserted, held three cycles with unknown codes, released, and asserted again with the clock stopped. Every output bit is sampled each nanosecond | unknown_outputs = 0, 0 failures |

The correction testbench was checked against four broken copies of the logic (a wrong b2 delay, no 11 saturation, odd codes captured on the wrong edge, valid one cycle early), and each gave failures. rtl/replay_tb.sv replays codes recorded from the transistor chain (`+codes=FILE`, `+out=FILE`) and was run on a synthetic 40-edge file whose valid outputs matched a separate sum in Python.

## Flow

flow/run.sh runs the stock ORFS flow on sky130hd under build/flow with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty files, a 5 % derate, clk at 100 ns and the codes' input delays of 0 ns to 5 ns after their own edges. It then times the routed block with its SPEF at each corner in a separate OpenROAD session and prints the worst slack, plus routing violations from the detailed router.
