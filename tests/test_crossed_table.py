import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "crossed"))
import table  # noqa: E402

ROWS = [{"name": "psrr_dc", "min": 26}, {"name": "s11", "max": -7},
        {"name": "phase", "min": 78, "max": 102}, {"name": "nf"}]


def values_file(path, records):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},dB,schematic" for row, where, value in records]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("first, second", [(35.0, 24.0), (24.0, 35.0)])
def test_the_lower_value_of_a_minimum_row_is_kept(tmp_path, first, second):
    path = values_file(tmp_path / "v.csv", [("psrr_dc", "x", first), ("psrr_dc", "x", second)])
    assert table.load_values(path, ROWS)[("psrr_dc", "x")] == 24.0


@pytest.mark.parametrize("first, second", [(-12.0, -20.0), (-20.0, -12.0)])
def test_the_higher_value_of_a_maximum_row_is_kept(tmp_path, first, second):
    path = values_file(tmp_path / "v.csv", [("s11", "x", first), ("s11", "x", second)])
    assert table.load_values(path, ROWS)[("s11", "x")] == -12.0


@pytest.mark.parametrize("first, second", [(80.0, 97.0), (97.0, 80.0)])
def test_the_value_nearer_either_limit_of_a_window_is_kept(tmp_path, first, second):
    path = values_file(tmp_path / "v.csv", [("phase", "x", first), ("phase", "x", second)])
    assert table.load_values(path, ROWS)[("phase", "x")] == 80.0


def test_corners_are_kept_apart(tmp_path):
    path = values_file(tmp_path / "v.csv", [("psrr_dc", "a", 30.0), ("psrr_dc", "b", 28.0)])
    assert table.load_values(path, ROWS) == {("psrr_dc", "a"): 30.0, ("psrr_dc", "b"): 28.0}


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(table.TableError):
        table.load_values(tmp_path / "absent.csv", ROWS)
    path = values_file(tmp_path / "v.csv", [("psrr_dc", "x", "none")])
    with pytest.raises(table.TableError):
        table.load_values(path, ROWS)
    (tmp_path / "w.csv").write_text("name,value\npsrr_dc,30\n")
    with pytest.raises(table.TableError):
        table.load_values(tmp_path / "w.csv", ROWS)
