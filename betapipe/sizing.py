"""Stage sizing of the Betapipe MDACs from the kit's device tables."""

import math
import sys

ALPHA = 0.6
K_MIN = 0.3
STAGES = 6
STAGE_K = [max(ALPHA ** i, K_MIN) for i in range(STAGES)]

# stage-1 capacitors per side, fF
C1_FF = 200.0
COMPARATOR_INPUT_FF = 12.0
WIRING_FF = 30.0
# OTA input parasitic per side, a fraction of C1 (pair gate and summing-node wiring)
INPUT_PARASITIC = 0.15


def next_load_ff(number):
    """Load of stage number's outputs per side: (to the next stage's vcmi, to ground), fF."""
    if number < STAGES:
        return 2 * C1_FF * STAGE_K[number], 2 * COMPARATOR_INPUT_FF + WIRING_FF
    return 0.0, 3 * COMPARATOR_INPUT_FF + WIRING_FF


def feedback_load_ff(k):
    """C1 in series with C2 and the OTA input, seen from the output in the amplification phase."""
    c1 = C1_FF * k
    rest = C1_FF * k * (1 + INPUT_PARASITIC)
    return c1 * rest / (c1 + rest)


def output_scale(number):
    """ko of stage number.

    The crossover is the same in every stage (gm1 and Cc both follow k). The second pole is
    gm6 / (C_load + C_own), with gm6 and the output stage's own capacitance (CMFB caps, drains,
    first-stage node) both following ko, so ko cancels from C_own and keeping stage 1's ratio
    of second pole to crossover gives ko = C_load(i) / C_load(1).
    """
    def load(n):
        return sum(next_load_ff(n)) + feedback_load_ff(STAGE_K[n - 1])

    return round(load(number) / load(1), 3)


# cap_mim_m3_1 at the typical corner, and the device generator's smallest side
MIM_AREA_FF = 2.0
MIM_PERIMETER_FF = 0.19
MIM_MIN_SIDE = 2.0


def mim_units(k, ko):
    """Every scaled MIM of a stage as (name, w, l), um, with the netlists' arithmetic."""
    return [("mdac C1/C2 unit", 3.0, (50 * k - 1.14) / 6.38),
            ("sccmfb Cs/Cr", 2.0, (50 * ko - 0.76) / 4.38),
            ("ota Cc", 13.05, 350 * k / 2 / 13.2 - 0.15)]


def mim_ff(w, l):
    return MIM_AREA_FF * w * l + MIM_PERIMETER_FF * 2 * (w + l)


# supply current per stage at tt, uA: tail 40 k, output stage 2 x 120 ko
TAIL_UA = 40.0
OUTPUT_UA = 120.0


def stage_current_ua(number):
    return TAIL_UA * STAGE_K[number - 1] + 2 * OUTPUT_UA * output_scale(number)


def main(argv):
    print(f"alpha = {ALPHA}")
    print(f"k_min = {K_MIN}")
    print()
    print("stage  k      ko     load_ff  feedback_ff  current_ua  power_uw")
    total = 0.0
    for number in range(1, STAGES + 1):
        k = STAGE_K[number - 1]
        power = stage_current_ua(number) * 1.8
        total += power
        print(f"{number:5d}  {k:.3f}  {output_scale(number):.3f}  {sum(next_load_ff(number)):7.1f}  "
              f"{feedback_load_ff(k):11.1f}  {stage_current_ua(number):10.1f}  {power:8.1f}")
    print(f"OTA power, six stages = {total:.0f} uW")
    print()
    print("MIM sizes, um (smallest side allowed 2.0)")
    worst = math.inf
    for number in range(1, STAGES + 1):
        for name, w, l in mim_units(STAGE_K[number - 1], output_scale(number)):
            worst = min(worst, w, l)
            print(f"  stage {number} {name:16s} w = {w:6.2f}  l = {l:6.2f}  {mim_ff(w, l):6.1f} fF")
    print(f"smallest MIM side = {worst:.2f} um")
    return 0 if worst >= MIM_MIN_SIDE else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
