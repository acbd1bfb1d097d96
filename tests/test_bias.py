"""Bias cell bench measurements"""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import bias  # noqa: E402
from spice import BenchError  # noqa: E402

TEMPS = numpy.arange(-40.0, 126.0, 5.0)


def on_law(scale=1.0, rscale=1.0):
    """Currents that follow the law times a factor, with resistors at rscale."""
    return bias.law(TEMPS) * scale / rscale


# law
def test_law_is_ten_microamps_at_25_and_rises_1_25_times():
    assert bias.law(25.0) == pytest.approx(10e-6)
    assert bias.law(125.0) / bias.law(-40.0) == pytest.approx(1.25, rel=1e-3)


def test_law_error_is_zero_on_the_law_at_any_resistor_scale():
    for rscale in (0.8, 1.0, 1.2):
        assert bias.law_error(TEMPS, on_law(rscale=rscale), rscale) == pytest.approx(0.0, abs=1e-9)


def test_law_error_sees_half_and_twice_the_current():
    assert bias.law_error(TEMPS, on_law(0.5), 1.0) == pytest.approx(-50.0)
    assert bias.law_error(TEMPS, on_law(2.0), 1.0) == pytest.approx(100.0)


def test_law_error_sees_a_missing_resistor_scale():
    # A reference that does not follow 1/R reads 25% high at rscale 1.25.
    assert bias.law_error(TEMPS, on_law(), 1.25) == pytest.approx(25.0)


def test_law_error_picks_the_larger_departure_in_either_order():
    cold_high = on_law()
    cold_high[0] *= 1.03
    cold_high[-1] *= 0.95
    hot_high = on_law()
    hot_high[0] *= 0.95
    hot_high[-1] *= 1.03
    assert bias.law_error(TEMPS, cold_high, 1.0) == pytest.approx(-5.0)
    assert bias.law_error(TEMPS, hot_high, 1.0) == pytest.approx(-5.0)
    hot_high[0] = bias.law(-40.0) * 1.06
    assert bias.law_error(TEMPS, hot_high, 1.0) == pytest.approx(6.0)


def test_law_ratio_of_a_flat_and_a_thermal_voltage_reference():
    assert bias.law_ratio(TEMPS, on_law()) == pytest.approx(1.25, rel=1e-3)
    assert bias.law_ratio(TEMPS, numpy.full_like(TEMPS, 10e-6)) == pytest.approx(1.0)
    thermal = 10e-6 * (TEMPS + 273.15) / 298.15
    assert bias.law_ratio(TEMPS, thermal) == pytest.approx(398.15 / 233.15)


def test_law_ratio_sees_a_reversed_slope():
    falling = on_law()[::-1].copy()
    assert bias.law_ratio(TEMPS, falling) == pytest.approx(0.8, rel=1e-3)


@pytest.mark.parametrize("temps, currents", [
    (TEMPS[:-1], on_law()),                              # unequal lengths
    (TEMPS[::-1], on_law()),                             # falling temperatures
    (TEMPS[1:], on_law()[1:]),                           # no -40 C point
    (TEMPS[:-1], on_law()[:-1]),                         # no 125 C point
    (TEMPS, numpy.where(TEMPS == 25.0, math.nan, on_law())),  # unparsed point
    (TEMPS, -on_law()),                                  # reversed meter
    (TEMPS, numpy.where(TEMPS == 25.0, 0.0, on_law())),  # cell off at one point
    ([25.0], [10e-6]),                                   # a single point
])
def test_law_rejects_garbled_sweeps(temps, currents):
    with pytest.raises(BenchError):
        bias.law_error(temps, currents, 1.0)
    with pytest.raises(BenchError):
        bias.law_ratio(temps, currents)


def test_law_error_rejects_a_bad_resistor_scale():
    for rscale in (0.0, -1.0, math.nan):
        with pytest.raises(BenchError):
            bias.law_error(TEMPS, on_law(), rscale)


# sigma
def test_sigma_of_seeds_at_plus_and_minus_ten_percent():
    assert bias.sigma_pct(10e-6, [11e-6, 9e-6]) == pytest.approx(10.0)
    assert bias.sigma_pct(10e-6, [9e-6, 11e-6]) == pytest.approx(10.0)


def test_sigma_counts_a_shift_from_the_nominal():
    assert bias.sigma_pct(10e-6, [12e-6, 12e-6, 12e-6]) == pytest.approx(20.0)
    assert bias.sigma_pct(10e-6, [5e-6, 5e-6]) == pytest.approx(50.0)


def test_sigma_of_a_normal_draw_matches_its_spread():
    draw = numpy.random.default_rng(5).normal(10e-6, 0.35e-6, 4000)
    assert bias.sigma_pct(10e-6, draw) == pytest.approx(3.5, rel=0.05)


@pytest.mark.parametrize("nominal, seeds", [
    (10e-6, [10e-6]),             # one seed
    (10e-6, []),                  # no seeds
    (0.0, [10e-6, 11e-6]),        # nominal cell off
    (math.nan, [10e-6, 11e-6]),   # nominal unparsed
    (10e-6, [10e-6, math.nan]),   # a seed unparsed
    (10e-6, [10e-6, -10e-6]),     # a seed reversed
    (10e-6, [10e-6, 0.0]),        # a seed that did not start
])
def test_sigma_rejects_missing_or_garbled_seeds(nominal, seeds):
    with pytest.raises(BenchError):
        bias.sigma_pct(nominal, seeds)


# printed sweep
def printed(temps, currents):
    values = {"points": float(len(temps))}
    for index, (temp, current) in enumerate(zip(temps, currents)):
        values[f"temp_{index}"] = temp
        values[f"iref_{index}"] = current * 1e6
    return values


def test_sweep_values_sorts_a_falling_sweep_and_reads_microamps():
    temps, currents = bias.sweep_values(printed(TEMPS[::-1], on_law()[::-1]))
    assert temps[0] == -40.0 and temps[-1] == 125.0
    assert currents[0] == pytest.approx(bias.law(-40.0))
    assert bias.law_ratio(temps, currents) == pytest.approx(1.25, rel=1e-3)


def test_sweep_values_rejects_a_short_or_incomplete_sweep():
    values = printed(TEMPS, on_law())
    values["points"] = 33.0
    with pytest.raises(BenchError):
        bias.sweep_values(values)
    values = printed(TEMPS, on_law())
    del values["iref_7"]
    with pytest.raises(BenchError):
        bias.sweep_values(values)
    with pytest.raises(BenchError):
        bias.sweep_values({})
