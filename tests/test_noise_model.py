"""Jitter estimate tests"""

import importlib.util
import math
from pathlib import Path

import numpy
import pytest

MODEL = Path(__file__).resolve().parents[1] / "model"


def load(name):
    """A module of model/ by path: benches/ holds a loop.py of its own."""
    spec = importlib.util.spec_from_file_location(f"model_{name}", MODEL / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


noise = load("noise")
loop = load("loop")

F0 = 4.05e9
# architecture's first cut at 4.05 GHz
FIRST_CUT = loop.Loop(icp=22.5e-6, r1=2.7e3, c1=60e-12, c2=4e-12, kvco=7e9, n=16.2, fref=250e6)


class Wide:
    """A loop with a gain far above one over every offset, so that H = 1 and 1 / (1 + G) = 0."""
    n, fref, kvco = 16.2, 250e6, 7e9

    def open_loop(self, frequency):
        return numpy.full(numpy.shape(frequency), 1e9 + 0j)


# integral

def test_white_phase_noise_integrates_to_the_known_jitter():
    print("flat S_phi of 1e-14 rad^2/Hz over 10 kHz to 100 MHz")
    grid = noise.grid()
    s_phi = numpy.full(grid.shape, 1e-14)
    expected = math.sqrt(1e-14 * (100e6 - 10e3)) / (2 * math.pi * F0)
    assert noise.jitter(grid, s_phi, F0) == pytest.approx(expected, rel=1e-6)
    # 39.3 fs: a factor of 2 on S_phi would give 55.6 fs or 27.8 fs
    assert noise.jitter(grid, s_phi, F0) == pytest.approx(39.29e-15, rel=1e-3)


def test_single_sideband_is_half_of_s_phi():
    print("L(f) = S_phi / 2, in dBc/Hz")
    assert noise.single_sideband(2e-10) == pytest.approx(-100.0)
    assert noise.single_sideband(numpy.array([2e-12]))[0] == pytest.approx(-120.0)


def test_budget_adds_power_not_jitter():
    grid = noise.grid()
    parts = {"a": numpy.full(grid.shape, 1e-14), "b": numpy.full(grid.shape, 3e-14)}
    figures = noise.budget(grid, parts, F0)
    assert figures["total"] == pytest.approx(math.hypot(figures["a"], figures["b"]), rel=1e-9)
    assert figures["b"] == pytest.approx(math.sqrt(3) * figures["a"], rel=1e-9)


# transfers

def test_oscillator_noise_is_high_passed():
    print("ring noise: suppressed far below the bandwidth, passed far above")
    s_phi = numpy.array([1e-8, 1e-14])
    frequency = numpy.array([10e3, 100e6])
    out = noise.oscillator(FIRST_CUT, frequency, s_phi)
    assert out[0] < 1e-4 * s_phi[0]
    assert out[1] == pytest.approx(s_phi[1], rel=0.02)


def test_control_voltage_noise_is_kvco_over_f_above_the_bandwidth():
    print("Vc noise: (Kvco / f)^2 S_vc far above the bandwidth, held down far below")
    frequency = numpy.array([10e3, 100e6])
    s_vc = numpy.array([1e-16, 1e-16])
    out = noise.control_voltage(FIRST_CUT, frequency, s_vc)
    assert out[1] == pytest.approx((7e9 / 100e6) ** 2 * 1e-16, rel=0.02)
    assert out[0] < 1e-3 * (7e9 / 10e3) ** 2 * 1e-16


def test_reference_time_noise_is_low_passed():
    print("reference edge noise: N^2 times far below the bandwidth, falling far above")
    sigma = 1e-12
    frequency = numpy.array([10e3, 100e6])
    out = noise.reference_time(FIRST_CUT, frequency, sigma)
    flat = 2 * (2 * math.pi * 250e6 * sigma) ** 2 / 250e6
    assert out[0] == pytest.approx(16.2 ** 2 * flat, rel=0.01)
    assert out[1] < 0.01 * 16.2 ** 2 * flat


def test_reference_time_noise_passed_to_nyquist_gives_the_edge_jitter():
    print("a loop passing 0 to fref / 2 gives the output each reference edge's sigma")
    sigma = 1e-12
    grid = numpy.logspace(0, math.log10(125e6), 20001)
    out = noise.reference_time(Wide(), grid, sigma)
    # One-sided S_phi must integrate to sigma_phi^2: half of it (L(f) taken as S_phi) gives 0.71 ps
    assert noise.jitter(grid, out, 16.2 * 250e6) == pytest.approx(sigma, rel=1e-3)


def test_wide_loop_removes_oscillator_noise():
    out = noise.oscillator(Wide(), numpy.array([1e6, 1e7]), numpy.array([1e-10, 1e-12]))
    assert numpy.all(out < 1e-25)


# ring

def test_ring_white_part_is_the_mean_square_of_h_times_the_density():
    print("one node, h = 1e13 sin x, white 1e-22 A^2/Hz at every phase")
    phases = numpy.arange(16) / 16
    isf = (1e13 * numpy.sin(2 * math.pi * phases))[None, :]
    amplitude = numpy.full((1, 1, 16), 1e-11)
    frequency = numpy.array([1e6])
    s_phi = noise.ring(frequency, isf, amplitude, amplitude, numpy.full((1, 1, 16), 1e-30), 1e5)
    # mean of h^2 is 1e26 / 2, so S_phi = 0.5e26 * 1e-22 / (2 pi 1e6)^2
    assert s_phi[0] == pytest.approx(0.5e26 * 1e-22 / (2 * math.pi * 1e6) ** 2, rel=1e-6)


def test_ring_flicker_part_needs_the_mean_of_h_times_amplitude():
    print("flicker through a sinusoidal ISF cancels; through an offset ISF it does not")
    phases = numpy.arange(16) / 16
    tiny = numpy.full((1, 1, 16), 1e-30)
    flicker = numpy.full((1, 1, 16), 1e-11)
    frequency = numpy.array([1e3, 1e5])
    odd = noise.ring(frequency, (1e13 * numpy.sin(2 * math.pi * phases))[None, :], tiny, tiny, flicker, 1e5)
    assert odd[0] < 1e-20
    offset = noise.ring(frequency, numpy.full((1, 16), 1e13), tiny, tiny, flicker, 1e5)
    expected = (1e13 * 1e-11) ** 2 * numpy.array([100.0, 1.0]) / (2 * math.pi * frequency) ** 2
    assert offset == pytest.approx(expected, rel=1e-6)


def test_ring_source_on_two_nodes_adds_coherently():
    print("one source on two nodes of equal h gives four times the power of one node")
    isf = numpy.full((2, 8), 1e13)
    tiny = numpy.full((1, 2, 8), 1e-30)
    both = numpy.full((1, 2, 8), 1e-11)
    one = both.copy()
    one[0, 1] = 0.0
    frequency = numpy.array([1e5])
    ratio = noise.ring(frequency, isf, tiny, tiny, both, 1e5) / noise.ring(frequency, isf, tiny, tiny, one, 1e5)
    assert ratio[0] == pytest.approx(4.0, rel=1e-6)


def test_ring_filtered_source_keeps_only_the_mean():
    print("a white source filtered at the harmonics acts through the ISF's mean alone")
    phases = numpy.arange(16) / 16
    isf = (1e13 * (1 + numpy.sin(2 * math.pi * phases)))[None, :]
    low = numpy.full((1, 1, 16), 1e-11)
    high = numpy.full((1, 1, 16), 1e-30)
    frequency = numpy.array([1e6])
    s_phi = noise.ring(frequency, isf, low, high, high, 1e5)
    assert s_phi[0] == pytest.approx((1e13 * 1e-11) ** 2 / (2 * math.pi * 1e6) ** 2, rel=1e-6)


# bad input

@pytest.mark.parametrize("sigma", [0.0, -1e-12, math.nan, math.inf, "1p", None])
def test_bad_sigma_fails(sigma):
    with pytest.raises(noise.NoiseError):
        noise.reference_time(FIRST_CUT, numpy.array([1e4, 1e5]), sigma)


@pytest.mark.parametrize("value", [0.0, -1e-14, math.nan])
def test_bad_density_fails(value):
    grid = noise.grid(points=11)
    s_phi = numpy.full(grid.shape, 1e-14)
    s_phi[5] = value
    with pytest.raises(noise.NoiseError):
        noise.jitter(grid, s_phi, F0)
    with pytest.raises(noise.NoiseError):
        noise.oscillator(FIRST_CUT, grid, s_phi)
    with pytest.raises(noise.NoiseError):
        noise.control_voltage(FIRST_CUT, grid, s_phi)


@pytest.mark.parametrize("f0", [0.0, -4e9, math.nan])
def test_bad_carrier_fails(f0):
    grid = noise.grid(points=11)
    with pytest.raises(noise.NoiseError):
        noise.jitter(grid, numpy.full(grid.shape, 1e-14), f0)


def test_bad_frequencies_fail():
    with pytest.raises(noise.NoiseError):
        noise.jitter(numpy.array([1e5, 1e4]), numpy.array([1e-14, 1e-14]), F0)
    with pytest.raises(noise.NoiseError):
        noise.jitter(numpy.array([0.0, 1e4]), numpy.array([1e-14, 1e-14]), F0)
    with pytest.raises(noise.NoiseError):
        noise.resample(numpy.array([1e5, 1e6]), numpy.array([1e-14, 1e-15]), numpy.array([1e4]))


def test_resample_is_linear_in_log_log():
    out = noise.resample(numpy.array([1e4, 1e6]), numpy.array([1e-10, 1e-14]), numpy.array([1e5]))
    assert out[0] == pytest.approx(1e-12, rel=1e-9)


def test_ring_source_between_two_nodes_cancels():
    print("a source that enters one node and leaves another of equal h moves no phase")
    isf = numpy.full((2, 8), 1e13)
    tiny = numpy.full((1, 2, 8), 1e-30)
    opposed = numpy.full((1, 2, 8), 1e-11)
    opposed[0, 1] *= -1
    alone = numpy.full((1, 2, 8), 1e-20)
    frequency = numpy.array([1e5])
    both = numpy.concatenate((opposed, alone))
    ratio = noise.ring(frequency, isf, tiny, tiny, both, 1e5) / noise.ring(frequency, isf, tiny, tiny, alone, 1e5)
    assert ratio[0] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("bad", ["nan", "infinite", "zero"])
def test_bad_ring_amplitudes_fail(bad):
    isf = numpy.full((1, 8), 1e13)
    good = numpy.full((1, 1, 8), 1e-11)
    wrong = good.copy()
    if bad == "nan":
        wrong[0, 0, 3] = math.nan
    elif bad == "infinite":
        wrong[0, 0, 3] = math.inf
    else:
        wrong[:] = 0.0
    with pytest.raises(noise.NoiseError):
        noise.ring(numpy.array([1e6]), isf, wrong, good, good, 1e5)


def test_zero_isf_fails():
    good = numpy.full((1, 1, 8), 1e-11)
    with pytest.raises(noise.NoiseError):
        noise.ring(numpy.array([1e6]), numpy.zeros((1, 8)), good, good, good, 1e5)


def test_bad_flicker_frequency_fails():
    isf = numpy.full((1, 8), 1e13)
    good = numpy.full((1, 1, 8), 1e-11)
    for value in (0.0, -1e5, math.nan):
        with pytest.raises(noise.NoiseError):
            noise.ring(numpy.array([1e6]), isf, good, good, good, value)
