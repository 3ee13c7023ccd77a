import pytest

from betapipe.datasheet import corner_of, read_values, rows, table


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
