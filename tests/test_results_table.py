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


def write_values(path, figures):
    text = "row,where,value,unit,netlist\n"
    for (name, where), value in figures.items():
        text += f"{name},{where},{value},ps,schematic\n"
    path.write_text(text)
    return path


def test_wire_table_gives_move_and_margin_at_the_doubled_load(tmp_path):
    rows = {"lock": (None, 20.0, "ps", False), "phase_margin": (45.0, None, "deg", False)}
    base = results_table.values(write_values(tmp_path / "base.csv", {("lock", "ss"): 11.0, ("phase_margin", "ss"): 57.0}))
    doubled = results_table.values(write_values(tmp_path / "doubled.csv", {("lock", "ss"): 13.0, ("phase_margin", "ss"): 55.5}))
    lines, missing = results_table.wire_table(rows, base, doubled)
    assert missing == 0
    assert lines[2] == "| lock (ps) | ≤ 20 | ss | 11 | 13 | +2 | 7 |"
    assert lines[3] == "| phase_margin (deg) | ≥ 45 | ss | 57 | 55.5 | -1.5 | 10.5 |"


def test_wire_table_counts_a_figure_that_the_doubled_run_lacks(tmp_path):
    rows = {"lock": (None, 20.0, "ps", False)}
    base = {("lock", "tt"): 3.0, ("lock", "ss"): 11.0}
    lines, missing = results_table.wire_table(rows, base, {("lock", "tt"): 4.0})
    assert missing == 1
    assert "no figure" in lines[3]


def test_crossing_table_marks_misses_and_takes_the_least_margin_in_any_order():
    rows = {"pump_current": (None, 15.0, "%", False), "phase_margin": (45.0, None, "deg", False)}
    for order in (("cold", "hot"), ("hot", "cold")):
        figures = {"cold": {"pump_current": 38.8, "phase_margin": 58.8}, "hot": {"pump_current": 5.0, "phase_margin": 50.0}}
        lines, misses = results_table.crossing_table(rows, {label: figures[label] for label in order})
        assert misses == 1
        assert "**38.8** (missed)" in lines[2] and lines[2].endswith("| -23.8 |")
        assert lines[3].endswith("| 5 |")


def test_crossing_run_with_two_settings_fails(tmp_path):
    path = write_values(tmp_path / "values.csv", {("lock", "ss temp=-40.0"): 3.0, ("lock", "ss temp=125"): 4.0})
    with pytest.raises(ValueError):
        results_table.crossing_figures(path)


def test_merit_of_the_datasheet_figures():
    print("10.32 ps and 2.17 mW: 10 log10((10.32e-12)^2 2.17) = -216.4 dB")
    assert results_table.merit(10.32, 2.17) == pytest.approx(-216.36, abs=0.01)
    assert results_table.merit(5.16, 2.17) == pytest.approx(-216.36 - 6.02, abs=0.01)
    assert results_table.merit(10.32, 4.34) == pytest.approx(-216.36 + 3.01, abs=0.01)
    with pytest.raises(ValueError):
        results_table.merit(0.0, 2.17)


def test_merit_lines_at_each_corner_with_a_jitter_figure():
    figures = {("jitter", "ss"): 10.32, ("jitter_typical", "tt"): 8.058, ("jitter_fast", "ff"): 6.415,
               ("power", "tt"): 2.17, ("lock", "tt"): 3.0}
    lines = results_table.merit_lines(figures, ["jitter", "jitter_typical", "jitter_fast"], ["power"])
    assert [line.split(":")[0] for line in lines] == [f"figure of merit at {corner}" for corner in ("tt", "ss", "ff")]
    assert "-218.5 dB" in lines[0] and "power at tt" in lines[0]
    assert "-216.4 dB" in lines[1] and "estimate at ss" in lines[1] and "power at tt" in lines[1]
    assert "-220.5 dB" in lines[2]
    assert results_table.merit_lines({("lock", "tt"): 3.0}, ["jitter"], ["power"]) == []
    assert "no power figure" in results_table.merit_lines({("jitter", "ss"): 10.32}, ["jitter"], ["power"])[0]


def test_merit_takes_a_corner_s_own_power_first():
    figures = {("jitter", "ss"): 10.0, ("power", "ss"): 1.0, ("power", "tt"): 100.0}
    assert "-220.0 dB" in results_table.merit_lines(figures, ["jitter"], ["power"])[0]


def test_merit_rows_at_one_corner_must_agree():
    figures = {("jitter", "ss"): 10.32, ("jitter_stretch", "ss"): 9.0, ("power", "tt"): 2.17}
    with pytest.raises(ValueError):
        results_table.merit_lines(figures, ["jitter", "jitter_stretch"], ["power"])


def test_rows_of_a_figure_in_the_configurations():
    names = results_table.figure_rows([results_table.ROOT / "signoff/duffel_clock.limits.toml",
                                       results_table.ROOT / "signoff/duffel_clock.toml"], "noise.jitter_rms_ps")
    assert {"jitter", "jitter_stretch", "jitter_typical", "jitter_fast"} <= set(names)
