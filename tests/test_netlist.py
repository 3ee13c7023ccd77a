import pytest

from betapipe.netlist import NetlistError, evaluate, gate_loads, number, read_subcircuits

CASE = "tests/cases/loads_known.sp"


def test_numbers_with_suffixes():
    assert number("150f") == pytest.approx(150e-15)
    assert number("10u") == pytest.approx(10e-6)
    assert number("1meg") == pytest.approx(1e6)
    assert number("2.5") == 2.5
    with pytest.raises(NetlistError):
        number("ten")


def test_gate_widths_follow_the_scale_through_the_hierarchy():
    widths, capacitance = gate_loads(read_subcircuits([CASE]), "top", ["g", "gb"], skip={"driver"})
    # g: nfets of pair XP at 0.5 and 0.25, pfets of pair XQ at 1 and 0.5
    assert widths["g"][("nfet_01v8_lvt", 0.15)] == pytest.approx(6 * (0.5 + 0.25))
    assert widths["g"][("pfet_01v8_lvt", 0.35)] == pytest.approx(12 * (1 + 0.5))
    assert widths["gb"][("pfet_01v8_lvt", 0.35)] == pytest.approx(12 * (0.5 + 0.25))
    assert widths["gb"][("nfet_01v8_lvt", 0.15)] == pytest.approx(6 * (1 + 0.5))
    assert capacitance["g"] == pytest.approx(20e-15 + 2.0e-15 * 100 + 0.19e-15 * 40)
    assert capacitance["gb"] == 0


def test_skipped_subcircuit_is_left_out_and_counted_otherwise():
    widths, _ = gate_loads(read_subcircuits([CASE]), "top", ["clk"], skip={"driver"})
    assert widths["clk"] == {}
    widths, _ = gate_loads(read_subcircuits([CASE]), "top", ["clk"])
    assert widths["clk"] == {("pfet_01v8", 0.15): 5}


def test_unknown_subcircuit_or_parameter_fails(tmp_path):
    path = tmp_path / "bad.sp"
    path.write_text(".subckt top a b\nX1 a b missing\n.ends top\n")
    with pytest.raises(NetlistError):
        gate_loads(read_subcircuits([path]), "top", ["a"])
    path.write_text(".subckt top a b\nX1 a b a b sky130_fd_pr__nfet_01v8 w={2*q} l=0.15\n.ends top\n")
    with pytest.raises(NetlistError):
        gate_loads(read_subcircuits([path]), "top", ["b"])


def test_square_root_in_an_expression():
    # the Miller capacitor's length at k = 0.25: 350 sqrt(0.25) / 2 / 13.2 - 0.15 = 6.4788 um
    assert evaluate("{350*sqrt(k)/2/13.2-0.15}", {"k": 0.25}) == pytest.approx(6.47879, rel=1e-5)
    with pytest.raises(NetlistError):
        evaluate("{exp(k)}", {"k": 0.25})
