# Load cascode headroom and the cascode bias replicas

The first stage's loads M3 and M4 take their gates from the c1 loop, which holds their gate at the first stage's own output level. So M6 and M3 see the same gate voltage, and the load M3 and its cascode M3C have to share the room between vdda and that level. At ff, 1.62 V, 85 C the lvt pfet's threshold falls to about 0.2 V at l = 0.5, and the old loads (both at l = 0.5, 1.8 uA/um) had 0.42 V to share against about 0.48 V of saturation voltage. With vbpc set by a 76-square resistor from vdda, M3C sat 89 mV inside its saturation voltage at ff_hot and 174 mV inside at ff_highrc_hot_lowv, and the stage-1 gain fell to 56.6 dB.

## Loads

The sum of the two saturation voltages must stay 100 mV below the load's gate-source voltage, and that voltage is tied to M6's current density. The loads were therefore reshaped rather than biased harder:

| Device | Before | After | Why |
|---|---|---|---|
| M3, M4 | 10k / 0.5 | 16k / 1 | higher threshold at the same gate voltage, so a smaller saturation voltage |
| M3C, M4C | 10k / 0.5 | 80k / 0.5 | about 0.2 uA/um, saturation voltage near 0.1 V |
| M6, M7 | 60ko / 0.5 | 33ko / 0.5 | same current at the higher gate voltage |
| M5 | 32k / 4 | 18k / 2 | a quarter of the gate area on vbn, 34 uA to 38 uA |

With these sizes a vbpc window of about 80 mV is left at ff_hot, against none before.

## Replicas

Every cascode bias now comes from a replica of the devices that it biases, at their own current density, and the bias block holds no resistor.

| Bias | Replica | Triode device |
|---|---|---|
| vbpc | XMR3 at M3C's density, diode, over XMRB | XMRB (pfet_01v8_lvt 5 / 1, gate on vbpc) stands for M3 |
| vbnc | XMR2 at M1C's density, diode, over XMRA and the tail replica XMRT | XMRA (nfet_01v8_lvt 0.5 / 1, gate on vbnc) stands for M1 |
| vcmi | XMR1 at the pair's density, diode, over XMRT | XMRT (nfet_01v8_lvt 7.2 / 4, gate on vcmi) stands for the tail |

A triode device whose gate sits on the node that it helps to make (the wide-swing cascode bias) tracks the saturation voltage of the device it replaces. M3's margin stays between 77 mV and 89 mV at every corner and crossing.

## Results

Margins are vds - vdsat from the operating point of the mdac1_loop and stage_loops static decks, which `signoff sim signoff/betapipe.toml BENCH --corner CORNER --out build/sim/NAME` writes (crossings from signoff/crossings/crossings.toml), with each device's vds and vdsat printed. Stage 1, in mV:

| Corner | M3 before | M3C before | M3 | M3C | M1 | M1C | M5 |
|---|---|---|---|---|---|---|---|
| tt | 119 | 109 | 86 | 308 | 291 | 425 | 101 |
| ss_cold | 144 | 379 | 77 | 558 | 261 | 201 | 70 |
| ss_hot | 128 | 53 | 79 | 284 | 327 | 172 | 86 |
| ff_cold | 108 | 196 | 89 | 358 | 240 | 710 | 96 |
| ff_hot | 32 | -89 | 84 | 85 | 291 | 357 | 107 |
| ff_highrc_hot_lowv | 81 | -174 | 84 | 85 | 292 | 357 | 106 |

Over stages 2 to 6 and all ten corners and crossings the least margins are 78 mV (M3), 68 mV (M3C, ff_highrc_hot), 69 mV (M5, ss_cold), 226 mV (M1) and 172 mV (M1C).

| mdac1_loop | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_highrc_hot_lowv |
|---|---|---|---|---|---|---|
| dc_gain_db before | 68.05 | 70.94 | 66.69 | 69.29 | 56.62 | 55.98 |
| dc_gain_db | 73.24 | 74.42 | 72.64 | 73.70 | 68.98 | 70.25 |
| pm_deg | 83.5 | 89.2 | 85.0 | 84.2 | 74.8 | 83.5 |
| sccmfb_pm_deg | 133.4 | 115.0 | 130.2 | 130.6 | 129.9 | 140.7 |
| c1_pm_deg | 89.8 | 88.7 | 90.5 | 87.2 | 85.0 | 92.1 |
| stage1_power_uw before | 614.1 | 553.7 | 488.6 | 803.0 | 503.3 | 487.2 |
| stage1_power_uw | 575.6 | 471.3 | 463.5 | 732.5 | 484.8 | 484.7 |

| stage_loops, worst of stages 2 to 6 | tt | ss_cold | ss_hot | ff_cold | ff_hot | ff_highrc_hot_lowv |
|---|---|---|---|---|---|---|
| min_dc_gain_db before | 59.44 | 62.59 | 58.38 | 60.84 | 50.73 | |
| min_dc_gain_db | 72.68 | 73.87 | 72.12 | 73.16 | 67.96 | 69.09 |
| pm_deg before | 64.1 | 67.6 | 65.0 | 64.5 | 61.7 | |
| pm_deg | 69.5 | 76.0 | 68.4 | 72.7 | 63.4 | 69.1 |
| cmfb_pm_deg | 69.8 | 71.5 | 71.0 | 67.7 | 66.5 | 74.2 |

The sum of stage1_power_uw and the five stage powers of stage_loops at tt is 1890 uW, against 1922 uW before. The bias block draws about 11 uA more (XMP2 at 20 uA), about 19 uW, so the OTA and bias total falls by about 13 uW. `signoff sim signoff/betapipe.toml chain --corner tt` gives 1.949 mW for the converter, against 2.006 mW before, and 47.59 dB of SNDR against 48.84 dB. The 64 codes of that run lie within 0.66 LSB of a fitted sine, with no code error, so the drop is of the size that a small offset or gain change makes on this quantization-limited record.

The nulling resistors are res_high_po at w = 0.69 um, one of the kit's drawn widths, and the averaging resistors stay at w = 0.35 um.
