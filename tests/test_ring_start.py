"""Ring start-up bench measurements"""

import math

import numpy
import pytest

import ring_start
from spice import BenchError


def approach(final=0.46, start=0.7, tau=100e-9, begin=10e-9, stop=1.2e-6, step=1e-9):
    """A node that falls from start towards final from a moment on, with one time constant."""
    time = numpy.arange(0.0, stop, step)
    signal = numpy.where(time < begin, start, final + (start - final) * numpy.exp(-(time - begin) / tau))
    return time, signal


# value at a moment
def test_value_at_interpolates():
    time = numpy.array([0.0, 1e-9, 2e-9])
    signal = numpy.array([0.7, 0.5, 0.46])
    assert ring_start.value_at(time, signal, 0.5e-9) == pytest.approx(0.6)
    assert ring_start.value_at(time, signal, 1.5e-9) == pytest.approx(0.48)


def test_value_at_outside_the_record_fails():
    time, signal = approach()
    with pytest.raises(BenchError, match="outside the record"):
        ring_start.value_at(time, signal, 2e-6)


@pytest.mark.parametrize("time, signal", [([0.0], [0.5]), ([0.0, 1.0], [0.5]), ([1.0, 0.0], [0.5, 0.4]),
                                          ([0.0, 1.0], [0.5, math.nan])])
def test_value_at_garbled_record_fails(time, signal):
    with pytest.raises(BenchError):
        ring_start.value_at(time, signal, 0.5)


# settling
def test_settle_time_of_an_exponential():
    print("0.24 V falling with 100 ns: within 1 mV after ln(240) time constants")
    time, signal = approach()
    assert ring_start.settle_time(time, signal, 0.46, 1e-3, 10e-9) == pytest.approx(100e-9 * math.log(240), abs=2e-9)
    assert ring_start.settle_time(time, signal, 0.46, 5e-3, 10e-9) == pytest.approx(100e-9 * math.log(48), abs=2e-9)


def test_settle_time_counts_from_the_start_given():
    time, signal = approach(begin=50e-9)
    assert ring_start.settle_time(time, signal, 0.46, 1e-3, 50e-9) == pytest.approx(100e-9 * math.log(240), abs=2e-9)


def test_settle_time_of_a_rising_node():
    time, signal = approach(final=0.46, start=0.22)
    assert ring_start.settle_time(time, signal, 0.46, 1e-3, 10e-9) == pytest.approx(100e-9 * math.log(240), abs=2e-9)


def test_settle_time_not_reached_in_the_record_fails():
    time, signal = approach(tau=400e-9)
    with pytest.raises(BenchError, match="record ends"):
        ring_start.settle_time(time, signal, 0.46, 1e-3, 10e-9)


def test_settle_time_garbled_input_fails():
    time, signal = approach()
    with pytest.raises(BenchError):
        ring_start.settle_time(time, signal[:-1], 0.46, 1e-3, 10e-9)
    with pytest.raises(BenchError):
        ring_start.settle_time(time, signal, 0.46, 0.0, 10e-9)
    with pytest.raises(BenchError):
        ring_start.settle_time(time, signal, 0.46, 1e-3, 5e-6)


# start error
def test_start_error_known_answer_both_orders():
    assert ring_start.start_error(4.05e9, 4.0e9) == pytest.approx(1.25)
    assert ring_start.start_error(4.0e9, 4.05e9) == pytest.approx(100 * (1 - 4.0 / 4.05))
    assert ring_start.start_error(3.95e9, 4.0e9) == pytest.approx(1.25)


@pytest.mark.parametrize("at_wait, final", [(0.0, 4e9), (4e9, 0.0), (math.nan, 4e9), (4e9, -4e9), (4e9, math.inf)])
def test_start_error_unusable_frequency_fails(at_wait, final):
    with pytest.raises(BenchError):
        ring_start.start_error(at_wait, final)
