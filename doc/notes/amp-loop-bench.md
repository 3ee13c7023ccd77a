# Stage loop benches

The loop benches are command benches in betapipe.loops. `python3 -m betapipe.loops mdac1` measures stage 1 and `python3 -m betapipe.loops stages` measures stages 2 to 6 in one run. Each builds two ngspice decks on the corner's header and the cell netlist from signoff.

The first deck is a clocked transient of 29 cycles with the supplies ramped from 0 V. It stops 1 ns before the end of the last amplification phase, measures each stage's supply current over the last period and writes the voltage of every node. The second deck holds every phase at its amplification-phase level and starts .op from those voltages with .nodeset. It closes the loop at DC with 10 Gohm from each output to its summing node, through a source holding the transient's summing-node to output offset, and 100 Mohm from the output common mode to cmo, through a source holding the transient's cmo to output common-mode offset. The bench fails when a summing node, the output common mode or cmo lies more than 20 mV from the transient.

Loop gains come from Middlebrook's voltage and current injections at the fb, cm and c1 ports. Every stage is injected at once, since each stage in stage_loops has its own bias block and they share no node that carries signal. The crossover is taken after the peak of the loop gain, because the DC closure shunts the loop below a few kHz, and the phase at the crossover is taken in (-360, 0] degrees. DC gain is the OTA's own gain, outputs over summing nodes, between 1 kHz and 10 kHz.

| Figure | Meaning |
|---|---|
| dc_gain_db | OTA gain, stage 1 (mdac1) |
| pm_deg | main loop margin (stage_loops: worst of stages 2 to 6) |
| sccmfb_pm_deg, c1_pm_deg | margin of the switched-capacitor CMFB loop and of the first-stage loop |
| cmfb_pm_deg | the lower of those two (stage_loops: worst) |
| ugf_mhz | main loop crossover |
| op_error_mv | largest distance of the .op from the transient (stage_loops: worst) |
| stage1_power_uw | stage-1 OTA and CMFB supply power over the last period of the transient |
| sN_* | the same per stage in stage_loops |

Each stage of stage_loops drives its next stage's C1 and C2 at the next k (returned to that stage's vcmi), two comparator inputs of 4.94 fF each (the comparator load bench's worst figure in the amplification phase) and 30 fF of wiring per output. Stage 6 drives three comparator inputs and the wiring.

tests/test_loop_method.py runs the same probe routine on tests/cases/loop_known.sp, three loops of ideal transconductors with known return ratios, and checks crossover and margin against the hand formula.
