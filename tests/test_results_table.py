"""Results table from a sign-off run"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import results_table  # noqa: E402


def test_margin_of_both_senses():
    assert results_table.margin(7.0, None, 10.0) == pytest.approx(3.0)
    assert results_table.margin(12.0, None, 10.0) == pytest.approx(-2.0)
    assert results_table.margin(50.0, 45.0, None) == pytest.approx(5.0)
    assert results_table.margin(5.0, 2.0, 12.0) == pytest.approx(3.0)


def test_table_takes_least_margin_over_corners_in_any_order(tmp_path):
    rows = {"lock": (None, 20.0, "ps", False), "phase_margin": (45.0, None, "deg", False)}
    for order in (("tt", "ss", "ff"), ("ff", "ss", "tt")):
        path = tmp_path / "values.csv"
        text = "row,where,value,unit,netlist\n"
        figures = {"tt": (3.0, 58.0), "ss": (12.0, 56.0), "ff": (5.0, 57.0)}
        for corner in order:
            text += f"lock,{corner},{figures[corner][0]},ps,schematic\n"
            text += f"phase_margin,{corner},{figures[corner][1]},deg,schematic\n"
        path.write_text(text)
        lines = results_table.table(rows, results_table.values(path))
        assert lines[2].endswith("| 8 |")
        assert lines[3].endswith("| 11 |")


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nlock,3\n")
    with pytest.raises(ValueError):
        results_table.values(path)
    path.write_text("row,where,value,unit,netlist\nlock,tt,nan,ps,schematic\n")
    with pytest.raises(ValueError):
        results_table.values(path)
    assert results_table.main(["results_table.py", str(tmp_path / "absent.csv")]) == 1
