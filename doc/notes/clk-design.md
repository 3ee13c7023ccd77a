# Clock generator and correction logic

## Clock generator

The clock generator (cells/clockgen.sp) is a cross-coupled NAND pair on vddd. Phase 1 is enabled while clk is low and phase 2 while clk is high, and each enable also waits until the other phase's late output has fallen. The feedback is taken from ph2b and ph1b at the loaded outputs, so the non-overlap always includes the real edge of the other phase. Four inverters at l=0.75 um in each feedback set the gap.

Each NAND output (a1, a2) drives two paths. The early phase comes through an inverter (pe1), and the late phase through nand(a1, delayed a1) (pl1), so both rise together but the late phase falls only after eight inverters at l=0.34 um have passed the edge. Every phase and its complement come from the same node. The true side goes through an always-on transmission gate where the complement has an inverter, then both pass through the same tapered drivers (3/7.5 um, then 12/30 um). The generator has 120 transistors.

At clk rising, ph1e falls first, then ph1 falls, and ph2 and ph2e rise together once ph1b has crossed the NAND threshold and the feedback delay has passed. The falling edge of clk works the same way with the phases swapped.

## Timing bench

benches/clockgen_timing.sp drives clk from a 50 ohm source with 0.5 ns edges and ramps vddd from 0 V over 100 ns. Each of the eight outputs carries the load that the chain puts on it: every gate on that phase, counted from the netlists by betapipe.netlist (the switch gates with their channels at 0.8 V, the comparator and decoder gates at the rails), and the estimated wiring of top/betapipe.sp. tests/test_clockgen_loads.py fails when the bench and the netlists disagree by more than 1%, so a resized switch shows up there first. ph1b is the heaviest line, near 1 pF with the stage-1 input gates, and ph1e the lightest, near 0.2 pF. Edges are measured at vdd/2 in the third clock period, and power is averaged over the third and fourth. The figures below come from `signoff sim signoff/betapipe.toml clockgen_timing --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| nonoverlap_min_ns | 1 | 1.63 | 2.45 | 2.45 | 1.12 | 1.81 |
| nonoverlap_max_ns | 3 | 1.64 | 2.48 | 2.48 | 1.13 | 1.84 |
| early_lead_min_ns | 0.5 | 0.85 | 1.30 | 1.25 | 0.59 | 0.88 |
| early_lead_max_ns | 1.5 | 0.85 | 1.30 | 1.26 | 0.59 | 0.89 |
| skew_max_ns | about 0.2 | 0.026 | 0.044 | 0.026 | 0.030 | 0.051 |
| edge_max_ns (10 % to 90 %) | | 0.14 | 0.20 | 0.18 | 0.11 | 0.17 |
| power_uw | | 89 | 69 | 73 | 107 | 82 |

With the real loads the edges are faster than into 1 pF, and the non-overlap at ff_cold keeps about 0.1 ns of margin. A change to the drivers, the feedback inverters or the switch widths needs a rerun at ff_cold and at both ss corners.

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

flow/run.sh runs the stock ORFS flow on sky130hd under build/flow with the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty files, a 5 % derate, clk at 100 ns and the codes' input delays of 0 ns to 5 ns after their own edges. It then times the routed block with its SPEF at each corner in a separate OpenROAD run and prints the worst slack, plus routing violations from the detailed router.
