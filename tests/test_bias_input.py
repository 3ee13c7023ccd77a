import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from betapipe import loops

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "benches" / "ibias.sp"

# an independent current source card on a bias pin, written in a deck or by a script
CURRENT_SOURCE = re.compile(r"(?im)^\s*[\"']?i\w*\s+(\S+\s+ibias\S*|ibias\S*\s+\S+)\s")


def bench_texts():
    """Every deck in benches/ and every script that writes decks, except the one bias definition."""
    texts = {path: path.read_text() for path in sorted((ROOT / "benches").glob("*.sp")) if path != SOURCE}
    texts.update({path: path.read_text() for path in sorted((ROOT / "betapipe").glob("*.py"))})
    return texts


def test_no_second_bias_definition():
    for path, text in bench_texts().items():
        assert not CURRENT_SOURCE.search(text), f"{path.name} defines a current source of its own"
        assert not re.search(r"(?im)^\s*[\"']?r\w*\s+(vdda|0)\s+ibias\w*\s", text), f"{path.name} shunts the bias pin"


def test_decks_with_a_bias_pin_use_the_bench_source():
    for path in sorted((ROOT / "benches").glob("*.sp")):
        text = path.read_text()
        pins = re.findall(r"(?im)^x\w+\s+(ibias\w*)\s.*\bbias\s*$|^x\w+ .*\s(ibias\w*)\s+clk\b", text)
        if not pins:
            continue
        assert ".include $ROOT/benches/ibias.sp" in text, path.name
        for pin in {one or other for one, other in pins}:
            assert re.search(rf"(?im)^x\w+\s+{pin}\s+bench_ibias\s*$", text), f"{path.name}: {pin} has no bench_ibias"


def test_loop_decks_use_the_bench_source():
    stages = loops.stage_list("mdac1") + loops.stage_list("stages")
    text = loops.deck(stages, "header.spice", "netlist.spice", False, 1.8)
    assert f".include {loops.IBIAS_DECK}" in text
    assert len(re.findall(r"(?m)^XIBIAS\d+ ibias\d+ bench_ibias$", text)) == len(stages)
    assert not CURRENT_SOURCE.search(text)


def test_bias_current_read_and_held():
    assert loops.bias_current_ua({"ibias1": 9.992e-6}, "1") == pytest.approx(9.992)
    assert loops.bias_current_ua({"ibias2": 10.09e-6}, "2") == pytest.approx(10.09)
    for wrong in (9.2e-6, 11.0e-6, 5e-6, 20e-6, -10e-6):
        with pytest.raises(loops.LoopBenchError):
            loops.bias_current_ua({"ibias1": wrong}, "1")
    with pytest.raises(loops.LoopBenchError):
        loops.bias_current_ua({"ibias3": 10e-6}, "1")
    with pytest.raises(loops.LoopBenchError):
        loops.bias_current_ua({"ibias1": math.nan}, "1")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_bench_source_delivers_ten_microamps(tmp_path):
    # The pin is held at 0.5 V and 1.2 V, beyond the bias diode's range at every corner.
    lines = ["bench bias source", f".include {SOURCE}", "xibias pin bench_ibias", "vpin pin 0 DC 0.5",
             ".control", "op", "print i(v.xibias.vsense)", "alter vpin dc=1.2", "op", "print i(v.xibias.vsense)",
             ".endc", ".end"]
    deck = tmp_path / "source.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    currents = [float(value) for value in re.findall(r"(?m)^i\(v\.xibias\.vsense\)\s*=\s*(\S+)", done.stdout)]
    assert len(currents) == 2, done.stdout + done.stderr
    for current in currents:
        assert current == pytest.approx(10e-6, rel=0.002)
    assert currents[0] > currents[1]


def test_bench_current_follows_the_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_IBIAS_UA", raising=False)
    assert loops.bench_current_ua() == 10.0
    monkeypatch.setenv("SIGNOFF_IBIAS_UA", "2.5")
    assert loops.bench_current_ua() == 2.5
    assert ".param ibias_ua=2.5" in loops.bias_source_lines()
    assert loops.bias_current_ua({"ibias1": 2.49e-6}, "1") == pytest.approx(2.49)
    with pytest.raises(loops.LoopBenchError):
        loops.bias_current_ua({"ibias1": 9.99e-6}, "1")
    for wrong in ("0", "-3", "nan", "ten"):
        monkeypatch.setenv("SIGNOFF_IBIAS_UA", wrong)
        with pytest.raises((loops.LoopBenchError, ValueError)):
            loops.bench_current_ua()


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_bench_source_follows_ibias_ua(tmp_path):
    lines = ["bench bias source, cut", f".include {SOURCE}", ".param ibias_ua=3", "xibias pin bench_ibias",
             "vpin pin 0 DC 0.5", ".control", "op", "print i(v.xibias.vsense)", ".endc", ".end"]
    deck = tmp_path / "source.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    currents = [float(value) for value in re.findall(r"(?m)^i\(v\.xibias\.vsense\)\s*=\s*(\S+)", done.stdout)]
    assert currents == [pytest.approx(3e-6, rel=0.002)], done.stdout + done.stderr
