"""Phase noise and jitter"""

import math

import numpy

LOW_HZ = 10e3
HIGH_HZ = 100e6
POINTS = 2001


class NoiseError(ValueError):
    """A spectrum, sensitivity or loop that gives no jitter figure."""


def positive(name, value):
    """A scalar that must be a finite positive number."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if isinstance(value, (bool, str)) or not math.isfinite(number) or number <= 0:
        raise NoiseError(f"{name} = {value!r} is not a positive number")
    return number


def spectrum(name, frequency, density):
    """Offset frequencies, rising and positive, and a density at each, finite and positive."""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise NoiseError(f"{name}: frequency and density must be equal 1-D arrays of two or more points")
    if not numpy.all(numpy.isfinite(frequency)) or frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError(f"{name}: frequencies must be finite, positive and rising")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density <= 0):
        raise NoiseError(f"{name}: density must be finite and positive at every frequency")
    return frequency, density


def grid(low=LOW_HZ, high=HIGH_HZ, points=POINTS):
    """Logarithmic offset grid of the integration, 10 kHz to 100 MHz."""
    low, high = positive("low", low), positive("high", high)
    if high <= low or points < 2:
        raise NoiseError(f"grid: {low:g} to {high:g} Hz in {points} points")
    return numpy.logspace(math.log10(low), math.log10(high), int(points))


def resample(frequency, density, onto):
    """A measured density on another grid, linear in log f and log density. The grid must lie
    within the measured range: nothing is extrapolated."""
    frequency, density = spectrum("resample", frequency, density)
    onto = numpy.asarray(onto, dtype=float)
    if onto.size == 0 or onto.min() < frequency[0] * (1 - 1e-9) or onto.max() > frequency[-1] * (1 + 1e-9):
        raise NoiseError(f"resample: grid reaches beyond the measured {frequency[0]:g} to {frequency[-1]:g} Hz")
    return numpy.exp(numpy.interp(numpy.log(onto), numpy.log(frequency), numpy.log(density)))


def gain(loop, frequency):
    """G(f) of the loop at each offset, every value finite."""
    values = numpy.asarray(loop.open_loop(frequency), dtype=complex)
    if not numpy.all(numpy.isfinite(values)):
        raise NoiseError("loop gain is not finite")
    return values


# transfers

def oscillator(loop, frequency, s_phi):
    """Output phase noise of the oscillator's own phase noise: S_phi,out = S_phi |1 / (1 + G)|^2.

    The loop subtracts G times the output phase from the oscillator's free-running phase, so
    phi_out = phi_vco / (1 + G), a high pass at the loop's bandwidth.
    """
    frequency, s_phi = spectrum("oscillator", frequency, s_phi)
    return s_phi / numpy.abs(1 + gain(loop, frequency)) ** 2


def control_voltage(loop, frequency, s_vc):
    """Output phase noise of a noise voltage on Vc with the loop open, S_vc in V^2/Hz:
    S_phi,out = (Kvco / f)^2 S_vc / |1 + G|^2.

    The oscillator integrates its frequency, phi = 2 pi Kvco integral of v dt, so an open-loop
    Vc noise gives S_phi = (2 pi Kvco)^2 S_vc / (2 pi f)^2 = (Kvco / f)^2 S_vc, and the loop
    divides it by |1 + G|^2 as it does the oscillator's own. This covers the pump current into
    the filter's impedance, R1's noise and the buffer's, each measured at Vc with the loop open.
    """
    frequency, s_vc = spectrum("control voltage", frequency, s_vc)
    kvco = positive("kvco", loop.kvco)
    return (kvco / frequency) ** 2 * s_vc / numpy.abs(1 + gain(loop, frequency)) ** 2


def reference_time(loop, frequency, sigma):
    """Output phase noise of a time error of sigma seconds rms, white and independent at each
    reference edge: S_phi,out = 2 N^2 |G / (1 + G)|^2 (2 pi fref sigma)^2 / fref.

    The detector turns an edge error e_k into a charge Icp e_k, the same as a phase error
    phi_k = 2 pi fref e_k held for one reference period. The train sum_k phi_k Tref delta(t - k Tref)
    has the two-sided density sigma_phi^2 Tref, so the one-sided density of the reference phase is
    2 (2 pi fref sigma)^2 / fref, flat, and integrates to sigma_phi^2 over 0 to fref / 2. The loop
    passes N G / (1 + G) of it to the output, a low pass. L(f), half of S_phi, is the familiar
    N^2 |H|^2 (2 pi fref sigma)^2 / fref.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    sigma = positive("sigma", sigma)
    fref = positive("fref", loop.fref)
    n = positive("n", loop.n)
    flat = numpy.full(frequency.shape, 2 * (2 * math.pi * fref * sigma) ** 2 / fref)
    frequency, flat = spectrum("reference time", frequency, flat)
    closed = gain(loop, frequency) / (1 + gain(loop, frequency))
    return n ** 2 * numpy.abs(closed) ** 2 * flat


# ring

def amplitudes(name, values, isf):
    """Noise amplitudes (sources, nodes, phases) in A/sqrt(Hz), finite and not all zero."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 3 or values.shape[1:] != isf.shape:
        raise NoiseError(f"{name}: shape {values.shape}, expected (sources, {isf.shape[0]}, {isf.shape[1]})")
    if not numpy.all(numpy.isfinite(values)) or not numpy.any(values != 0):
        raise NoiseError(f"{name}: amplitudes must be finite and not all zero")
    return values


def ring_coefficients(isf, white_low, white_high, flicker):
    """White and flicker coefficients of each ring source, in rad^2/s^2 per Hz: source d gives
    S_phi(f) = (white[d] + flicker[d] (flicker_hz / f)^exponent) / (2 pi f)^2. See ring()."""
    isf = numpy.asarray(isf, dtype=float)
    if isf.ndim != 2 or isf.shape[1] < 2 or not numpy.all(numpy.isfinite(isf)) or not numpy.any(isf != 0):
        raise NoiseError("ring: the impulse sensitivity must be a finite (nodes, phases) array, not all zero")
    low = numpy.einsum("kx,dkx->dx", isf, amplitudes("white_low", white_low, isf))
    high = numpy.einsum("kx,dkx->dx", isf, amplitudes("white_high", white_high, isf))
    slow = numpy.einsum("kx,dkx->dx", isf, amplitudes("flicker", flicker, isf))
    return low.mean(axis=1) ** 2 + high.var(axis=1), slow.mean(axis=1) ** 2


def ring(frequency, isf, white_low, white_high, flicker, flicker_hz, exponent=1.0):
    """Free-running phase noise S_phi of the ring from its impulse sensitivity and its sources.

    isf[k, x] is h_k(x) = dphi / dq in rad/C for charge put on node k at phase x, sampled at
    equally spaced phases of one cycle. A source d puts a noise current a_dk(x) n_d(t) on node k
    at phase x, a in A/sqrt(Hz): the square root of its one-sided density there, negative where the
    current leaves the node, as a device between two held nodes puts into the one what it takes
    from the other. The phase moves at g_d(x) n_d(t) with g_d(x) = sum_k h_k(x) a_dk(x).

    White part: a white n_d gives dphi/dt the density mean_x g_d^2, so S_phi = mean_x g_d^2 / (2 pi f)^2;
    with one source a node this is mean over x of h(x)^2 S_i,white(x) / (2 pi f)^2, summed over the
    nodes (Hajimiri and Lee, "A general theory of phase noise in electrical oscillators"). The
    ISF's mean takes the source's density near zero (white_low) and its ripple the density near
    the harmonics of the ring (white_high), so that mean_x g^2 splits into mean_x(g_low)^2 +
    var_x(g_high): a source behind a bias gate is filtered there.

    Flicker part: a slow n_d moves the phase at its mean rate, mean_x g_d times n_d, so
    S_phi = (mean over x of h(x) a(x))^2 S_flicker(f) / (2 pi f)^2, with
    S_flicker(f) = (flicker_hz / f)^exponent and the amplitudes taken at flicker_hz.
    Every part is summed over the sources, which are independent.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 1 or not numpy.all(numpy.isfinite(frequency)) \
            or numpy.any(frequency <= 0):
        raise NoiseError("ring: offset frequencies must be finite and positive")
    flicker_hz = positive("flicker_hz", flicker_hz)
    exponent = positive("exponent", exponent)
    white, coloured = ring_coefficients(isf, white_low, white_high, flicker)
    return (white.sum() + coloured.sum() * (flicker_hz / frequency) ** exponent) / (2 * math.pi * frequency) ** 2


# figures

def jitter(frequency, s_phi, f0):
    """Rms jitter in seconds, sigma_t = sqrt(integral of S_phi df) / (2 pi f0), S_phi one-sided in
    rad^2/Hz, trapezoidal in f over the given offsets."""
    frequency, s_phi = spectrum("jitter", frequency, s_phi)
    return math.sqrt(float(numpy.trapezoid(s_phi, frequency))) / (2 * math.pi * positive("f0", f0))


def single_sideband(s_phi):
    """L(f) in dBc/Hz from S_phi: L = S_phi / 2."""
    s_phi = numpy.asarray(s_phi, dtype=float)
    if not numpy.all(numpy.isfinite(s_phi)) or numpy.any(s_phi <= 0):
        raise NoiseError("single sideband: S_phi must be finite and positive")
    return 10 * numpy.log10(s_phi / 2)


def budget(frequency, parts, f0):
    """Jitter in seconds of each output-referred part and of their sum, keyed by name and 'total'.
    The parts are independent, so their spectra add."""
    if not parts:
        raise NoiseError("budget: no parts")
    figures = {name: jitter(frequency, s_phi, f0) for name, s_phi in parts.items()}
    if "total" in figures:
        raise NoiseError("budget: a part may not be called total")
    figures["total"] = jitter(frequency, sum(numpy.asarray(s_phi, dtype=float) for s_phi in parts.values()), f0)
    return figures
