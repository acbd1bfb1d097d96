"""Model agreement tests"""

import importlib.util
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_agreement", ROOT / "model" / "agreement.py")
agreement = importlib.util.module_from_spec(spec)
spec.loader.exec_module(agreement)

STEP = 40e-12
CYCLES = 12


def decay(before=0.0, size=STEP, cycles=CYCLES, rate=0.8):
    """A skew before the step, then a step that decays by a fixed rate each cycle."""
    return numpy.concatenate(([before], before + size * rate ** numpy.arange(cycles)))


@pytest.mark.parametrize("cycle", [1, CYCLES])
def test_known_answer(cycle):
    print(f"4 ps apart at cycle {cycle} of a 40 ps step gives 10%")
    transistor = decay()
    model = transistor.copy()
    model[cycle] += 4e-12
    assert agreement.model_error_pct(transistor, model, STEP) == pytest.approx(10.0, abs=1e-9)


def test_each_less_its_own_skew_before():
    print("a constant offset of one response changes nothing, a moved skew before counts")
    assert agreement.model_error_pct(decay(before=3e-12), decay(before=-1e-12), STEP) == pytest.approx(0.0, abs=1e-9)
    shifted = decay()
    shifted[0] = 2e-12
    assert agreement.model_error_pct(decay(), shifted, STEP) == pytest.approx(5.0, abs=1e-9)


def test_both_orders():
    print("the two responses swapped give the same figure")
    transistor, model = decay(rate=0.8), decay(rate=0.7)
    forward = agreement.model_error_pct(transistor, model, STEP)
    assert forward > 5.0
    assert agreement.model_error_pct(model, transistor, STEP) == pytest.approx(forward, rel=1e-12)


def test_factor_two_caught():
    print("a response twice the other's size")
    figure = agreement.model_error_pct(decay(), decay(size=2 * STEP), STEP)
    assert figure == pytest.approx(100.0, abs=1e-9)


def test_sign_swapped_caught():
    print("a response of the opposite sign")
    figure = agreement.model_error_pct(decay(), decay(size=-STEP), STEP)
    assert figure == pytest.approx(200.0, abs=1e-9)


def test_step_sign_does_not_count():
    print("only the step's size counts")
    transistor, model = decay(), decay(rate=0.75)
    assert agreement.model_error_pct(transistor, model, -STEP) == agreement.model_error_pct(transistor, model, STEP)


def test_common_cycles_only():
    print("a longer response counts only over the cycles both hold")
    transistor = decay(cycles=10)
    model = decay(cycles=30)
    model[20:] += 30e-12
    assert agreement.model_error_pct(transistor, model, STEP) == pytest.approx(0.0, abs=1e-9)
    assert agreement.model_error_pct(model, transistor, STEP) == pytest.approx(0.0, abs=1e-9)


def test_eight_cycles_suffice():
    print("eight cycles after the step in both responses")
    transistor, model = decay(cycles=8), decay(cycles=8)
    model[8] += 2e-12
    assert agreement.model_error_pct(transistor, model, STEP) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("transistor, model, step", [
    ([], decay(), STEP),
    (decay(), [], STEP),
    (decay(cycles=7), decay(), STEP),
    (decay(), decay(cycles=7), STEP),
    (numpy.concatenate((decay()[:5], [numpy.nan], decay()[6:])), decay(), STEP),
    (decay(), numpy.concatenate((decay()[:5], [numpy.inf], decay()[6:])), STEP),
    (decay(), decay(), 0.0),
    (decay(), decay(), float("nan")),
    (decay(), decay(), "forty"),
    (["a"] * 13, decay(), STEP),
    (numpy.vstack((decay(), decay())), decay(), STEP),
    (decay(), None, STEP),
])
def test_garbled_input_raises(transistor, model, step):
    print("empty, short, non-finite, zero-step or garbled input")
    with pytest.raises(agreement.AgreementError):
        agreement.model_error_pct(transistor, model, step)


def test_first_step_difference_known_answer_in_both_orders():
    print("transistors step 0 to 40 ps, the model 0.65 to 42.38 ps: 1.73 ps apart at cycle 1")
    transistor = [0.0, 40e-12, 38e-12]
    model = [0.65e-12, 42.38e-12, 39e-12]
    assert agreement.first_step_difference(transistor, model) == pytest.approx(1.73e-12, abs=1e-18)
    assert agreement.first_step_difference(model, transistor) == pytest.approx(1.73e-12, abs=1e-18)
    print("a common offset changes nothing; a step of the opposite sign is 80 ps apart")
    assert agreement.first_step_difference(decay(before=3e-12), decay(before=-1e-12)) == pytest.approx(0.0, abs=1e-18)
    assert agreement.first_step_difference(decay(), decay(size=-STEP)) == pytest.approx(2 * STEP, abs=1e-18)


@pytest.mark.parametrize("transistor, model", [
    ([0.0], decay()),
    (decay(), []),
    ([0.0, numpy.nan], decay()),
    (decay(), "forty"),
])
def test_first_step_difference_refuses_garbled_input(transistor, model):
    with pytest.raises(agreement.AgreementError):
        agreement.first_step_difference(transistor, model)
