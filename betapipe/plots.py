"""Datasheet plots from a chain run: python3 -m betapipe.plots RUN_FOLDER PNG "RUN NAME"."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from betapipe.chain import CYCLES
from betapipe.spectrum import sine_figures, spectrum


def chain_spectrum(folder, png, run):
    codes = np.array([int(line) for line in (Path(folder) / "output_codes.txt").read_text().split()])
    figures = sine_figures(codes, CYCLES)
    power = spectrum(codes, CYCLES)
    dbfs = 10 * np.log10(np.maximum(2 * power / 128 ** 2, 1e-12))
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
    figure.suptitle(f"Transistor chain, 64 coherent samples, 29 cycles at -1 dBFS ({run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(png, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    chain_spectrum(*sys.argv[1:])
