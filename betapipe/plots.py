"""Datasheet plots: python3 -m betapipe.plots [chain|linearity|spectrum|dies|bias] RUN_FOLDER PNG "RUN NAME"."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from betapipe import bias_margin, records
from betapipe.chain import CYCLES
from betapipe.spectrum import sine_figures, spectrum

# 900 x 351 pixels at the saved resolution
SIZE = (10, 3.9)
DPI = 90
DNL_LIMIT = 0.5


def _dbfs(power):
    return 10 * np.log10(np.maximum(2 * power / 128 ** 2, 1e-12))


def _save(figure, png, title):
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    plt.close(figure)
    return title


def chain_spectrum(folder, png, run):
    codes = np.array([int(line) for line in (Path(folder) / "output_codes.txt").read_text().split()])
    figures = sine_figures(codes, CYCLES)
    power = spectrum(codes, CYCLES)
    dbfs = _dbfs(power)
    frequency = np.arange(len(power)) / len(codes) * 10

    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.4))
    left.plot(np.arange(len(codes)), codes, ".", markersize=4)
    left.set_xlabel("sample")
    left.set_ylabel("code")
    left.set_ylim(0, 255)
    left.set_title("output codes")
    right.vlines(frequency[1:], -120, dbfs[1:], linewidth=1.5)
    right.set_ylim(-90, 5)
    right.set_xlabel("frequency, MHz (fs = 10 MHz)")
    right.set_ylabel("dBFS")
    right.set_title(f"SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB")
    return _save(figure, png, f"Transistor chain, 64 coherent samples, 29 cycles at -1 dBFS ({run})")


def model_linearity(folder, png, run, corner=None):
    corner = corner or Path(folder).name
    table = records.read_linearity(Path(folder) / records.LINEARITY_FILE)

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.vlines(table["code"], 0, table["dnl"], linewidth=1)
    left.set_ylabel("DNL, LSB")
    left.set_title(f"DNL, worst {np.max(np.abs(table['dnl'])):.3f} LSB")
    right.plot(table["code"], table["inl"], linewidth=1)
    right.set_ylabel("INL, LSB")
    right.set_title(f"INL, worst {np.max(np.abs(table['inl'])):.3f} LSB")
    for axes in (left, right):
        axes.axhline(0, color="grey", linewidth=0.5)
        axes.set_xlim(0, records.CODES - 1)
        axes.set_xlabel("code")
        axes.grid(alpha=0.3)
    return _save(figure, png, f"Model code density, nominal die with noise, ramp of "
                              f"{records.RAMP_SAMPLES} samples ({run}, {corner})")


def model_spectrum(folder, png, run, corner=None):
    corner = corner or Path(folder).name
    figure, panels = plt.subplots(1, len(records.TONES), figsize=SIZE, sharey=True)
    for axes, (name, setting) in zip(panels, records.TONES.items()):
        _, codes = records.read_codes(Path(folder) / f"{name}_codes.txt")
        found = sine_figures(codes, setting["cycles"])
        power = spectrum(codes, setting["cycles"])
        frequency = np.arange(len(power)) / records.RECORD * records.SAMPLE_RATE / 1e6
        axes.plot(frequency[1:], _dbfs(power)[1:], linewidth=0.6)
        axes.set_ylim(-130, 5)
        axes.set_xlim(0, records.SAMPLE_RATE / 2e6)
        axes.set_xlabel("frequency, MHz (fs = 10 MHz)")
        axes.set_title(f"{records.tone_frequency(setting['cycles']) / 1e6:.3f} MHz at {setting['dbfs']:g} dBFS: "
                       f"SNDR {found['sndr_db']:.1f} dB, SFDR {found['sfdr_db']:.1f} dB", fontsize=9)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("dBFS")
    return _save(figure, png, f"Model, {records.RECORD}-point coherent records, nominal die "
                              f"with noise ({run}, {corner})")


def model_dies(folder, png, run, corner=None):
    corner = corner or Path(folder).name
    dnl = records.read_die_dnl(Path(folder) / "die_dnl.txt")
    worst = np.max(np.abs(dnl), axis=1)
    within = records.dies_within(dnl, DNL_LIMIT)
    codes = np.arange(1, records.CODES - 1)

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    left.fill_between(codes, dnl.min(axis=0), dnl.max(axis=0), step="mid", alpha=0.35, label="least to greatest")
    low, high = np.percentile(dnl, [5, 95], axis=0)
    left.fill_between(codes, low, high, step="mid", alpha=0.6, label="5 % to 95 %")
    for limit in (-DNL_LIMIT, DNL_LIMIT):
        left.axhline(limit, color="tab:red", linewidth=0.8, linestyle="--")
    left.set_xlim(0, records.CODES - 1)
    left.set_xlabel("code")
    left.set_ylabel("DNL, LSB")
    left.set_title(f"DNL of each code over {len(dnl)} dies")
    left.legend(fontsize=8, loc="lower right")
    right.hist(worst, bins=40, color="tab:blue")
    right.axvline(DNL_LIMIT, color="tab:red", linewidth=1)
    right.set_xlabel("worst |DNL| of a die, LSB")
    right.set_ylabel("dies")
    right.set_title(f"{within} of {len(dnl)} dies within {DNL_LIMIT} LSB ({100 * within / len(dnl):.1f} %)")
    for axes in (left, right):
        axes.grid(alpha=0.3)
    return _save(figure, png, f"Model Monte Carlo, {len(dnl)} dies ({run}, {corner})")


def model_bias(folder, png, run):
    runs = [bias_margin.read_run(path) for path in bias_margin.run_folders(folder)]
    least, failing, unrun = bias_margin.margin(runs)

    figure, axes = plt.subplots(figsize=(7, 3.6))
    for corner, marker in zip(bias_margin.CORNERS, ("o", "s")):
        mine = sorted((run for run in runs if run["corner"] == corner), key=lambda run: run["ibias_ua"])
        currents = [run["ibias_ua"] for run in mine]
        # A run without a figure is drawn at zero yield and marked, as it counts as failing.
        yields = [run.get("yield_pct", 0.0) for run in mine]
        axes.plot(currents, yields, marker=marker, label=corner)
        for current, found in zip(currents, mine):
            if "fault" in found:
                axes.annotate("no figure", (current, 0), textcoords="offset points", xytext=(0, 6),
                              ha="center", fontsize=7)
            elif found["blamed_first"] != "none":
                axes.annotate(found["blamed_first"], (current, found["yield_pct"]), textcoords="offset points",
                              xytext=(0, -12 if corner == "ss_cold" else 6), ha="center", fontsize=7)
    axes.axhline(bias_margin.YIELD_LIMIT, color="tab:red", linewidth=0.8, linestyle="--")
    axes.axvline(least, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("ibias, uA")
    axes.set_ylabel("yield, %")
    axes.set_ylim(-5, 105)
    axes.invert_xaxis()
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    if failing is not None:
        first = f"first failing step {failing:g} uA"
    elif unrun is not None:
        first = f"not run at both corners at {unrun:g} uA"
    else:
        first = "no step fails"
    axes.set_title(f"Yield of 200 model dies against bias current: margin down to {least:g} uA, {first}", fontsize=9)
    return _save(figure, png, f"Model Monte Carlo at cut bias, stage blamed first beside each point ({run})")


PLOTS = {"chain": chain_spectrum, "linearity": model_linearity, "spectrum": model_spectrum, "dies": model_dies,
         "bias": model_bias}


def main(argv):
    # the chain's plot keeps its three-argument form
    if len(argv) == 3:
        argv = ["chain", *argv]
    if len(argv) != 4 or argv[0] not in PLOTS:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        PLOTS[argv[0]](*argv[1:])
    except (OSError, ValueError, RuntimeError) as fault:
        print(f"plots: {fault}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
