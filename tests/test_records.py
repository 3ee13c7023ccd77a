import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from betapipe import records
from betapipe.linearity import code_density
from betapipe.model import ideal_codes
from betapipe.spectrum import sine_figures

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VREF = 0.5
PARAMETERS = {"corner": "tt", "vref": VREF}


def ideal_converter(dropped=None, top=255):
    """A stand-in for model.convert that quantizes ideally, can skip one code and can stop below the top."""
    calls = []

    def convert(parameters, vin, folder, dies, seed, noise, mismatch):
        calls.append({"seed": seed, "noise": noise, "mismatch": mismatch, "dies": dies})
        codes = np.minimum(ideal_codes(vin, parameters["vref"]), top)
        if dropped is not None:
            codes[codes == dropped] = dropped + 1
        return codes[np.newaxis, :]

    convert.calls = calls
    return convert


# cycle counts

@pytest.mark.parametrize("name, target", [("nyquist", 2048), ("quarter", 1024)])
def test_cycle_counts_are_odd_co_prime_and_just_below_target(name, target):
    cycles = records.TONES[name]["cycles"]
    assert cycles % 2 == 1
    assert math.gcd(cycles, records.RECORD) == 1
    assert target * 0.99 < cycles < target


@pytest.mark.parametrize("name", ["nyquist", "quarter"])
def test_harmonics_fold_onto_distinct_bins_clear_of_tone_and_dc(name):
    cycles = records.TONES[name]["cycles"]
    places = []
    for order in range(2, 6):
        place = order * cycles % records.RECORD
        places.append(min(place, records.RECORD - place))
    assert len(set(places)) == 4
    assert all(abs(place - cycles) >= 10 and place >= 10 for place in places)


def test_tone_frequencies():
    assert records.tone_frequency(2039) == pytest.approx(4.978027e6, rel=1e-6)
    assert records.tone_frequency(1021) == pytest.approx(2.492676e6, rel=1e-6)


def test_seeds_differ_between_records():
    seeds = [records.LINEARITY_SEED] + [setting["seed"] for setting in records.TONES.values()]
    assert len(set(seeds)) == len(seeds)


# record amplitudes

@pytest.mark.parametrize("name, dbfs", [("nyquist", -1.0), ("quarter", -6.0)])
def test_tone_level_in_dbfs(name, dbfs):
    setting = records.TONES[name]
    vin = records.tone(setting["cycles"], setting["dbfs"], VREF)
    assert np.max(np.abs(vin)) == pytest.approx(VREF * 10 ** (dbfs / 20), rel=1e-4)
    found = sine_figures(ideal_codes(vin, VREF), setting["cycles"])
    assert found["signal_dbfs"] == pytest.approx(dbfs, abs=0.05)


def test_ideal_quantizer_at_minus_1_dbfs_is_near_48_9_db():
    # 6.02 * 8 + 1.76 - 1 = 48.9 dB, give or take the record's own quantization pattern
    setting = records.TONES["nyquist"]
    found = sine_figures(ideal_codes(records.tone(setting["cycles"], -1.0, VREF), VREF), setting["cycles"])
    assert found["sndr_db"] == pytest.approx(48.9, abs=0.5)


def test_ramp_overranges_both_ends_and_fills_codes_evenly():
    vin = records.ramp(VREF)
    assert vin.size == records.RAMP_SAMPLES >= 2 ** 16
    assert vin[0] == pytest.approx(-1.02 * VREF) and vin[-1] == pytest.approx(1.02 * VREF)
    counts = np.bincount(ideal_codes(vin, VREF), minlength=256)
    inner = counts[1:-1]
    assert inner.max() - inner.min() <= 1
    assert counts[0] > inner.mean() and counts[-1] > inner.mean()
    assert code_density(ideal_codes(vin, VREF))["dnl_max"] < 0.002


# the records with a stand-in converter

def test_linearity_of_an_ideal_converter(tmp_path):
    convert = ideal_converter()
    figures, notes = records.linearity(PARAMETERS, tmp_path, convert)
    assert convert.calls == [{"seed": records.LINEARITY_SEED, "noise": True, "mismatch": False, "dies": 1}]
    assert figures["missing_codes"] == 0 and notes == []
    assert figures["dnl_max_lsb"] < 0.002 and figures["inl_max_lsb"] < 0.002
    assert figures["hits_per_code"] == pytest.approx(records.RAMP_SAMPLES / 256 / 1.02, rel=1e-3)

    table = records.read_linearity(tmp_path / records.LINEARITY_FILE)
    assert "model at tt" in table["title"]
    assert list(table["code"]) == list(range(1, 255))
    assert np.max(np.abs(table["dnl"])) == pytest.approx(figures["dnl_max_lsb"], abs=1e-6)


def test_linearity_reports_a_missing_code(tmp_path):
    figures, notes = records.linearity(PARAMETERS, tmp_path, ideal_converter(dropped=100))
    assert figures["missing_codes"] == 1
    assert notes == ["missing codes 100"]
    assert figures["dnl_min_lsb"] == pytest.approx(-1.0)
    assert figures["dnl_max_lsb"] == pytest.approx(1.0, abs=0.01)


def test_linearity_refuses_a_ramp_that_misses_an_end_code(tmp_path):
    with pytest.raises(records.RecordError, match="end codes"):
        records.linearity(PARAMETERS, tmp_path, ideal_converter(top=254))


def test_spectra_of_an_ideal_converter(tmp_path):
    convert = ideal_converter()
    figures, notes = records.spectra(PARAMETERS, tmp_path, convert)
    assert notes == []
    assert [call["seed"] for call in convert.calls] == [setting["seed"] for setting in records.TONES.values()]
    assert all(call["mismatch"] is False and call["noise"] is True for call in convert.calls)
    assert figures["nyquist_signal_dbfs"] == pytest.approx(-1.0, abs=0.05)
    assert figures["quarter_signal_dbfs"] == pytest.approx(-6.0, abs=0.05)
    for name in records.TONES:
        for key in records.SPECTRUM_FIGURES:
            assert math.isfinite(figures[f"{name}_{key}"])
        title, codes = records.read_codes(tmp_path / f"{name}_codes.txt")
        assert f"{records.TONES[name]['cycles']} cycles" in title
        setting = records.TONES[name]
        expected = ideal_codes(records.tone(setting["cycles"], setting["dbfs"], VREF), VREF)
        assert np.array_equal(codes, expected)


# file formats

def test_codes_read_back(tmp_path):
    path = tmp_path / "codes.txt"
    records.write_codes(path, [0, 255, 128], "three codes")
    assert records.read_codes(path, samples=3)[0] == "three codes"
    assert list(records.read_codes(path, samples=3)[1]) == [0, 255, 128]
    with pytest.raises(records.RecordError, match="holds 3 codes"):
        records.read_codes(path)
    path.write_text("# bad\n12\n256\n")
    with pytest.raises(records.RecordError, match="not a code"):
        records.read_codes(path, samples=2)


def test_linearity_table_refuses_a_short_or_broken_file(tmp_path):
    path = tmp_path / records.LINEARITY_FILE
    path.write_text("# title\n1 10 0.0 0.0\n2 10 0.0 0.0\n")
    with pytest.raises(records.RecordError, match="inner codes"):
        records.read_linearity(path)
    path.write_text("# title\n1 10 zero 0.0\n")
    with pytest.raises(records.RecordError, match="expected"):
        records.read_linearity(path)
    path.write_text("1 10 0.0 0.0\n")
    with pytest.raises(records.RecordError, match="title"):
        records.read_linearity(path)


def test_die_dnl_case_has_model_mc_shape():
    dnl = records.read_die_dnl(CASES / "die_dnl.txt", dies=200)
    assert dnl.shape == (200, 254)
    assert dnl[7, 127] == -1.0
    assert records.dies_within(dnl, 0.5) == 198


def test_die_dnl_refuses_a_short_line(tmp_path):
    path = tmp_path / "die_dnl.txt"
    path.write_text(" ".join(["0"] * 253) + "\n")
    with pytest.raises(records.RecordError, match="253 values"):
        records.read_die_dnl(path)
    path.write_text(" ".join(["0"] * 254) + "\n")
    with pytest.raises(records.RecordError, match="expected 200"):
        records.read_die_dnl(path, dies=200)


# command line

def test_main_needs_a_record_name_and_signoff_environment(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert records.main([]) == 2
    assert records.main(["noise"]) == 2
    assert records.main(["linearity"]) == 2


def test_main_fails_without_the_corner_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert records.main(["spectrum"]) == 1


def test_only_plots_imports_matplotlib():
    script = ("import pkgutil, importlib, sys, betapipe\n"
              "for module in pkgutil.iter_modules(betapipe.__path__):\n"
              "    if module.name != 'plots':\n"
              "        importlib.import_module('betapipe.' + module.name)\n"
              "print('matplotlib' in sys.modules)\n")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "False"
