"""Charge pump bench measurements"""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pump  # noqa: E402
from spice import BenchError  # noqa: E402

FINAL = 22.5e-6
TAU = 0.5e-9


def settling(time_axis, final=FINAL, tau=TAU, start=pump.STEP_TIME):
    """A current that rises from zero to its final value with one time constant."""
    return numpy.where(time_axis < start, 0.0, final * (1 - numpy.exp(-(time_axis - start) / tau)))


def axis(stop=pump.STEP_TIME + pump.SETTLE_TIME + pump.SETTLE_WINDOW + 0.1e-9, step=1e-12):
    return numpy.arange(0.0, stop, step)


# code bits
def test_code_bits_of_18_are_bits_one_and_four():
    bits = pump.code_bits(18, "icp")
    assert [bits[f"icp{bit}"] for bit in range(6)] == [0, 1, 0, 0, 1, 0]
    assert pump.code_bits(22, "icp", "_after")["icp2_after"] == 1


def test_code_bits_reject_codes_outside_the_register():
    for code in (-1, 64, 2.5):
        with pytest.raises(BenchError):
            pump.code_bits(code, "icp")


# current against the code
def test_vc_sweep_spans_the_points_at_their_spacing():
    assert pump.vc_sweep((0.25, 0.35, 0.45)) == pytest.approx((0.25, 0.45, 0.1))
    assert pump.vc_sweep((0.3, 0.5)) == pytest.approx((0.3, 0.5, 0.2))


@pytest.mark.parametrize("points", [(0.25,), (0.25, 0.3, 0.45), (0.45, 0.35, 0.25), (0.25, 0.25)])
def test_vc_sweep_rejects_uneven_falling_or_single_points(points):
    with pytest.raises(BenchError):
        pump.vc_sweep(points)


def test_current_error_is_zero_at_the_nominal_current():
    assert pump.current_error(22.5e-6, 18) == pytest.approx(0.0, abs=1e-9)


def test_current_error_sees_a_pump_at_half_or_twice_its_current():
    assert pump.current_error(11.25e-6, 18) == pytest.approx(50.0)
    assert pump.current_error(45e-6, 18) == pytest.approx(100.0)
    assert pump.current_error(7.5e-6 * 1.15, 6) == pytest.approx(15.0)


def test_current_error_rejects_a_swapped_sign_and_garbage():
    for current in (-22.5e-6, 0.0, math.nan):
        with pytest.raises(BenchError):
            pump.current_error(current, 18)
    with pytest.raises(BenchError):
        pump.current_error(22.5e-6, 0)


# settling
def test_slice_means_cancel_alternating_ringing():
    time_axis = axis()
    current = numpy.full_like(time_axis, FINAL) + numpy.where(numpy.arange(time_axis.size) % 2, 5e-6, -5e-6)
    means = pump.slice_means(time_axis, current, 4.5e-9, 6.5e-9)
    assert len(means) == 8
    assert numpy.allclose(means, FINAL, rtol=1e-3)


def test_settle_error_of_one_time_constant_matches_the_exponential():
    time_axis = axis()
    error = pump.settle_error(time_axis, settling(time_axis), FINAL, pump.STEP_TIME)
    first = numpy.exp(-pump.SETTLE_TIME / TAU)
    last = numpy.exp(-(pump.SETTLE_TIME + pump.SLICE) / TAU)
    assert error == pytest.approx(first * TAU / pump.SLICE * (1 - last / first) * 100, rel=0.01)
    assert 0.01 < error < 0.1


def test_settle_error_sees_a_slow_sink_and_a_factor_of_two():
    time_axis = axis()
    slow = pump.settle_error(time_axis, settling(time_axis, tau=20e-9), FINAL, pump.STEP_TIME)
    assert slow == pytest.approx(100 * numpy.exp(-4.125e-9 / 20e-9), rel=0.02)
    half = pump.settle_error(time_axis, settling(time_axis) / 2, FINAL, pump.STEP_TIME)
    assert half == pytest.approx(50.0, rel=0.01)


def test_settle_error_takes_the_worst_slice_in_either_order():
    time_axis = axis()
    start = pump.STEP_TIME + pump.SETTLE_TIME
    late = numpy.where(time_axis > start + 1.5e-9, FINAL * 1.03, FINAL)
    early = numpy.where(time_axis < start + 0.25e-9, FINAL * 1.03, FINAL)
    assert pump.settle_error(time_axis, late, FINAL, pump.STEP_TIME) == pytest.approx(3.0, rel=0.01)
    assert pump.settle_error(time_axis, early, FINAL, pump.STEP_TIME) == pytest.approx(3.0, rel=0.01)


def test_settle_error_rejects_a_short_run_and_a_bad_final():
    with pytest.raises(BenchError):
        pump.settle_error(axis(stop=5e-9), numpy.full(5000, FINAL), FINAL, pump.STEP_TIME)
    time_axis = axis()
    for final in (0.0, -FINAL, math.nan):
        with pytest.raises(BenchError):
            pump.settle_error(time_axis, settling(time_axis), final, pump.STEP_TIME)


def test_step_errors_read_the_sink_meter_with_its_sign():
    time_axis = axis()
    wave = {"time": time_axis, "i(Vsink_meter)": -settling(time_axis, tau=20e-9),
            "i(Vsource_meter)": settling(time_axis)}
    errors = pump.step_errors(wave, {"sink": FINAL, "source": FINAL})
    assert errors["sink"] > 80 and errors["source"] < 0.1
    swapped = dict(wave, **{"i(Vsink_meter)": settling(time_axis)})
    assert pump.step_errors(swapped, {"sink": FINAL, "source": FINAL})["sink"] > 199


def test_step_errors_reject_a_missing_meter():
    time_axis = axis()
    wave = {"time": time_axis, "i(Vsource_meter)": settling(time_axis)}
    with pytest.raises(BenchError):
        pump.step_errors(wave, {"sink": FINAL, "source": FINAL})


# current against the pump's own reference
def test_ratio_error_is_zero_when_the_current_follows_its_reference():
    assert pump.ratio_error(22.5e-6 * 1.3, 18, 13e-6) == pytest.approx(0.0, abs=1e-9)
    assert pump.ratio_error(22.5e-6 * 0.6, 18, 6e-6) == pytest.approx(0.0, abs=1e-9)


def test_ratio_error_sees_a_pump_at_twice_or_half_its_reference():
    assert pump.ratio_error(45e-6, 18, 10e-6) == pytest.approx(100.0)
    assert pump.ratio_error(22.5e-6, 18, 20e-6) == pytest.approx(50.0)
    assert pump.ratio_error(22.5e-6 * 1.05, 18, 10e-6) == pytest.approx(5.0)


@pytest.mark.parametrize("reference", [0.0, -1e-6, float("nan")])
def test_ratio_error_rejects_a_missing_reference(reference):
    with pytest.raises(BenchError):
        pump.ratio_error(22.5e-6, 18, reference)


# Icp x R1 against its temperature law
def test_law_rises_a_quarter_from_cold_to_hot_through_its_centre():
    assert pump.law_product(125) / pump.law_product(-40) == pytest.approx(1.25)
    assert pump.law_product(25) == pytest.approx(22.5e-6)
    assert pump.law_product(125) > pump.law_product(25) > pump.law_product(-40)


def test_law_error_follows_the_resistor_and_the_temperature_with_their_signs():
    assert pump.law_error(22.5e-6, 1.0, 25) == pytest.approx(0.0, abs=1e-9)
    # a reference that follows 1/R holds Icp x R1
    assert pump.law_error(22.5e-6 / 1.2, 1.2, 25) == pytest.approx(0.0, abs=1e-9)
    # hot needs more current, cold less
    hot = pump.law_product(125)
    assert pump.law_error(hot, 1.0, 125) == pytest.approx(0.0, abs=1e-9)
    assert pump.law_error(22.5e-6, 1.0, 125) < -10
    assert pump.law_error(22.5e-6, 1.0, -40) > 9
    assert pump.law_error(45e-6, 1.0, 25) == pytest.approx(100.0)
    assert pump.law_error(11.25e-6, 1.0, 25) == pytest.approx(-50.0)


@pytest.mark.parametrize("current, rscale, temperature",
                         [(0.0, 1.0, 25), (22.5e-6, 0.0, 25), (float("nan"), 1.0, 25),
                          (22.5e-6, 1.0, 150), (22.5e-6, 1.0, -55)])
def test_law_error_rejects_garbled_inputs(current, rscale, temperature):
    with pytest.raises(BenchError):
        pump.law_error(current, rscale, temperature)
