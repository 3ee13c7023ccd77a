import struct
from pathlib import Path

import numpy as np

from betapipe import plots, records
from betapipe.chain import CYCLES
from betapipe.model import ideal_codes

CASES = Path(__file__).resolve().parent / "cases"
VREF = 0.5
PARAMETERS = {"corner": "ss_cold", "vref": VREF}
SMALL_PNG = 150_000


def ideal_convert(parameters, vin, folder, dies, seed, noise, mismatch):
    return ideal_codes(vin, parameters["vref"])[np.newaxis, :]


def png_size(path):
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24]), len(data)


def test_chain_spectrum_keeps_its_form(tmp_path):
    codes = ideal_codes(VREF * 10 ** (-1 / 20) * np.sin(2 * np.pi * CYCLES * np.arange(64) / 64 + 0.3), VREF)
    (tmp_path / "output_codes.txt").write_text("\n".join(map(str, codes)) + "\n")
    png = tmp_path / "chain.png"
    assert plots.main([str(tmp_path), str(png), "run ci"]) == 0
    (width, height), _ = png_size(png)
    assert (width, height) == (810, 306)


def test_linearity_plot_names_run_and_corner(tmp_path):
    folder = tmp_path / "ss_cold"
    folder.mkdir()
    records.linearity(PARAMETERS, folder, ideal_convert)
    png = tmp_path / "linearity.png"
    title = plots.model_linearity(folder, png, "make linearity")
    assert "make linearity" in title and "ss_cold" in title
    (width, height), length = png_size(png)
    assert (width, height) == (900, 351)
    assert length < SMALL_PNG


def test_spectrum_plot_names_run_and_corner(tmp_path):
    folder = tmp_path / "tt"
    folder.mkdir()
    records.spectra(dict(PARAMETERS, corner="tt"), folder, ideal_convert)
    png = tmp_path / "spectrum.png"
    title = plots.model_spectrum(folder, png, "make spectrum")
    assert "make spectrum" in title and "tt" in title
    (width, height), length = png_size(png)
    assert (width, height) == (900, 351)
    assert length < SMALL_PNG


def test_dies_plot_from_the_test_case(tmp_path):
    png = tmp_path / "dies.png"
    title = plots.model_dies(CASES, png, "model_mc", corner="ss_hot")
    assert "model_mc" in title and "ss_hot" in title and "200 dies" in title
    (width, height), length = png_size(png)
    assert (width, height) == (900, 351)
    assert length < SMALL_PNG


def test_command_line_kinds_and_failures(tmp_path):
    png = tmp_path / "dies.png"
    assert plots.main(["dies", str(CASES), str(png), "model_mc"]) == 0
    assert png.exists()
    assert plots.main(["linearity", str(tmp_path), str(tmp_path / "missing.png"), "make linearity"]) == 1
    assert plots.main(["histogram", str(CASES), str(png), "model_mc"]) == 2
    assert plots.main([str(CASES)]) == 2
