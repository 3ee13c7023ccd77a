# OTA input common mode (vcmi)

vcmi is the level that the summing nodes take in the sampling phase, and so the OTA's input common mode. It is set as low as the input pair and its tail allow at ss_cold, because the summing-node transmission gate needs overdrive on its nfet half at 1.62 V and -40 C, and that overdrive grows as vcmi falls.

The bias block makes vcmi from a stack of two replicas fed by one 10 uA mirror (XMP2):

| Device | Replica of | Size | Operation |
|---|---|---|---|
| XMR1 | input pair M1, M2 | nfet_01v8_lvt 12 / 0.5, diode | the pair's current density, so its gate-source voltage is the pair's, body effect included |
| XMRT | tail M5 | nfet_01v8_lvt 2.8 / 4, gate on vcmi | triode, holds sr1 a little above the tail's saturation voltage |

vcmi is then the pair's gate-source voltage plus the tail replica's drop. XMRT's drop rises at fast and hot corners, where the tail's saturation voltage rises as well, so the margin stays between 60 mV and 100 mV. The earlier replica put a 107-square res_high_po under the pair replica. It gave about 0.35 V of tail headroom, which put vcmi near 1.07 V at ss_cold. Its resistance also made vcmi slow to charge its 1.6 pF of decoupling, and in the step bench at ss_hot vcmi was still 0.2 V short of its final level when the first measured residue was taken.

## Results

Levels come from the operating point of the mdac1_loop static deck, with each device's vds and vdsat printed. The deck is the one that `signoff sim signoff/betapipe.toml mdac1_loop --corner CORNER --out build/sim/NAME` writes (crossings from signoff/crossings/crossings.toml). The margin is vds - vdsat.

| Corner | vcmi before, V | vcmi after, V | tail margin after, mV | pair margin after, mV |
|---|---|---|---|---|
| tt | 1.013 | 0.835 | 87 | 350 |
| ss_cold | 1.068 | 0.831 | 61 | 378 |
| ss_hot | 1.051 | 0.863 | 80 | 323 |
| ff_cold | 0.976 | 0.803 | 79 | 336 |
| ff_hot | 0.907 | 0.819 | 91 | 234 |
| ff_highrc_hot_lowv | 1.033 | 0.819 | 91 | 355 |
| ss_lowrc_cold | | 0.831 | 60 | 255 |
| ss_lowrc_hot | | 0.883 | 92 | 254 |
| ff_highrc_cold | | 0.788 | 70 | 411 |
| ff_highrc_hot | | 0.838 | 103 | 475 |

The loop figures did not move (mdac1_loop DC gain 68.1 dB at tt and 71.1 dB at ss_cold, phase margin 73.5 and 79.0 degrees). The residue error of `signoff sim signoff/betapipe.toml mdac1_step --corner CORNER` is 0.21, 1.62, 1.72, 0.39 and 0.88 mV at tt, ss_cold, ss_hot, ff_cold and ff_hot, against 0.20, 1.64, 1.87 and 0.19 mV before (ff_hot was not run before).
