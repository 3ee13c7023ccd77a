"""Model Monte Carlo bench: block runs at the corner, then 200 model dies through a code-density test."""

import os
import sys
import time
from pathlib import Path

import numpy as np

from betapipe import blocks, model
from betapipe.linearity import code_density

DIE_DNL_FILE = "die_dnl.txt"
DIES = 200
DIE_SEED = 2024
# 20 samples a code give a DNL step of 0.05 LSB; the ramp overranges both ends by two codes
HITS_PER_CODE = 20
OVERRANGE_LSB = 2
DNL_LIMIT = 0.5
BITS = 8


def ramp(vref):
    """A slow ramp through the whole input range, HITS_PER_CODE samples to a code."""
    lsb = 2 * vref / 2 ** BITS
    span = 2 ** BITS + 2 * OVERRANGE_LSB
    count = span * HITS_PER_CODE
    return -vref - OVERRANGE_LSB * lsb + (np.arange(count) + 0.5) * lsb / HITS_PER_CODE


def die_figures(codes):
    """Code-density DNL and INL of each die, and whether it passes."""
    results = []
    for row in codes:
        found = code_density(row, BITS, "ramp")
        found["passes"] = not found["missing"] and found["dnl_max"] <= DNL_LIMIT
        results.append(found)
    return results


def summary(results):
    worst = max(range(len(results)), key=lambda die: (results[die]["dnl_max"], len(results[die]["missing"])))
    return {
        "yield_pct": 100 * sum(found["passes"] for found in results) / len(results),
        "dies": len(results),
        "dies_missing_codes": sum(bool(found["missing"]) for found in results),
        "worst_dnl_lsb": results[worst]["dnl_max"],
        "worst_inl_lsb": max(found["inl_max"] for found in results),
        "worst_die": worst,
        "median_dnl_lsb": float(np.median([found["dnl_max"] for found in results])),
    }


def main():
    if "SIGNOFF_DIR" not in os.environ:
        print("model_mc: SIGNOFF_DIR is not set; run it through signoff sim", file=sys.stderr)
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])

    start = time.monotonic()
    try:
        parameters, raw, seconds = blocks.signoff_parameters(folder)
        path = folder / blocks.PARAMETER_FILE
        blocks_done = time.monotonic()

        stimulus = ramp(parameters["vref"])
        results = die_figures(model.convert(path, stimulus, folder / "model", dies=DIES, seed=DIE_SEED))
        # The same dies without noise give each die's static DNL, apart from the histogram's own spread.
        static = die_figures(model.convert(path, stimulus, folder / "model", dies=DIES, seed=DIE_SEED, noise=False))
    except (blocks.BlockError, RuntimeError, OSError, ValueError) as fault:
        print(f"model_mc: {fault}", file=sys.stderr)
        return 1
    (folder / DIE_DNL_FILE).write_text("".join(" ".join(f"{value:.4f}" for value in found["dnl"]) + "\n"
                                               for found in results))

    print(f"note: parameters at corner {parameters['corner']}")
    for name in blocks.contract_names()[1:]:
        print(f"{name} = {parameters[name]:.6g}")
    for name, value in raw.items():
        print(f"{name} = {value:.6g}")
    for name, value in seconds.items():
        print(f"time_{name}_s = {value:.1f}")
    for name, value in summary(results).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in summary(static).items():
        if name in ("yield_pct", "worst_dnl_lsb", "worst_inl_lsb", "median_dnl_lsb"):
            print(f"static_{name} = {value:.4g}")
    print(f"hits_per_code = {HITS_PER_CODE}")
    print(f"time_blocks_s = {blocks_done - start:.1f}")
    print(f"time_model_s = {time.monotonic() - blocks_done:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
