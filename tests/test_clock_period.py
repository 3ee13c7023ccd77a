import re

import numpy as np
import pytest

from betapipe import chain, loops


def pulses(monkeypatch, tclk_ns):
    """{source: (delay, width, period)} in ns of the loop bench's clocked phases."""
    monkeypatch.setenv("SIGNOFF_TCLK_NS", tclk_ns)
    found = {}
    for line in loops._sources(False, 1.8):
        match = re.match(r"V(\w+) \S+ 0 PULSE\(\S+ \S+ (\S+)n 0.5n 0.5n (\S+)n (\S+)n\)", line)
        if match:
            found[match[1].lower()] = tuple(float(value) for value in match.groups()[1:])
    return found


# loop bench

def test_loop_bench_clock_at_10_ms_per_s(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TCLK_NS", raising=False)
    assert loops.clock_period() == pytest.approx(100e-9)
    assert loops.end_time(loops.clock_period()) == pytest.approx(2998e-9)
    assert loops.transient_control([]).split("\n")[0] == "tran 0.2n 2998.0n 2898.0n 0.5n"


def test_loop_bench_phases_follow_the_period(monkeypatch):
    phases = pulses(monkeypatch, "400")
    assert phases["ph1"] == (801, 197.5, 400)
    assert phases["ph1e"] == (801, 196.5, 400)
    assert phases["ph2"] == (1001, 197.5, 400)
    assert phases["selzb"] == (1001, 197.5, 400)
    # ph2 is down 1.5 ns before the next ph1 starts to rise, and the transient stops 1 ns before ph2 falls
    delay, width, period = phases["ph2"]
    assert phases["ph1"][0] + period - (delay + width + 1) == pytest.approx(1.5)
    end = loops.end_time(loops.clock_period()) * 1e9
    assert (end - (delay + 0.5 + width)) % period == pytest.approx(period - 1)
    assert loops.transient_control([]).split("\n")[0] == "tran 0.2n 11998.0n 11598.0n 0.5n"


def test_loop_bench_phases_at_10_ms_per_s_when_set(monkeypatch):
    assert pulses(monkeypatch, "100.0")["ph2"] == (251, 47.5, 100)


@pytest.mark.parametrize("value", ["fast", "nan", "-100", "10"])
def test_loop_bench_refuses_a_bad_period(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_TCLK_NS", value)
    with pytest.raises(loops.LoopBenchError):
        loops.clock_period()


# chain post

def test_chain_takes_the_given_period(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TCLK_NS", raising=False)
    assert chain.given_period_ns() == 100.0
    monkeypatch.setenv("SIGNOFF_TCLK_NS", "400.0")
    assert chain.given_period_ns() == 400.0


@pytest.mark.parametrize("value", ["slow", "inf", "0"])
def test_chain_refuses_a_bad_period(monkeypatch, value):
    monkeypatch.setenv("SIGNOFF_TCLK_NS", value)
    with pytest.raises(ValueError):
        chain.given_period_ns()


def test_chain_checks_the_clock_against_the_given_period():
    rising = 200e-9 + np.arange(70) * 400e-9
    assert chain.checked_period(list(rising), 400) == pytest.approx(400e-9)
    with pytest.raises(ValueError):
        chain.checked_period(list(rising), 200)
    with pytest.raises(ValueError):
        chain.checked_period(list(rising), 800)
    with pytest.raises(ValueError):
        chain.checked_period([200e-9], 400)
