# Stage-1 residue in steady state and start-up

mdac1_step used to read the residue 3.5 clock periods after the supply ramp, against a run with a ten times slower clock that had seen the same 3.5 common-mode refreshes. Both readings fell inside start-up (see Residue error of the step bench and start-up), so the settling row read how far the output common mode had come, not how well the OTA settles. The refresh capacitors at twice the sense capacitors and the vcmi replica at 20 uA had been chosen on those readings.

## The bench now

The bench reads samples 22 and 23, whose amplification phases end at 2.2 us and 2.3 us and give full-scale residues of opposite sign. Each is compared with a run of the same clock and input up to that sample, in which that amplification phase alone is stretched by 200 ns: the clock stops after pulse number held and a second source in series keeps it high. The residue is read at the fall of ph2e in both, so the kick of stage 2's early switch is in both readings. With the input held, the stretched residue moves by less than 10 uV from 50 ns of stretch to 2 us.

The input must stop with the clock. A first version let it keep stepping through the stretched phase, and at tt the held residue moved by 0.31 mV with the input's level, which is as large as the error being measured. When the held sample is even, the input's last pulse ends in the stretched phase, and a PWL source in series cancels that step.

Start-up gets its own figures. The output common mode of stage 1 and vcmi are read at the end of every amplification phase and compared with their values at sample 23. startup_ns is the end of the first phase from which both stay within 20 mV, and startup_output_cm_ns and startup_vcmi_ns give each one. The figures step by one clock period (100 ns). With the bench source (benches/ibias.sp), the bias current is there from t = 0, and the supplies ramp over the first 100 ns.

tests/test_step_bench.py runs the bench's own control section on known waveforms.

## Refresh capacitor and vcmi replica

In steady state the refresh-to-sense ratio only sets how much of the common-mode error each cycle removes, so it was set for start-up and load. Equal caps remove half of the error per cycle instead of two thirds. The output common mode then takes 1000 ns to come within 20 mV instead of 700 ns, and each output loses 40 fF of load in the amplification phase. A refresh capacitor smaller than the sense capacitor cannot be drawn at stage 6: at ko = 0.405, 20 fF needs a 2 um unit 1.7 um long, below the kit's 2 um minimum.

vcmi is within 20 mV after 100 ns to 200 ns at every corner, far ahead of the output common mode, so the replica's 20 uA bought nothing. XMP2 is back at 10 uA and XMR1 at 12 / 0.5, the same current density as the input pair. XMRT then carries 20 uA instead of 30 uA, and vcmi is very sensitive to its width (about 30 mV per um at tt). At 4.8 um, the width for the same current density, vcmi rose by 5 mV to 14 mV. At 5 um it lies within -3 mV to +7 mV of its old level at every corner (mdac1_loop, vsum_op_v).

## Results

Residue error and start-up, `signoff sim signoff/betapipe.toml mdac1_step --corner CORNER --out build/run/NAME`, 2026-12-24, after main's bias source (merge fcff8f8). "Before" is the design of fcff8f8 (refresh 80 fF, replica 20 uA), "after" is commit fa082c1.

| Corner | settle_error_mv before | settle_error_mv after | startup_ns before | startup_ns after | startup_vcmi_ns after | slew_v_per_us before | slew_v_per_us after |
|---|---|---|---|---|---|---|---|
| tt | 0.110 | 0.115 | 700 | 1000 | 200 | 75.7 | 77.0 |
| ss_cold | 0.223 | 0.096 | 700 | 1000 | 200 | 71.8 | 74.5 |
| ss_hot | | 0.207 | | 900 | 300 | | 65.6 |
| ff_cold | | 0.083 | | 1100 | 200 | | 95.2 |
| ff_hot | | 0.120 | | 1100 | 200 | | 83.9 |

The design before the change was run at tt and ss_cold only. With refresh caps equal to the sense caps and the 20 uA replica, the bench gave 0.118 mV and 0.102 mV at tt and ss_cold, with startup_ns at 1000.

Loop margins, `signoff sim signoff/betapipe.toml mdac1_loop --corner CORNER` and `stage_loops`, the worst of stages 2 to 6 for the latter. The CMFB margin is that of the c1 loop, which is lower than that of the switched-capacitor loop (118 to 148 degrees).

| Corner | stage 1 gain, dB | stage 1 CMFB margin, deg | stages 2 to 6 gain, dB | stages 2 to 6 CMFB margin, deg | stage 1 main margin, deg | stages 2 to 6 main margin, deg |
|---|---|---|---|---|---|---|
| tt | 72.46 (72.46) | 88.98 (89.68) | 72.61 (72.61) | 74.18 (75.61) | 75.11 (74.53) | 78.00 (77.14) |
| ss_cold | 73.60 (73.60) | 91.72 (90.38) | 73.86 (73.86) | 76.69 (77.65) | 81.90 (82.10) | 80.80 (81.13) |
| ss_hot | 71.74 (71.73) | 91.38 (91.39) | 72.08 (72.08) | 76.05 (77.06) | 75.51 (75.75) | 77.34 (76.93) |
| ff_cold | 73.10 (73.10) | 85.56 (86.73) | 73.04 (73.05) | 71.41 (73.38) | 76.00 (75.22) | 79.24 (78.37) |
| ff_hot | 67.03 (67.03) | 84.23 (84.89) | 68.44 (68.44) | 70.33 (71.65) | 66.53 (66.04) | 71.17 (70.43) |

Figures in parentheses are from the design before the change, at fcff8f8.
