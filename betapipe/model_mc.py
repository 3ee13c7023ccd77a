"""Model Monte Carlo bench: block runs at the corner, then 200 model dies through a code-density test."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from betapipe import blocks, model
from betapipe.linearity import code_density

DIE_DNL_FILE = "die_dnl.txt"
BLAME_FILE = "blame.txt"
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


# At most this many failing dies, the lowest numbers first, are converted again for the blame. A
# corner where every die fails (a planted fault) then costs about a minute more, not eight.
BLAME_DIES = 40

# repairs of a failing die: stages 1 to 6, then the flash
REPAIRS = {**{number: f"stage{number}" for number in range(1, model.STAGES + 1)}, model.STAGES + 1: "flash"}


def failing_dies(results):
    return [die for die, found in enumerate(results) if not found["passes"]]


def blame(parameters, stimulus, folder, dies, seed=DIE_SEED, noise=True, mismatch=True, processes=3):
    """The repairs that restore each of the given dies, as {die: [repair names]}.

    Each die is converted again once for every repair, with that one stage (or the flash) ideal and
    the same draws of mismatch and noise, and a repair restores the die when it then passes.
    """
    dies = list(dies)
    if not dies:
        return {}
    folder = Path(folder)

    def repaired(number):
        codes = model.convert(parameters, stimulus, folder / f"repair_{REPAIRS[number]}", seed=seed, noise=noise,
                              mismatch=mismatch, die_numbers=dies, repair=number)
        return [found["passes"] for found in die_figures(codes)]

    with ThreadPoolExecutor(max_workers=processes) as pool:
        passes = dict(zip(REPAIRS, pool.map(repaired, REPAIRS)))
    return {die: [REPAIRS[number] for number in REPAIRS if passes[number][row]] for row, die in enumerate(dies)}


def blame_counts(named, failing):
    """Failing dies that each repair restores, and those that no single repair restores."""
    if sorted(named) != sorted(failing):
        raise ValueError("the blame does not cover exactly the failing dies")
    counts = {f"blamed_{name}": sum(name in repairs for repairs in named.values()) for name in REPAIRS.values()}
    counts["blamed_none"] = sum(not repairs for repairs in named.values())
    return counts


def first_blamed(counts):
    """The repair that restores the most failing dies, or 'none' when no die fails or no repair restores one.

    A tie goes to the earlier stage, where a residue error is amplified by more stages behind it.
    """
    name, count = max(((name, counts[f"blamed_{name}"]) for name in REPAIRS.values()), key=lambda item: item[1])
    return name if count > 0 else "none"


def write_blame(path, named):
    lines = ["# failing die and the repairs that restore it (stage1 to stage6, flash), or none"]
    lines += [f"{die} {' '.join(repairs) or 'none'}" for die, repairs in sorted(named.items())]
    Path(path).write_text("\n".join(lines) + "\n")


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
        model_done = time.monotonic()

        failing = failing_dies(results)[:BLAME_DIES]
        named = blame(path, stimulus, folder / "blame", failing, processes=blocks.MAX_PROCESSES)
        counts = blame_counts(named, failing)
    except (blocks.BlockError, RuntimeError, OSError, ValueError) as fault:
        print(f"model_mc: {fault}", file=sys.stderr)
        return 1
    (folder / DIE_DNL_FILE).write_text("".join(" ".join(f"{value:.4f}" for value in found["dnl"]) + "\n"
                                               for found in results))
    write_blame(folder / BLAME_FILE, named)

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
    print(f"failing_dies = {len(failing_dies(results))}")
    print(f"blamed_dies = {len(failing)}")
    for name, value in counts.items():
        print(f"{name} = {value}")
    print(f"note: blamed first: {first_blamed(counts)}")
    print(f"hits_per_code = {HITS_PER_CODE}")
    print(f"time_blocks_s = {blocks_done - start:.1f}")
    print(f"time_model_s = {model_done - blocks_done:.1f}")
    print(f"time_blame_s = {time.monotonic() - model_done:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
