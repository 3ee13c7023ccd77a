import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "power_down.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# pd falls at 1003 ns and the bench samples at every falling clock edge, n * 100 ns.
# Power-down levels, then operating levels of the six bias lines
ASLEEP = {"vbn": 0.0, "vbnc": 0.0, "vbp": 1.8, "vbpc": 0.0, "vbo": 0.0, "vcmi": 0.0}
AWAKE = {"vbn": 0.7, "vbnc": 1.0, "vbp": 1.1, "vbpc": 0.9, "vbo": 0.55, "vcmi": 0.5}


def settling(asleep, awake, error, until):
    """PWL text: asleep up to pd, awake plus error up to until, then awake."""
    return (f"0 {asleep} 1.003u {asleep} 1.01u {awake + error} {until} {awake + error} "
            f"{until + 0.01e-6} {awake} 4.003u {awake}")


def known_deck(residue_error=0.005, residue_until=1.45e-6, line="vbn", line_error=0.015, line_until=1.95e-6,
               residue=0.4, stuck=None, stopped_ua=1.0, running_ua=1.0):
    """The bench's control section on sources with known waveforms and currents."""
    text = BENCH.read_text()
    control = text[text.index("\n.control"):text.index("\n.endc") + len("\n.endc")]
    parameters = [entry for entry in text.splitlines() if re.match(r"(?i)^(\.param|\.csparam)\b", entry)]
    lines = ["power-down bench measures on known waveforms", f".include {ROOT / 'benches' / 'ibias.sp'}",
             ".param vdd=1.8", *parameters,
             # vdda gives stopped_ua at the operating point and running_ua from 1 ns on, vddd 0.5 uA,
             # and 25 uA flow through the reference pins
             "vdda vdda 0 1.8", f"idda vdda 0 PWL(0 {stopped_ua}u 1n {running_ua}u)", "vddd vddd 0 1.8", "rddd vddd 0 3.6meg",
             "vrefp vrefp 0 1.05", "vrefn vrefn 0 0.55", "rladder vrefp vrefn 20k", "vvcm vcm 0 0.8",
             "xibias ibias bench_ibias", "rshort ibias 0 400",
             f"vr1p r1p 0 PWL({settling(0.0, 0.8 + residue / 2, residue_error / 2, residue_until)})",
             f"vr1n r1n 0 PWL({settling(0.0, 0.8 - residue / 2, -residue_error / 2, residue_until)})"]
    for name in ASLEEP:
        error = line_error * AWAKE[name] if name == line else 0.0
        asleep = AWAKE[name] if name == stuck else ASLEEP[name]
        lines.append(f"v{name} {name} 0 PWL({settling(asleep, AWAKE[name], error, line_until)})")
    return "\n".join(lines) + control + "\n.end\n"


def figures(tmp_path, **changes):
    deck = tmp_path / "power_down.sp"
    deck.write_text(known_deck(**changes))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", done.stdout)}
    assert "wake_residue_ns" in found, done.stdout + done.stderr
    return found


def test_currents_and_wake_up_of_known_waveforms(tmp_path):
    found = figures(tmp_path)
    assert found["pd_vdda_ua"] == pytest.approx(1.0, rel=1e-3)
    assert found["pd_vddd_ua"] == pytest.approx(0.5, rel=1e-3)
    assert found["pd_supply_stopped_ua"] == pytest.approx(1.5, rel=1e-3)
    assert found["pd_supply_running_ua"] == pytest.approx(1.5, rel=1e-3)
    assert found["pd_supply_ua"] == pytest.approx(1.5, rel=1e-3)
    assert found["pd_vrefp_ua"] == pytest.approx(25.0, rel=1e-3)
    assert found["pd_vrefn_ua"] == pytest.approx(-25.0, rel=1e-3)
    assert found["pd_ibias_mv"] == pytest.approx(4.0, rel=2e-3)
    # the residue is back at the edge of 1500 ns, vbn at the edge of 2000 ns
    assert found["wake_residue_ns"] == pytest.approx(497, abs=0.01)
    assert found["wake_bias_ns"] == pytest.approx(997, abs=0.01)
    assert found["wake_bias_line"] == 1
    assert found["wake_ns"] == pytest.approx(997, abs=0.01)
    assert found["settled_residue_mv"] == pytest.approx(400, abs=0.01)


def test_the_larger_of_stopped_and_running_supply_current_counts(tmp_path):
    running = figures(tmp_path, stopped_ua=1.0, running_ua=3.0)
    assert running["pd_supply_stopped_ua"] == pytest.approx(1.5, rel=1e-3)
    assert running["pd_supply_ua"] == pytest.approx(3.5, rel=1e-3)
    stopped = figures(tmp_path, stopped_ua=3.0, running_ua=1.0)
    assert stopped["pd_supply_running_ua"] == pytest.approx(1.5, rel=1e-3)
    assert stopped["pd_supply_ua"] == pytest.approx(3.5, rel=1e-3)


def test_the_later_of_residue_and_bias_sets_the_wake_up(tmp_path):
    found = figures(tmp_path, residue_until=2.25e-6, line="vcmi", line_until=1.25e-6)
    assert found["wake_residue_ns"] == pytest.approx(1297, abs=0.01)
    assert found["wake_bias_ns"] == pytest.approx(297, abs=0.01)
    assert found["wake_bias_line"] == 6
    assert found["wake_ns"] == pytest.approx(1297, abs=0.01)


def test_tolerances_are_two_millivolts_and_one_percent(tmp_path):
    inside = figures(tmp_path, residue_error=-0.0015, line="vbp", line_error=-0.007)
    assert inside["wake_ns"] == pytest.approx(97, abs=0.01)
    outside = figures(tmp_path, residue_error=-0.003, residue_until=2.65e-6, line="vbp", line_error=-0.0135)
    assert outside["wake_residue_ns"] == pytest.approx(1697, abs=0.01)
    assert outside["wake_bias_ns"] == pytest.approx(997, abs=0.01)
    assert outside["wake_bias_line"] == 3


def test_a_stage_or_line_that_never_wakes_gives_no_figure(tmp_path):
    assert "wake_ns" not in figures(tmp_path, residue=0.0)
    assert "wake_ns" not in figures(tmp_path, stuck="vbo")
