# Output stages do not follow a scaled bias

At 2.5 MS/s on 2.5 uA the chain draws 0.762 mW at tt, which is 34.8 % of the 2.190 mW it draws at 10 MS/s on 10 uA. A third would be 0.730 mW, so the converter misses it by 0.032 mW. At ss_cold the same run gives 0.587 mW against 1.865 mW (31.5 %), inside a third. The runs are listed in Sample rate and bias.

## Cause

Every current in the converter is a copy of ibias, but the OTA output stage is not a plain copy. M6 (l = 0.5) shares its gate with the load M3 (l = 1), so its current per unit of M3's current depends on how far both gates sit above threshold (the matched-device item of the design review, RV19). As the bias falls, the overdrive falls and the threshold difference between the two lengths weighs more, so M6 carries a larger multiple of M3. The sinks are referred to vbo, which follows M6, so they go along with it.

We measured this on stage 2 with the static amplification-phase deck that stage_loops writes, run with `op` and the device currents printed (one-off, tt, the deck of the run folders build/r2m5/stage_loops_tt and build/r2m5/stage_loops_tt_10m):

| Bias input | Tail M5 | Load M3 | Output M6 | M6 / M3 |
|---|---|---|---|---|
| 10 uA | 15.97 uA | 7.99 uA | 81.83 uA | 10.2 |
| 2.5 uA | 4.24 uA (26.6 %) | 2.12 uA | 30.46 uA (37.2 %) | 14.4 |

The output stages take about 77 % of the converter's power at 10 MS/s (Where the power goes, Results at tt), so each stage ends at about 34 % of its 10 uA power instead of 25 % (stage 1 177 uW against 525 uW, stage 2 109 uW against 318 uW, from the loop benches at tt). The reference ladder (about 44 uW) does not scale at all, and the clock generator and the comparators follow the clock.

## Fix

The fix is the one that RV19 asks for: an output stage set by devices that match the load (same length), so that the ratio stays put over bias and corners. Three matched attempts are recorded in Matched output stage at lower power, not taken yet, and none kept the phase margins and settling at 10 MS/s, so the cells are unchanged. The 2.5 MS/s power figure stays on signoff/pending until the output stage is matched.
