"""Waveform measurement tests"""

import numpy
import pytest

import measure
from spice import BenchError


def clock(frequency, duration, delay=0.0, step=1e-12, swing=0.7):
    """A square-ish clock with 20 ps linear edges."""
    time = numpy.arange(0.0, duration, step)
    phase = ((time - delay) * frequency) % 1.0
    edge = 20e-12 * frequency
    wave = numpy.clip(phase / edge, 0, 1) - numpy.clip((phase - 0.5) / edge, 0, 1)
    return time, swing * wave


def test_rising_crossings_of_a_known_clock():
    time, wave = clock(1e9, 5e-9, delay=0.1e-9)
    edges = measure.crossings(time, wave, 0.35, "rise")
    assert numpy.allclose(edges, 0.1e-9 + 10e-12 + numpy.arange(0, 5) * 1e-9, atol=0.2e-12)


def test_falling_crossings_are_half_a_period_later():
    time, wave = clock(1e9, 5e-9, delay=0.1e-9)
    rise = measure.crossings(time, wave, 0.35, "rise")
    fall = measure.crossings(time, wave, 0.35, "fall")
    assert numpy.allclose(fall[:5] - rise[:5], 0.5e-9, atol=0.2e-12)


def test_crossings_reject_garbled_input():
    with pytest.raises(BenchError):
        measure.crossings([0, 1], [0], 0.5)
    with pytest.raises(BenchError):
        measure.crossings([1, 0, 2], [0, 1, 0], 0.5)
    with pytest.raises(BenchError):
        measure.crossings([0, 1], [0, 1], 0.5, "up")


def test_frequency_of_a_known_clock():
    time, wave = clock(4.05e9, 4e-9)
    assert measure.frequency(time, wave, 0.35) == pytest.approx(4.05e9, rel=1e-4)
    time, wave = clock(2.0e9, 4e-9)
    assert measure.frequency(time, wave, 0.35) == pytest.approx(2.0e9, rel=1e-4)


def test_frequency_needs_edges():
    time = numpy.linspace(0, 1e-9, 100)
    with pytest.raises(BenchError):
        measure.frequency(time, numpy.zeros_like(time), 0.35)


def test_skew_sign_and_size():
    reference = numpy.array([1e-9, 5e-9, 9e-9])
    late = reference + 12e-12
    assert numpy.allclose(measure.skew(reference, late, 1e-9), 12e-12)
    assert numpy.allclose(measure.skew(reference, reference - 7e-12, 1e-9), -7e-12)


def test_skew_rejects_a_missing_partner():
    with pytest.raises(BenchError):
        measure.skew([1e-9, 5e-9], [1e-9], 1e-10)
    with pytest.raises(BenchError):
        measure.skew([], [1e-9], 1e-10)


def test_lock_error_takes_the_largest_magnitude_of_the_last_cycles():
    reference = numpy.arange(10) * 4e-9
    errors = numpy.array([90, 80, 3, -9, 4, 2]) * 1e-12
    feedback = numpy.concatenate([reference[:4] + 100e-12, reference[4:] + errors])
    assert measure.lock_error(reference, feedback, 6, 1e-9) == pytest.approx(90e-12)
    assert measure.lock_error(reference, feedback, 4, 1e-9) == pytest.approx(9e-12)
    reversed_errors = numpy.concatenate([reference[:4] + 100e-12, reference[4:] + errors[::-1]])
    assert measure.lock_error(reference, reversed_errors, 6, 1e-9) == pytest.approx(90e-12)


def test_lock_error_needs_enough_cycles():
    with pytest.raises(BenchError):
        measure.lock_error([0, 4e-9], [0, 4e-9], 32, 1e-9)


def test_charge_of_a_known_pulse():
    time = numpy.linspace(0, 10e-9, 10001)
    current = numpy.where((time >= 2e-9) & (time < 4e-9), 20e-6, 0.0)
    assert measure.charge(time, current, 0, 10e-9) == pytest.approx(40e-15, rel=1e-3)
    assert measure.charge(time, -current, 0, 10e-9) == pytest.approx(-40e-15, rel=1e-3)
    assert measure.charge(time, current, 3e-9, 10e-9) == pytest.approx(20e-15, rel=1e-3)


def test_charge_rejects_an_interval_outside_the_waveform():
    time = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(BenchError):
        measure.charge(time, numpy.zeros(11), 0, 2e-9)
    with pytest.raises(BenchError):
        measure.charge(time, numpy.zeros(10), 0, 1e-9)


def test_worst_in_both_orders():
    assert measure.worst([3, -8, 5], "max") == 5
    assert measure.worst([5, -8, 3], "max") == 5
    assert measure.worst([3, -8, 5], "min") == -8
    assert measure.worst([-8, 3, 5], "min") == -8


def test_worst_rejects_empty_or_garbled_figures():
    with pytest.raises(BenchError):
        measure.worst([], "max")
    with pytest.raises(BenchError):
        measure.worst([1, float("nan")], "max")
    with pytest.raises(BenchError):
        measure.worst([1], "largest")


def test_mean_power_of_a_known_current():
    time = numpy.linspace(0, 10e-9, 10001)
    current = numpy.where(time < 5e-9, 2e-3, 1e-3)
    assert measure.mean_power(time, current, 0.7, 0, 10e-9) == pytest.approx(0.7 * 1.5e-3, rel=1e-3)
    assert measure.mean_power(time, current, 0.7, 5e-9, 10e-9) == pytest.approx(0.7e-3, rel=1e-3)
    assert measure.mean_power(time, -current, 0.7, 0, 5e-9) == pytest.approx(-1.4e-3, rel=1e-3)


def test_mean_power_rejects_an_interval_outside_the_waveform():
    time = numpy.linspace(0, 1e-9, 11)
    with pytest.raises(BenchError):
        measure.mean_power(time, numpy.ones(11), 0.7, 0, 2e-9)
