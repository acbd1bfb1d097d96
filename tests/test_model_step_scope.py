"""Step-scope parameter file tests"""

import sys
import time
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import params  # noqa: E402
import runner  # noqa: E402

SYNTHETIC = ROOT / "tests/cases/model_params_synthetic.txt"
BAND = 5
STEP = dict(n_int=16, n_frac=13107, icp=18, gain=130, step_s=-40e-12, cycles=40)


def full_records():
    return params.read(SYNTHETIC)


def step_records():
    return params.cut(full_records(), BAND)


def written(tmp_path, data, name="step.txt"):
    """A step-scope file written without its check, so that a broken one reaches the reader."""
    lines = ["scope step"] + [" ".join([record] + [f"{value:.9g}" for value in row])
                              for record, rows in data.items() if record != "scope" for row in rows]
    path = tmp_path / name
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def folder(model_folder):
    return model_folder


def test_cut_file_is_step_scope_only(tmp_path):
    print("a cut file passes the step scope, fails the full one, and reads back as step")
    data = step_records()
    params.check(data, scope="step")
    assert {row[1] for row in data["ring"]} == {BAND}
    assert {row[0] for row in data["ring"]} == {25.0}
    assert {row[0] for row in data["dtc"]} == {25.0}
    assert {row[0] for row in data["pump"]} == {25.0}
    assert data["vmid"] == [(25.0, 0.35)]
    with pytest.raises(params.ParameterError, match="step scope, not full"):
        params.check(data)
    path = tmp_path / "step.txt"
    params.write(path, data, comments=["test"], scope="step")
    assert path.read_text().startswith("# test\nscope step\n")
    assert params.scope_of(params.read(path, scope=None)) == "step"
    assert params.band_of(params.read(path, scope="step")) == BAND
    with pytest.raises(params.ParameterError):
        params.read(path)
    with pytest.raises(params.ParameterError):
        params.write(tmp_path / "again.txt", data)
    bare = {name: rows for name, rows in data.items() if name != "scope"}
    params.write(tmp_path / "bare.txt", bare, scope="step")
    assert (tmp_path / "bare.txt").read_text() == path.read_text().replace("# test\n", "")
    with pytest.raises(params.ParameterError, match="missing records ring"):
        params.write(tmp_path / "bare.txt", {**bare, "ring": []}, scope="step")


def test_full_file_is_not_step_scope():
    print("a full file fails the step scope, and so does one marked step that holds every band")
    data = full_records()
    with pytest.raises(params.ParameterError, match="full scope, not step"):
        params.check(data, scope="step")
    with pytest.raises(params.ParameterError):
        params.check({**data, "scope": [("step",)]}, scope="step")
    with pytest.raises(params.ParameterError):
        params.check({**data, "scope": [("step",)]})


def without(data, name, keep):
    return {**data, name: [row for row in data[name] if keep(row)]}


@pytest.mark.parametrize("case", ["no ring", "four Vc points", "two bands", "ring at 40 C", "dtc at 40 C",
                                  "no dtc", "no pump", "pump without 100 ps", "no divider_delay",
                                  "scope full", "band 5.5", "pump at 40 C", "vmid at 105 C", "no vmid"])
def test_broken_step_file_fails(case):
    print(f"step-scope records with {case}")
    data = step_records()
    full = full_records()
    broken = {
        "no ring": lambda: without(data, "ring", lambda row: False),
        "four Vc points": lambda: without(data, "ring", lambda row: row[2] != 0.45),
        "two bands": lambda: {**data, "ring": data["ring"] + [row for row in full["ring"]
                                                             if row[0] == 25.0 and row[1] == BAND + 1]},
        "ring at 40 C": lambda: {**data, "ring": data["ring"] + [row for row in full["ring"]
                                                                if row[0] == 40.0 and row[1] == BAND]},
        "dtc at 40 C": lambda: {**data, "dtc": data["dtc"] + [row for row in full["dtc"] if row[0] == 40.0]},
        "no dtc": lambda: without(data, "dtc", lambda row: False),
        "no pump": lambda: {name: rows for name, rows in data.items() if name != "pump"},
        "pump without 100 ps": lambda: without(data, "pump", lambda row: abs(row[2]) < 90e-12),
        "pump at 40 C": lambda: {**data, "pump": data["pump"] + [row for row in full["pump"] if row[0] == 40.0]},
        "vmid at 105 C": lambda: {**data, "vmid": data["vmid"] + [row for row in full["vmid"] if row[0] == 105.0]},
        "no vmid": lambda: without(data, "vmid", lambda row: False),
        "no divider_delay": lambda: {name: rows for name, rows in data.items() if name != "divider_delay"},
        "scope full": lambda: {**data, "scope": [("full",)]},
        "band 5.5": lambda: {**data, "ring": [(row[0], 5.5, row[2], row[3]) for row in data["ring"]]},
    }[case]()
    with pytest.raises(params.ParameterError):
        params.check(broken, scope="step")


@pytest.mark.parametrize("scenario, options", [("hop", {}), ("lock_window", {"targets": [4.05e9]}),
                                               ("thermal", {"target_hz": 4.05e9}), ("frac_spur", {})])
def test_other_scenarios_refuse_step_file(tmp_path, scenario, options):
    print(f"{scenario} from a step-scope file")
    path = tmp_path / "step.txt"
    params.write(path, step_records(), scope="step")
    with pytest.raises(runner.ModelError, match=f"{scenario} needs a full parameter file.*band {BAND} at 25 C only"):
        runner.run(scenario, path, tmp_path / "runs", **options)


def test_step_refuses_other_band(tmp_path):
    print("a step on band 6 from a file of band 5")
    path = tmp_path / "step.txt"
    params.write(path, step_records(), scope="step")
    with pytest.raises(runner.ModelError, match="step on band 6, but .* holds band 5 only"):
        runner.run("step", path, tmp_path / "runs", band=BAND + 1, **STEP)


def test_step_from_cut_file_matches_full(folder, tmp_path):
    print("the step from the synthetic set and from it cut to band 5 at 25 C")
    path = tmp_path / "step.txt"
    params.write(path, step_records(), scope="step")
    began = time.time()
    full = runner.run("step", SYNTHETIC, folder, band=BAND, **STEP)
    cut = runner.run("step", path, folder, band=BAND, **STEP)
    print(f"two steps in {time.time() - began:.1f} s")
    full_skew = numpy.array([full["skew_before_s"]] + full["skew_s"])
    cut_skew = numpy.array([cut["skew_before_s"]] + cut["skew_s"])
    print(f"largest difference {numpy.max(numpy.abs(full_skew - cut_skew)) * 1e12:.3g} ps")
    assert len(cut["skew_s"]) == STEP["cycles"]
    assert cut["skew_s"][0] - cut["skew_before_s"] == pytest.approx(40e-12, abs=3e-12)
    assert numpy.max(numpy.abs(full_skew - cut_skew)) < 1e-15


@pytest.mark.parametrize("line, message", [("band 6", "holds band 5 only, not band 6"),
                                           ("temperature 40", "holds 25 C only, not 40 C"),
                                           ("ramp 105 10", "holds 25 C only, not 105 C")])
def test_model_refuses_what_file_lacks(folder, tmp_path, line, message):
    print(f"the model given a step-scope file and the command {line!r}")
    path = tmp_path / "step.txt"
    params.write(path, step_records(), scope="step")
    script = ["band 5", "temperature corner", "reset 4", line, "finish"]
    with pytest.raises(runner.ModelError, match=message):
        runner.simulate(folder, path, script, "refused")


def test_model_follows_search_off_the_band(folder, tmp_path):
    print("the logic's own band search on a step-scope file stops the model")
    path = tmp_path / "step.txt"
    params.write(path, step_records(), scope="step")
    script = runner.start(16, 13107) + ["finish"]
    with pytest.raises(runner.ModelError, match="holds band 5 only, not band"):
        runner.simulate(folder, path, script, "searched")


@pytest.mark.parametrize("case", ["two bands", "ring at 40 C", "dtc at 40 C", "pump at 105 C", "vmid at 40 C"])
def test_model_checks_step_file(folder, tmp_path, case):
    print(f"the model reading a step-scope file with {case}")
    data = step_records()
    full = full_records()
    extra = {"two bands": ("ring", [row for row in full["ring"] if row[0] == 25.0 and row[1] == BAND + 1]),
             "ring at 40 C": ("ring", [row for row in full["ring"] if row[0] == 40.0 and row[1] == BAND]),
             "dtc at 40 C": ("dtc", [row for row in full["dtc"] if row[0] == 40.0]),
             "pump at 105 C": ("pump", [row for row in full["pump"] if row[0] == 105.0]),
             "vmid at 40 C": ("vmid", [row for row in full["vmid"] if row[0] == 40.0])}[case]
    path = written(tmp_path, {**data, extra[0]: data[extra[0]] + extra[1]})
    with pytest.raises(runner.ModelError, match="a step-scope file holds"):
        runner.simulate(folder, path, ["finish"], "checked")
