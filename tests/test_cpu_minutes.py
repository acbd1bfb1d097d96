"""CPU summary of a sign-off run"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import cpu_minutes  # noqa: E402


def write_log(root, bench, corner, text):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_sum_counts_clean_and_fault_runs(tmp_path):
    write_log(tmp_path / "spec", "ring", "tt", "[ring] start\nf_low_ghz = 2.1\ncpu_minutes = 2.5\n")
    write_log(tmp_path / "spec", "ring", "ss", "cpu_minutes = 4\n")
    write_log(tmp_path / "faults/short/run/spec", "pump", "ff", "cpu_minutes = 0.5\n")
    write_log(tmp_path / "faults/clean-spec/run/spec", "loop", "tt", "cpu_minutes = 99\n")
    rows = cpu_minutes.collect(tmp_path)
    assert sorted(row[3] for row in rows) == [0.5, 2.5, 4.0]
    assert cpu_minutes.report(rows)[-1].startswith("sum of bench CPU minutes: 7.0 over 3")


def test_bench_without_figure_is_named_not_zero(tmp_path):
    write_log(tmp_path / "spec", "loop", "tt", "[loop] FAILED: timestep too small\n")
    write_log(tmp_path / "spec", "dtc", "tt", "cpu_minutes = 1.25\n")
    lines = cpu_minutes.report(cpu_minutes.collect(tmp_path))
    assert any("loop" in line and "none" in line for line in lines)
    assert lines[-1].endswith("1 runs printed no figure")


def test_last_figure_wins_and_garbled_lines_are_ignored(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("cpu_minutes = 1\ncpu_minutes = banana\ncpu_minutes = 3.5\n")
    assert cpu_minutes.bench_minutes(log) == 3.5


def test_missing_folder_and_empty_folder_fail(tmp_path):
    with pytest.raises(FileNotFoundError):
        cpu_minutes.collect(tmp_path / "absent")
    with pytest.raises(FileNotFoundError):
        cpu_minutes.collect(tmp_path)
    assert cpu_minutes.main(["cpu_minutes.py", str(tmp_path)]) == 1
