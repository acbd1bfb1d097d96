"""OFFSET error measurement"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import runner  # noqa: E402

SYNTHETIC = ROOT / "tests/cases/model_params_synthetic.txt"
STEP = 1e-12


def word(steps, trim=16, valid=1, zeroed=1, zero=32):
    """An OFFSET read of the given fields."""
    return (zero << 18) | (zeroed << 17) | (valid << 16) | ((steps & 0xFF) << 8) | trim


@pytest.fixture(scope="module")
def folder(model_folder):
    return model_folder


def test_offset_fields_of_a_known_word():
    print("trim 11, OFFSET -5, VALID, ZEROED, ZERO 21 half steps")
    assert runner.offset_fields(word(-5, trim=11, zero=21)) == {"trim": 11, "steps": -5, "valid": 1, "zeroed": 1,
                                                                 "zero": 21}
    assert runner.offset_fields(word(7, valid=0, zeroed=0))["steps"] == 7


@pytest.mark.parametrize("value", [-1, 1 << 32, 0x20, 1 << 24, "0x10", None])
def test_offset_fields_refuse_a_garbled_read(value):
    print(f"garbled read {value!r}")
    with pytest.raises(runner.ModelError):
        runner.offset_fields(value)


def test_offset_errors_known_answer():
    print("reads -10, -4, 0, +5, +9 against -10, -5, 0, +5, +10 ps at 1 ps a step")
    planted = [value * 1e-12 for value in (-10, -5, 0, 5, 10)]
    errors, worst = runner.offset_errors([word(value) for value in (-10, -4, 0, 5, 9)], planted, STEP)
    assert errors == pytest.approx([0, 1, 0, 0, -1])
    assert abs(worst) == pytest.approx(1)


def test_offset_errors_scale_with_the_step():
    print("+5 steps against +10 ps at 2 ps a step is right; at 1 ps a step it is 5 steps short")
    assert runner.offset_errors([word(5)], [10e-12], 2e-12)[1] == pytest.approx(0)
    assert runner.offset_errors([word(5)], [10e-12], 1e-12)[1] == pytest.approx(-5)


@pytest.mark.parametrize("order", [1, -1])
def test_offset_errors_pick_the_worst_in_both_orders(order):
    print(f"errors +0.5 and -2 in {'this' if order > 0 else 'the other'} order")
    reads, planted = [word(1), word(-7)][::order], [0.5e-12, -5e-12][::order]
    assert runner.offset_errors(reads, planted, STEP)[1] == pytest.approx(-2)


def test_offset_errors_catch_a_swapped_sign():
    print("reads of -5 and +5 against +5 and -5 ps")
    assert abs(runner.offset_errors([word(-5), word(5)], [5e-12, -5e-12], STEP)[1]) == pytest.approx(10)


@pytest.mark.parametrize("reads, planted, step", [
    ([word(0, valid=0)], [0.0], STEP), ([word(0, zeroed=0)], [0.0], STEP), ([word(0)], [0.0, 5e-12], STEP),
    ([], [], STEP), ([word(0)], [0.0], 0.0), ([word(0)], [0.0], float("nan")),
])
def test_offset_errors_refuse_what_is_no_figure(reads, planted, step):
    print(f"{len(reads)} reads for {len(planted)} offsets at a step of {step}")
    with pytest.raises(runner.ModelError):
        runner.offset_errors(reads, planted, step)


def test_pump_balance_known_answer():
    print("a table through zero at +2 ps, in either order")
    points = [(-10e-12, 12e-15), (0.0, 2e-15), (10e-12, -8e-15)]
    assert runner.pump_balance(points) == pytest.approx(2e-12)
    assert runner.pump_balance(points[::-1]) == pytest.approx(2e-12)


def test_pump_balance_needs_a_crossing():
    with pytest.raises(runner.ModelError):
        runner.pump_balance([(-10e-12, 2e-15), (10e-12, 1e-15)])


def test_pump_shift_moves_the_curve_later():
    print("a line through zero at 0 moved by +3 ps crosses at +3 ps, on the same skews")
    points = [(skew * 1e-12, -skew * 1e-15) for skew in (-20, -10, 0, 10, 20)]
    moved = runner.pump_shifted(points, 3e-12)
    assert [skew for skew, _ in moved] == [skew for skew, _ in points]
    assert runner.pump_balance(moved) == pytest.approx(3e-12)
    assert moved[-1][1] == pytest.approx(-17e-15)


@pytest.mark.parametrize("planted", [-10e-12, 0.0, 7.3e-12])
def test_plant_offset_puts_every_table_through_zero_there(tmp_path, planted):
    print(f"synthetic set planted at {planted * 1e12:+.1f} ps")
    path = runner.plant_offset(SYNTHETIC, planted, tmp_path / "planted.txt")
    records = runner.parameter_module().read(path, scope=None)
    tables = {}
    for temperature, vc, skew, charge in records["pump"]:
        tables.setdefault((temperature, vc), []).append((skew, charge))
    assert len(tables) >= 3
    for points in tables.values():
        assert runner.pump_balance(points) == pytest.approx(planted, abs=1e-15)
    assert records["sampler_offset"] == runner.parameter_module().read(SYNTHETIC, scope=None)["sampler_offset"]


def test_plant_offset_refuses_a_missing_file(tmp_path):
    with pytest.raises(runner.ModelError):
        runner.plant_offset(tmp_path / "none.txt", 0.0, tmp_path / "planted.txt")


def test_offset_error_scenario_on_the_synthetic_set(folder):
    print("planted -5 and +5 ps on the synthetic set read within one step, each case printed")
    result = runner.offset_error(SYNTHETIC, folder, planted_ps=(-5.0, 5.0))
    print(result)
    assert result["planted_ps"] == [-5.0, 5.0]
    assert result["offset_error_steps"] <= 1.0
    assert result["offset_steps"][1] - result["offset_steps"][0] == pytest.approx(10, abs=1)
    assert result["mean_skew_ps"] == pytest.approx([-5.0, 5.0], abs=0.1)
