import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from betapipe import loops

CASE = Path(__file__).parent / "cases" / "loop_known.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")


def case_values():
    text = CASE.read_text()
    units = {"m": 1e-3, "meg": 1e6, "k": 1e3, "p": 1e-12, "g": 1e9}
    values = {}
    for name, number, unit in re.findall(r"(\w+)=([0-9.]+)(meg|m|k|p|g)?", text.split(".param", 1)[1].splitlines()[0]):
        values[name] = float(number) * units.get(unit, 1)
    return values


def return_ratio(freq, gma, ra, ca, gmb, ro, co, load, divider):
    """Loop gain of two transconductance stages whose output also drives load (an admittance)."""
    s = 2j * math.pi * freq
    first = gma / (1 / ra + s * ca)
    second = gmb / (1 / ro + s * co + load)
    return first * second * divider


def known_loops(freq):
    v = case_values()
    s = 2j * math.pi * freq
    sum_admittance = s * v["cs"] + 1 / v["rdc"]
    series = 1 / (1 / (s * v["cf"]) + 1 / sum_admittance)
    main = return_ratio(freq, v["gma"], v["ra"], v["ca"], v["gmb"], v["ro"], v["co"], series,
                        (1 / sum_admittance) / (1 / (s * v["cf"]) + 1 / sum_admittance))
    common = return_ratio(freq, v["gma"], v["ra"], v["ca"], v["gmb"], v["ro"], v["co"], sum_admittance, 1)
    first = return_ratio(freq, v["gma"] / 10, v["ra"], v["ca"], v["gmb"], v["ro"], v["co"], sum_admittance, 1)
    return {"": main, "cm_": common, "c1_": first}


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loop_known")
    figures, _ = loops.measure_loops(CASE.read_text(), folder, ["1"])
    return figures["1"]


def test_margins_match_the_known_loops(measured):
    freq = np.logspace(2, 10, 8 * 400 + 1)
    for prefix, loop in known_loops(freq).items():
        ugf, margin = loops.crossover(freq, loop)
        assert measured[f"{prefix}ugf_hz"] == pytest.approx(ugf, rel=0.01), prefix
        assert measured[f"{prefix}pm_deg"] == pytest.approx(margin, abs=0.5), prefix


def test_a_factor_of_two_or_a_sign_is_seen(measured):
    freq = np.logspace(2, 10, 8 * 400 + 1)
    loop = known_loops(freq)[""]
    ugf, margin = loops.crossover(freq, 2 * loop)
    assert abs(measured["ugf_hz"] / ugf - 1) > 0.2 or abs(measured["pm_deg"] - margin) > 3
    _, flipped = loops.crossover(freq, -loop)
    assert abs(measured["pm_deg"] - flipped) > 90


def test_amplifier_gain_is_the_two_stages(measured):
    v = case_values()
    assert measured["dc_gain_db"] == pytest.approx(20 * math.log10(v["gma"] * v["ra"] * v["gmb"] * v["ro"]), abs=0.2)


def test_missing_probe_fails(tmp_path):
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("IC1B1"))
    with pytest.raises(loops.LoopBenchError):
        loops.measure_loops(text, tmp_path, ["1"])


def test_garbled_probe_file_fails(tmp_path):
    (tmp_path / "ac_fb_v.txt").write_text("1e2 0.5\nnot a number\n")
    with pytest.raises((loops.LoopBenchError, ValueError)):
        loops.read_wrdata(tmp_path / "ac_fb_v.txt", ["outp1", "outn1"])


def test_loop_that_never_crosses_fails():
    freq = np.logspace(2, 10, 321)
    with pytest.raises(loops.LoopBenchError):
        loops.crossover(freq, 0.5 / (1 + 1j * freq / 1e6))
    with pytest.raises(loops.LoopBenchError):
        loops.crossover(freq, np.full(freq.shape, 100.0 + 0j))


def test_output_common_mode_error_by_hand():
    # outputs at 0.812 V and 0.798 V about a vcm of 0.8 V put the common mode 5 mV high
    nodes = {"outp3": 0.812, "outn3": 0.798, "vcm": 0.8}
    assert loops.cm_error_mv(nodes, "3") == pytest.approx(5.0)
    assert loops.cm_error_mv({**nodes, "outp3": 0.792}, "3") == pytest.approx(-5.0)


def test_output_common_mode_error_needs_every_level():
    with pytest.raises(loops.LoopBenchError):
        loops.cm_error_mv({"outp1": 0.8, "outn1": 0.8}, "1")
    with pytest.raises(loops.LoopBenchError):
        loops.cm_error_mv({"outp1": float("nan"), "outn1": 0.8, "vcm": 0.8}, "1")


def test_worst_common_mode_error_keeps_its_sign():
    assert loops.worst_cm_error([2.0, -7.5, 4.0]) == -7.5
    assert loops.worst_cm_error([4.0, -7.5, 2.0][::-1]) == -7.5
    assert loops.worst_cm_error([-1.0, 3.0]) == 3.0
    assert loops.worst_cm_error([3.0, -1.0]) == 3.0
    with pytest.raises(loops.LoopBenchError):
        loops.worst_cm_error([])
    with pytest.raises(loops.LoopBenchError):
        loops.worst_cm_error([1.0, float("nan")])
