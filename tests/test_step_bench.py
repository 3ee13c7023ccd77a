import re
import shutil
from pathlib import Path

import pytest

from betapipe import blocks

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "mdac1_step.sp"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

# The clock's 22nd and 23rd amplification phases end with ph2e crossing ph2eb at 2200.25 ns and
# 2300.25 ns, and a stretch of 500 ns (set here in place of the bench's own) moves those crossings
# to 2700.25 ns and 2800.25 ns. The
# residue below rises at 50 V/us inside the 22nd phase and holds its value at each crossing.
RESIDUE = ("0 0 2.1u -0.47 2.151u -0.47 2.17u 0.48 2.21u 0.48 2.26u -0.47 2.31u -0.47 "
           "2.6u {settled_first} 2.72u {settled_first} 2.75u {settled_second} 3u {settled_second}")

# output common mode out of 20 mV until 600 ns, vcmi until 1100 ns
EARLY_CM = "0 1.5 0.65u 0.85 0.66u 0.81 1.2u 0.81 1.21u 0.8 3u 0.8"
LATE_VCMI = "0 0 1.15u 0.8 1.16u 0.84 3u 0.84"

# vcmi out of 20 mV until 300 ns, the output common mode back out at 1500 ns alone
EARLY_VCMI = "0 0 0.35u 0.8 0.36u 0.84 3u 0.84"
LATE_CM = "0 1.5 0.65u 0.85 0.66u 0.81 1.45u 0.81 1.46u 0.85 1.55u 0.85 1.56u 0.8 3u 0.8"


# At a 400 ns clock the same phases end at 8800.25 ns and 9200.25 ns, and stretched at 9300.25 ns
# and 9700.25 ns. The residue rises at 12.5 V/us inside the 22nd phase, which lasts 200 ns.
RESIDUE_400 = ("0 0 8.4u -0.47 8.604u -0.47 8.68u 0.48 8.84u 0.48 9.04u -0.47 9.24u -0.47 "
               "9.28u {settled_first} 9.32u {settled_first} 9.36u {settled_second} 12u {settled_second}")


def bench_parts(tclk_ns=None):
    """Parameters, clock, saves and control section of the step bench, without its circuit."""
    text = BENCH.read_text()
    control = text[text.index("\n.control"):text.index("\n.endc") + len("\n.endc")]
    kept = [line for line in text.splitlines()
            if re.match(r"(?i)^(\.param|\.csparam|\.save|vclk|vclkhold|rclk)\b", line)]
    kept = [re.sub(r"(?i)^\.param hold=.*", ".param hold=500n", line) for line in kept]
    # a later .param wins, as when a row sets the clock period
    if tclk_ns is not None:
        kept.append(f".param tclk_ns={tclk_ns}")
    return "\n".join(kept) + control


def known_deck(settled_first=0.4805, settled_second=-0.4712, cm=EARLY_CM, vcmi=LATE_VCMI, drop=None, stuck=False,
               tclk_ns=None):
    shape = RESIDUE if tclk_ns is None else RESIDUE_400
    residue = shape.format(settled_first=settled_first, settled_second=settled_second)
    circuit = f"""* known waveforms for the step bench
.param vdd=1.8
.include {ROOT / "benches" / "ibias.sp"}
xibias ibias bench_ibias
vpin ibias 0 0.77
rload clk 0 1meg
bph2 ph2 0 v=v(clk)
bph2b ph2b 0 v=1.8-v(clk)
bph2e ph2e 0 v=v(clk)
bph2eb ph2eb 0 v=1.8-v(clk)
vres res 0 PWL({residue})
vcmo cmo 0 PWL({cm})
vvcmi vcmi 0 PWL({vcmi})
br1p r1p 0 v=v(cmo)+0.5*v(res)
br1n r1n 0 v=v(cmo)-0.5*v(res)
"""
    if stuck:
        circuit = circuit.replace("ph2e 0 v=v(clk)", "ph2e 0 v=1.8").replace("ph2eb 0 v=1.8-v(clk)", "ph2eb 0 v=0")
    if drop:
        circuit = "\n".join(line for line in circuit.splitlines() if not line.startswith(drop))
    return circuit + "\n" + bench_parts(tclk_ns) + "\n.end\n"


def run(tmp_path, name, **kwargs):
    return blocks._ngspice(tmp_path, name, known_deck(**kwargs))


def test_residue_error_against_the_stretched_phase(tmp_path):
    values = run(tmp_path, "known")
    assert values["ibias_ua"] == pytest.approx(10 - 0.77 / 100e6 * 1e6, abs=1e-4)
    assert values["t_amp_ns"] == pytest.approx(50.0, abs=0.1)
    assert values["slew_v_per_us"] == pytest.approx(50.0, rel=0.02)
    assert values["residue_first_mv"] == pytest.approx(480.5, abs=0.01)
    assert values["residue_second_mv"] == pytest.approx(-471.2, abs=0.01)
    assert values["error_first"] == pytest.approx(0.5, abs=0.01)
    assert values["error_second"] == pytest.approx(1.2, abs=0.01)
    assert values["settle_error_mv"] == pytest.approx(1.2, abs=0.01)
    assert values["offset_mv"] == pytest.approx(4.65, abs=0.01)


def test_worst_residue_error_in_the_other_order(tmp_path):
    values = run(tmp_path, "swapped", settled_first=0.4815, settled_second=-0.4707)
    assert values["settle_error_mv"] == pytest.approx(1.5, abs=0.01)
    assert values["offset_mv"] == pytest.approx(5.4, abs=0.01)


def test_startup_takes_the_later_of_the_two(tmp_path):
    values = run(tmp_path, "late_vcmi")
    assert values["settled_output_cm"] == pytest.approx(0.8, abs=1e-6)
    assert values["settled_vcmi"] == pytest.approx(0.84, abs=1e-6)
    assert values["startup_output_cm_ns"] == pytest.approx(700)
    assert values["startup_vcmi_ns"] == pytest.approx(1200)
    assert values["startup_ns"] == pytest.approx(1200)


def test_startup_counts_a_later_excursion(tmp_path):
    values = run(tmp_path, "late_cm", cm=LATE_CM, vcmi=EARLY_VCMI)
    assert values["startup_output_cm_ns"] == pytest.approx(1600)
    assert values["startup_vcmi_ns"] == pytest.approx(400)
    assert values["startup_ns"] == pytest.approx(1600)


def test_missing_output_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        run(tmp_path, "no_r1n", drop="br1n")


def test_early_phase_that_never_falls_fails(tmp_path):
    with pytest.raises(blocks.BlockError):
        run(tmp_path, "stuck", stuck=True)


def test_residue_error_at_a_400_ns_clock(tmp_path):
    values = run(tmp_path, "slow_clock", tclk_ns=400)
    assert values["t_amp_ns"] == pytest.approx(200.0, abs=0.2)
    assert values["slew_v_per_us"] == pytest.approx(12.5, rel=0.02)
    assert values["residue_first_mv"] == pytest.approx(480.5, abs=0.01)
    assert values["residue_second_mv"] == pytest.approx(-471.2, abs=0.01)
    assert values["error_first"] == pytest.approx(0.5, abs=0.01)
    assert values["error_second"] == pytest.approx(1.2, abs=0.01)
    assert values["settle_error_mv"] == pytest.approx(1.2, abs=0.01)


def test_worst_residue_error_at_a_400_ns_clock_in_the_other_order(tmp_path):
    values = run(tmp_path, "slow_clock_swapped", settled_first=0.4815, settled_second=-0.4707, tclk_ns=400)
    assert values["settle_error_mv"] == pytest.approx(1.5, abs=0.01)
