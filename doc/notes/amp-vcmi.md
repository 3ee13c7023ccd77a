# OTA input common mode (vcmi)

vcmi is the level that the summing nodes take in the sampling phase, and so the OTA's input common mode. It is set as low as the input pair and its tail allow at ss_cold, because the summing-node transmission gate needs overdrive on its nfet half at 1.62 V and -40 C, and that overdrive grows as vcmi falls.

The bias block makes vcmi from a stack of two replicas fed by a 10 uA mirror (XMP2):

| Device | Replica of | Size | Operation |
|---|---|---|---|
| XMR1 | input pair M1, M2 | nfet_01v8_lvt 12 / 0.5, diode | the pair's current density, so its gate-source voltage is the pair's, body effect included |
| XMRT | tail M5 | nfet_01v8_lvt 5 / 4, gate on vcmi | triode, holds sr1 a little above the tail's saturation voltage |

vcmi is then the pair's gate-source voltage plus the tail replica's drop. XMRT's drop rises at fast and hot corners, where the tail's saturation voltage rises as well, so the tail's margin stays between 70 mV and 120 mV. XMRT also carries the 10 uA of the vbnc branch (see Load cascode headroom and the cascode bias replicas), and it was sized with that current in it. The earlier replica put a 107-square res_high_po under the pair replica. It gave about 0.35 V of tail headroom, which put vcmi near 1.07 V at ss_cold. Its resistance also made vcmi slow to charge its 1.6 pF of decoupling, and in the step bench at ss_hot vcmi was still 0.2 V short of its final level when the first measured residue was taken.

The first version of this replica (10 uA, XMR1 at 12 / 0.5, XMRT at 2.8 / 4, 1.6 pF) gave the same levels within 11 mV. It then ran at 20 uA for start-up, and is back at 10 uA with 0.8 pF, since the output common mode and not vcmi sets the start-up time (see Stage-1 residue in steady state and start-up). The table below is from the 20 uA replica; at 10 uA vcmi moved by -3 mV to +7 mV.

## Results

Levels come from the operating point of the mdac1_loop static deck, with each device's vds and vdsat printed. The deck is the one that `signoff sim signoff/betapipe.toml mdac1_loop --corner CORNER --out build/sim/NAME` writes (crossings from signoff/crossings/crossings.toml). The margin is vds - vdsat.

| Corner | vcmi before, V | vcmi, V | tail margin, mV | pair margin, mV |
|---|---|---|---|---|
| tt | 1.013 | 0.840 | 101 | 291 |
| ss_cold | 1.068 | 0.831 | 70 | 261 |
| ss_hot | 1.051 | 0.859 | 86 | 327 |
| ff_cold | 0.976 | 0.811 | 96 | 240 |
| ff_hot | 0.907 | 0.825 | 107 | 291 |
| ff_highrc_hot_lowv | 1.033 | 0.825 | 106 | 292 |
| ss_lowrc_cold | | 0.831 | 70 | 261 |
| ss_lowrc_hot | | 0.886 | 104 | 368 |
| ff_highrc_cold | | 0.795 | 86 | 226 |
| ff_highrc_hot | | 0.849 | 121 | 319 |

With the present design `signoff sim signoff/betapipe.toml chain --corner ss_cold` gives 48.28 dB of SNDR, against 43.1 dB in the sign-off run, and the chain at tt gives 47.59 dB. The switch widths in the MDACs were not changed for this.
