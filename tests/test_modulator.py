"""Modulator logic test in Icarus, with its two mutants"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MUTANTS = sorted((ROOT / "tests/mutants").glob("*.patch"))


def need(tool):
    """Fail when a tool is missing."""
    assert shutil.which(tool), f"{tool} is not installed"


def run_testbench(rtl, folder):
    """Compile and run the modulator testbench; return its failure count."""
    need("iverilog")
    need("vvp")
    binary = folder / "modulator_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(rtl),
                    str(ROOT / "tests/modulator_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True)
    print(result.stdout)
    summary = re.search(r"^modulator_tb: (\d+) failures$", result.stdout, re.MULTILINE)
    assert summary, "the testbench printed no summary"
    assert result.stdout.count("carries in 40 edges") == 3
    return int(summary.group(1))


def test_modulator_ratio_and_code(tmp_path):
    print("running the modulator testbench on the RTL")
    assert run_testbench(ROOT / "rtl/modulator.sv", tmp_path) == 0


def test_both_mutants_are_kept():
    assert {path.name for path in MUTANTS} == {"code_on_rising_edge.patch", "code_truncated.patch"}
    for path in MUTANTS:
        assert path.read_text().startswith("Deliberate test bug"), path.name


@pytest.mark.parametrize("patch", MUTANTS, ids=lambda path: path.stem)
def test_mutant_fails(tmp_path, patch):
    print(f"running the modulator testbench on mutant {patch.stem}")
    need("patch")
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl/modulator.sv", copy / "rtl/modulator.sv")
    subprocess.run(["patch", "-p1", "--forward", "-d", str(copy), "-i", str(patch)], check=True)
    assert (copy / "rtl/modulator.sv").read_text() != (ROOT / "rtl/modulator.sv").read_text()
    assert run_testbench(copy / "rtl/modulator.sv", tmp_path) > 0
