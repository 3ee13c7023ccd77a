# Comparators, sub-ADC, flash and ladder

## Comparator

The comparator (cells/comparator.sp) is a StrongARM latch on vddd with two NMOS input pairs, each on its own clocked tail. One pair takes inp against thp and the other thn against inn. Side a of the latch collects the currents of inp and thn, side b those of thp and inn, so dp rises when inp - inn > thp - thn. We pair each signal with the threshold of the same side because then both pairs sit near balance at the trip point whatever the threshold is. A pair that took inp against inn would be fully steered at a 0.25 V threshold, and the offset would then be set by tail mismatch.

While clk is low the four reset PMOS pull the outputs (outa, outb) and the integration nodes (xa, xb) to vddd, and dp and dn are both low. When clk rises the tails discharge xa and xb, the cross-coupled pairs regenerate, and exactly one of dp and dn rises. A NOR SR latch turns dp and dn into q and qb, which hold the last decision through reset. The output inverters have a strong NMOS, so their trip point is low and dp and dn stay low while both outputs fall together before the latch splits them.

| Device | Size (um) | Reason |
|---|---|---|
| Input pairs M1 to M4, nfet_01v8_lvt | 4 / 0.4 | Low threshold for headroom at a 0.675 V gate at ss_cold, area for offset |
| Tails M5, M6 | 2 / 0.15 | About 0.5 ns decision at ss_cold with 5 mV overdrive |
| Latch NMOS M7, M8 | 2 / 0.3 | Long for matching, because the input pairs divide their mismatch by only 5 at the outer thresholds (cmp-offset-sample.md) |
| Latch PMOS M9, M10 | 1 / 0.15 | Small, their mismatch barely reaches the input |
| Reset M11 to M14 | 0.5 / 0.15 | Reset well inside half a 10 ns period |

## Sub-ADC

The sub-ADC (cells/subadc.sp) has comparator A at (thh, thl) and comparator B at (thl, thh), which are +0.125 V and -0.125 V with t5 and t3. The decoder is static CMOS on vddd:

| Output | Function |
|---|---|
| b1 | qA |
| b0 | qB and not qA |
| selp | amp and dpA and (dpB or dnB) |
| selz | amp and dnA and dpB |
| seln | amp and dnA and dnB |

Every select term is a NAND3 of amp and both decisions, so a select stays low until both comparators have resolved, and the three terms exclude each other. Each term drives its select and complement through drivers of 2 um NMOS and 4 um PMOS sized for 60 fF per line. The complement leaves through two inverters and the select through an always-on pass gate and one inverter, so the two edges land within 40 ps of each other at every corner.

## Flash

The flash (cells/flash2.sp) has three comparators at +0.25 V (t6, t2), 0 V (t4, t4) and -0.25 V (t2, t6). The code is the number of comparators whose q is high, so b1 is the middle comparator and b0 is high or (low and not middle). Both bits come from the SR latches and hold through reset.

## Ladder

The ladder (cells/ladder.sp) is eight res_high_po sections of w = 1 um and l = 6 um, about 2.3 kohm each, from vrefp to vrefn. It draws 27 uA at tt. Each of the taps t2 to t6 has a 32 um x 32 um MIM capacitor (about 2 pF) to vssa to hold the kickback of the comparators strobed on the same edge. t1 and t7 feed no comparator and are not decoupled.

## Testbenches

benches/comparator_offset.sp runs five comparators, one per threshold, with their thresholds taken from the ladder and each output loaded by an inverter gate. Each comparator gets its own differential ramp of +/-70 mV around its threshold through 50 ohm, rising 1 mV per 10 ns strobe, and the five run side by side. The trip point is the ramp value at the first rise of q, less half a step, and the offset is the trip point less the tap difference that the ladder actually delivers. The tap levels are averaged over the 100 ns before the ramp with the strobe already running. The deck sets no seed, so each run is one mismatch sample.

benches/subadc_timing.sp drives one sub-ADC from the ladder, with clk and amp from 50 ohm sources with 0.5 ns edges and 60 fF of MIM capacitor on every select line. The input is 5 mV beyond a threshold on four strobes in a row, giving codes +1, 0, -1 and 0, with the slow comparator being A on the first two and B on the last two. amp rises together with the strobe, so select_ns is the decision and decode time itself, which the ph1e lead plus the non-overlap has to cover. overlap_ns integrates the time during which two selects are above half the supply, and select_skew_ns is the worst gap between a select and its complement at half supply.

Both testbenches set trtol = 1, because at the default the latch can settle the wrong way within one long time step.

## Results

Offsets are from `signoff sim signoff/betapipe.toml comparator_offset --corner ss_cold -j 2` (50 mismatch samples, schematic), with the latch NMOS at 2 / 0.3. A sample takes about 17 s at tt and 19 s at ss_cold.

| Threshold | Figure | Sigma at ss_cold (mV) | Worst sample (mV) |
|---|---|---|---|
| +0.25 V | offset_mv | 10.2 | -21.5 |
| +0.125 V | offset_p125_mv | 9.0 | 19.9 |
| 0 V | offset_0_mv | 8.8 | -24.4 |
| -0.125 V | offset_m125_mv | 8.9 | 25.3 |
| -0.25 V | offset_m250_mv | 11.2 | -45.6 |

The outer thresholds have the widest spread. At -0.25 V the pair whose gates sit at t2 (0.675 V) has little gm at ss_cold, so the other pair's mismatch reaches the input at 1.5 times its own. The worst sample there is a real offset of lined-up device draws (cmp-offset-sample.md), and it leaves 24 mV of the +/-70 mV ramp unused.

Timing is from `signoff sim signoff/betapipe.toml subadc_timing --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j 2`, with the latch NMOS at 2 / 0.3.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| decision_ns | 0.41 | 0.64 | 0.58 | 0.28 | 0.40 |
| select_ns | 0.71 | 1.10 | 1.07 | 0.48 | 0.71 |
| select_skew_ns | 0.010 | 0.038 | 0.027 | 0.002 | 0.001 |
| overlap_ns | 0 | 0 | 0 | 0 | 0 |
| power_uw (one sub-ADC, 10 MHz) | 8.9 | 7.5 | 7.9 | 9.8 | 7.8 |

The smallest strobe lead plus non-overlap from the clock generator is about 1.7 ns at ff_cold, against 0.48 ns of select time there. Six sub-ADCs take about 53 uW at tt. A lone comparator with 5 fF loads takes 1.5 uW at 10 MHz in a separate run, so the flash adds about 5 uW, well inside the 0.2 mW budget for comparators, decoders and flash.

## Not yet covered

Input common mode away from 0.8 V was not simulated. A common-mode shift of the signal against the 0.8 V thresholds unbalances both pairs in opposite directions, so we expect the offset to grow toward the ends of the +/-0.3 V range. Kickback onto the stage outputs was not measured on its own. In the offset testbench the taps sit 5 mV to 10 mV below their nominal levels at ss_cold, because the strobe runs at 100 MHz there, ten times the converter's rate, and the offsets are taken against those delivered levels.
