import math

import pytest

from betapipe.datasheet import corner_of, merit, read_values, rows, schreier_db, table, walden_j_per_step


def test_where_names_its_corner():
    assert corner_of("ss_cold, sigma of 50 samples") == "ss_cold"
    assert corner_of("ff_cold temp=85") == "ff_cold"
    with pytest.raises(ValueError):
        corner_of("nokit")


def test_table_places_each_value_under_its_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "sndr,ss_hot,48.9081,dB,schematic\n"
                    "model_yield,ss_cold,100,%,schematic\n"
                    "model_agreement,tt,,dB,schematic\n")
    values = read_values(path)
    assert values == {"sndr": {"ss_hot": 48.9081}, "model_yield": {"ss_cold": 100.0}}
    lines = table(values).split("\n")
    assert len(lines) == 2 + len(rows())
    sndr = next(line for line in lines if line.startswith("| SNDR, transistor chain, every corner "))
    assert sndr.split(" | ")[3:8] == ["", "", "48.91", "", ""]
    yield_line = next(line for line in lines if "200 dies" in line)
    assert "| 100 |" in yield_line and "model" in yield_line


# 6.02 ENOB + 1.76 dB: 49.92 dB is exactly 8 bits, so 2.56 mW at 10 MS/s is 1 pJ per step
def test_walden_figure_of_merit():
    assert walden_j_per_step(2.56e-3, 49.92) == pytest.approx(1e-12)
    assert walden_j_per_step(2.56e-3, 49.92 - 6.02) == pytest.approx(2e-12)
    with pytest.raises(ValueError):
        walden_j_per_step(0.0, 49.92)


# 5 MHz over 5 mW is 90 dB
def test_schreier_figure_of_merit():
    assert schreier_db(5e-3, 49.0) == pytest.approx(139.0)
    assert schreier_db(2.5e-3, 49.0) == pytest.approx(139.0 + 10 * math.log10(2))


def test_merit_reads_the_tt_rows_and_fails_without_them():
    figures = merit({"sndr_typical": {"tt": 49.92}, "power": {"tt": 2.56}})
    assert figures["walden_fj_per_step"] == pytest.approx(1000)
    with pytest.raises(ValueError):
        merit({"sndr_typical": {"tt": 49.92}, "power": {"ss_cold": 2.56}})
