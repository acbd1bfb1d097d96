"""Header filter start"""

import textwrap

import pytest

import signals
import spice

# Stand-in for ngspice: prints the operating point named in the environment and counts its runs
STAND_IN = textwrap.dedent("""\
    #!{python}
    import os, sys
    with open(os.environ["STAND_IN_COUNT"], "a") as handle:
        handle.write(os.getcwd() + "\\n")
    for name in ("filter_v", "supply_v"):
        if os.environ.get("STAND_IN_" + name.upper()):
            print(name + " = " + os.environ["STAND_IN_" + name.upper()])
    sys.exit(0)
    """)


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    signals.stand_in_ngspice(tmp_path, monkeypatch, STAND_IN)
    monkeypatch.setenv("DUFFEL_CWIRE", "0.15f")
    monkeypatch.setenv("STAND_IN_COUNT", str(tmp_path / "runs.txt"))
    monkeypatch.setattr(spice, "FILTER_POINTS", {})
    return tmp_path


def corner_folder(base, name, temperature=25):
    """A run folder as spice.folder leaves it."""
    run = base / name
    run.mkdir()
    (run / ".spiceinit").write_text("set num_threads=1\n")
    (run / "header.spice").write_text(f"* corner\n.temp {temperature}\n.param vdd=0.7\n")
    (run / "cells.spice").write_text("* cells\n")
    return run


def operating_point(monkeypatch, filter_v, supply_v):
    monkeypatch.setenv("STAND_IN_FILTER_V", filter_v)
    monkeypatch.setenv("STAND_IN_SUPPLY_V", supply_v)


def runs(base):
    path = base / "runs.txt"
    return path.read_text().splitlines() if path.is_file() else []


def test_node_starts_its_vsg_below_zero(stand_in, monkeypatch):
    print("vbias_ring 0.4619 V on 0.7 V, the ring alone and inside the core")
    operating_point(monkeypatch, "0.4619", "0.7")
    ring = corner_folder(stand_in, "ring")
    core = corner_folder(stand_in, "core")
    assert spice.filter_start(ring, "xring") == pytest.approx(-0.2381, abs=1e-6)
    assert spice.filter_start(core, "xdut.xring", name="filter_core.spice") == pytest.approx(-0.2381, abs=1e-6)
    assert ".ic v(xring.fixed_gate)=-0.238100" in (ring / "filter.spice").read_text().splitlines()
    assert ".ic v(xdut.xring.fixed_gate)=-0.238100" in (core / "filter_core.spice").read_text().splitlines()


def test_operating_point_is_the_reference_and_the_supply(stand_in, monkeypatch):
    operating_point(monkeypatch, "0.4619", "0.7")
    assert spice.filter_point(corner_folder(stand_in, "run")) == pytest.approx((0.4619, 0.7))


def test_one_operating_point_a_corner(stand_in, monkeypatch):
    print("three folders, two at one temperature")
    operating_point(monkeypatch, "0.45", "0.7")
    for name, temperature in (("first", 25), ("second", 25), ("hot", 105)):
        spice.filter_start(corner_folder(stand_in, name, temperature), "xring")
    assert len(runs(stand_in)) == 2
    assert (stand_in / "hot" / "filter_op" / "header.spice").read_text().splitlines()[1] == ".temp 105"


@pytest.mark.parametrize("filter_v, supply_v", [("0.2", "0.7"), ("0.8", "0.7"), ("0.7", "0.7")])
def test_reference_outside_the_supply_fails(stand_in, monkeypatch, filter_v, supply_v):
    operating_point(monkeypatch, filter_v, supply_v)
    run = corner_folder(stand_in, "run")
    with pytest.raises(spice.BenchError, match="outside"):
        spice.filter_start(run, "xring")
    assert not (run / "filter.spice").exists()


def test_missing_operating_point_fails(stand_in, monkeypatch):
    operating_point(monkeypatch, "", "0.7")
    run = corner_folder(stand_in, "run")
    with pytest.raises(spice.BenchError, match="filter_v"):
        spice.filter_start(run, "xring")
    assert not (run / "filter.spice").exists()


def test_folder_without_its_corner_fails(stand_in, monkeypatch):
    operating_point(monkeypatch, "0.45", "0.7")
    run = corner_folder(stand_in, "run")
    (run / "header.spice").unlink()
    with pytest.raises(spice.BenchError, match="header.spice"):
        spice.filter_start(run, "xring")
    assert runs(stand_in) == []
