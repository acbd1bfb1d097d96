"""Waveform measurements"""

import numpy

from spice import BenchError


def crossings(time, signal, level, edge="rise"):
    """Times at which a signal crosses a level, linearly interpolated, for 'rise' or 'fall'."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise BenchError("crossings: time and signal must be equal 1-D arrays of two or more samples")
    if not numpy.all(numpy.diff(time) >= 0):
        raise BenchError("crossings: time runs backwards")
    if edge not in ("rise", "fall"):
        raise BenchError(f"crossings: unknown edge {edge!r}")
    above = signal >= level
    if edge == "rise":
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def periods(edges):
    """Intervals between successive edges."""
    edges = numpy.asarray(edges, dtype=float)
    if edges.size < 2:
        raise BenchError("periods: fewer than two edges")
    return numpy.diff(edges)


def frequency(time, signal, level, start=0.0, edge="rise"):
    """Mean frequency from whole periods after a start time."""
    edges = crossings(time, signal, level, edge)
    edges = edges[edges >= start]
    if edges.size < 3:
        raise BenchError("frequency: fewer than three edges after the start time")
    return (edges.size - 1) / (edges[-1] - edges[0])


def skew(reference_edges, feedback_edges, window):
    """Feedback edge minus nearest reference edge, for each reference edge with a partner within a window.

    Positive means the feedback edge comes late.
    """
    reference_edges = numpy.asarray(reference_edges, dtype=float)
    feedback_edges = numpy.asarray(feedback_edges, dtype=float)
    if reference_edges.size == 0 or feedback_edges.size == 0:
        raise BenchError("skew: no edges")
    out = []
    for edge in reference_edges:
        nearest = feedback_edges[numpy.argmin(numpy.abs(feedback_edges - edge))]
        if abs(nearest - edge) > window:
            raise BenchError(f"skew: no feedback edge within {window:g} s of {edge:g} s")
        out.append(nearest - edge)
    return numpy.array(out)


def charge(time, current, start, stop):
    """Charge of a current between two times, by the trapezoidal rule."""
    time = numpy.asarray(time, dtype=float)
    current = numpy.asarray(current, dtype=float)
    if time.shape != current.shape or time.size < 2:
        raise BenchError("charge: time and current must be equal 1-D arrays")
    if not (time[0] <= start < stop <= time[-1]):
        raise BenchError("charge: interval outside the waveform")
    grid = numpy.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    return numpy.trapezoid(numpy.interp(grid, time, current), grid)


def worst(values, sense):
    """The largest ('max') or smallest ('min') of a list of figures, which must all be finite."""
    values = numpy.asarray(list(values), dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise BenchError("worst: empty or non-finite figures")
    if sense == "max":
        return float(values.max())
    if sense == "min":
        return float(values.min())
    raise BenchError(f"worst: unknown sense {sense!r}")


def lock_error(reference_edges, feedback_edges, cycles, window):
    """Largest detector skew, in magnitude, over the last reference edges."""
    reference_edges = numpy.asarray(reference_edges, dtype=float)
    if reference_edges.size < cycles:
        raise BenchError(f"lock_error: {reference_edges.size} reference edges, {cycles} needed")
    error = skew(reference_edges[-cycles:], feedback_edges, window)
    return float(numpy.max(numpy.abs(error)))


def mean_power(time, supply_current, vdd, start, stop):
    """Mean power between two times from the current drawn from a supply."""
    return vdd * charge(time, supply_current, start, stop) / (stop - start)


def carries(fraction_word, count, bits=16):
    """Carry of a first-order accumulator started at zero, at each of its first clocks."""
    if not 0 <= fraction_word < 1 << bits or count < 0:
        raise BenchError(f"carries: word {fraction_word} or count {count} out of range")
    totals = (numpy.arange(count + 1, dtype=numpy.int64) * fraction_word) >> bits
    return numpy.diff(totals).astype(int)


def count_error(vco_edges, div_edges, ratios):
    """VCO rising edges in each period between divider edges, against the ratio meant for
    that period: the sum of the differences in magnitude, and the total count."""
    vco_edges = numpy.asarray(vco_edges, dtype=float)
    div_edges = numpy.asarray(div_edges, dtype=float)
    ratios = numpy.asarray(ratios)
    if div_edges.ndim != 1 or div_edges.size < 2 or ratios.shape != (div_edges.size - 1,):
        raise BenchError("count_error: need one ratio for each period between divider edges")
    if not numpy.all(numpy.diff(div_edges) > 0) or not numpy.all(numpy.diff(vco_edges) > 0):
        raise BenchError("count_error: edges out of order")
    if vco_edges.size == 0 or vco_edges[0] > div_edges[0] or vco_edges[-1] < div_edges[-1]:
        raise BenchError("count_error: the VCO edges do not cover the window")
    # Count each VCO edge in the period its divider edge ends, after one rise up to the next
    counts = numpy.diff(numpy.searchsorted(vco_edges, div_edges, side="right"))
    return int(numpy.abs(counts - ratios).sum()), int(counts.sum())


def skew_drift(skews, half):
    """Mean of the last 'half' skews less the mean of the first 'half', in magnitude."""
    skews = numpy.asarray(skews, dtype=float)
    if skews.ndim != 1 or half < 2 or skews.size < 2 * half:
        raise BenchError(f"skew_drift: {skews.size} skews, {2 * half} needed")
    if not numpy.all(numpy.isfinite(skews)):
        raise BenchError("skew_drift: non-finite skews")
    return float(abs(skews[-half:].mean() - skews[:half].mean()))


def divider_delay(vco_edges, divider_edges, period):
    """Mean time from each divider edge's last VCO edge to it, over the divider edges that have
    one within a VCO period before them."""
    vco = numpy.asarray(vco_edges, dtype=float)
    divider = numpy.asarray(divider_edges, dtype=float)
    if vco.ndim != 1 or divider.ndim != 1 or vco.size < 2 or not period > 0:
        raise BenchError("divider_delay: need VCO and divider edges and a period")
    if not (numpy.all(numpy.isfinite(vco)) and numpy.all(numpy.isfinite(divider))):
        raise BenchError("divider_delay: non-finite edges")
    divider = divider[(divider > vco[0]) & (divider <= vco[-1] + period)]
    if divider.size == 0:
        raise BenchError("divider_delay: no divider edge among the VCO edges")
    delays = divider - vco[numpy.searchsorted(vco, divider) - 1]
    if numpy.any(delays >= period):
        raise BenchError("divider_delay: a divider edge has no VCO edge within a period before it")
    return float(delays.mean())


def first_harmonic(time, signal, frequency, cycles, least=8):
    """Peak amplitude of a signal's component at a frequency over its last whole cycles, with the
    straight-line drift removed; and the drift's slope.

    Take the slope from the change of the cycle mean between the window's first and last cycles:
    a periodic wave leaves that unbiased, and a fitted line would take part of the sine. Integrate
    the straight segments between the samples exactly, so that narrow pulses count in full and a
    large steady level leaks nothing.
    """
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise BenchError("first_harmonic: time and signal must be equal 1-D arrays")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))):
        raise BenchError("first_harmonic: non-finite samples")
    if not frequency > 0 or cycles != int(cycles) or cycles < 2:
        raise BenchError(f"first_harmonic: frequency {frequency} or cycles {cycles} unusable")
    if time.size < 2 or numpy.any(numpy.diff(time) < 0):
        raise BenchError("first_harmonic: time runs backwards or holds one sample")
    cycles = int(cycles)
    period = 1 / frequency
    stop = time[-1]
    start = stop - cycles * period
    if start < time[0]:
        raise BenchError(f"first_harmonic: the waveform is shorter than {cycles} cycles")
    if numpy.count_nonzero((time >= start) & (time <= stop)) < least * cycles:
        raise BenchError(f"first_harmonic: fewer than {least} samples a cycle")

    # Cut the window at the cycle bounds
    bounds = start + period * numpy.arange(cycles + 1)
    grid = numpy.union1d(time[(time > start) & (time < stop)], bounds)
    values = numpy.interp(grid, time, signal)

    # Remove the drift
    area = numpy.concatenate(([0.0], numpy.cumsum(numpy.diff(grid) * (values[1:] + values[:-1]) / 2)))
    means = numpy.diff(area[numpy.searchsorted(grid, bounds)]) / period
    slope = (means[-1] - means[0]) / ((cycles - 1) * period)
    values = values - slope * (grid - start)

    # Project on the frequency
    # Each segment a + b (t - t0) gives (v0 E0 - v1 E1) / jw + b (E0 - E1) / (jw)^2 with E = exp(-jwt).
    omega = 2 * numpy.pi * frequency
    turn = numpy.exp(-1j * omega * (grid - start))
    width = numpy.diff(grid)
    keep = width > 0
    first, last = turn[:-1][keep], turn[1:][keep]
    level, step = values[:-1][keep], numpy.diff(values)[keep]
    change = -first * numpy.expm1(-1j * omega * width[keep])
    integral = numpy.sum((level * first - (level + step) * last) / (1j * omega)
                         + step / width[keep] * change / (1j * omega) ** 2)
    coefficient = 2 * integral / (cycles * period)
    return float(abs(coefficient)), float(slope)


def kick_shifts(edges, kicks, period, settle):
    """Phase and shift of a periodic edge train at each kick, for kicks a few periods apart.

    The line through the edges before a kick (from settle after the kick before it) has the
    given period as its slope. A kick's shift is the mean departure from that line of the
    edges from settle after the kick up to the next kick, positive when they come late, and its
    phase is its time past the line's last edge, as a fraction of the period.
    """
    edges = numpy.asarray(edges, dtype=float)
    kicks = numpy.asarray(kicks, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or edges.size < 2 or kicks.size == 0 or not period > 0 or not settle > 0:
        raise BenchError("kick_shifts: need edges, kicks, a period and a settling time")
    if not (numpy.all(numpy.isfinite(edges)) and numpy.all(numpy.isfinite(kicks))):
        raise BenchError("kick_shifts: non-finite edges or kicks")
    if numpy.any(numpy.diff(edges) <= 0) or numpy.any(numpy.diff(kicks) <= settle):
        raise BenchError("kick_shifts: edges out of order or kicks closer than the settling time")
    if numpy.any(numpy.abs(numpy.diff(edges) / period - 1) > 0.1):
        raise BenchError("kick_shifts: an edge is missing or the period is wrong")
    out = []
    starts = numpy.concatenate(([edges[0] - period], kicks[:-1] + settle))
    ends = numpy.concatenate((kicks[1:], [edges[-1] + period]))
    for start, kick, end in zip(starts, kicks, ends):
        before = edges[(edges > start) & (edges < kick)]
        after = edges[(edges > kick + settle) & (edges < end)]
        if before.size == 0 or after.size == 0:
            raise BenchError(f"kick_shifts: no settled edge before or after the kick at {kick:g} s")
        count = numpy.round((before - before[-1]) / period)
        intercept = float(numpy.mean(before - count * period))
        later = numpy.round((after - intercept) / period)
        shift = float(numpy.mean(after - intercept - later * period))
        out.append(((kick - intercept) / period % 1.0, shift))
    return numpy.array(out)


def slew(time, signal, level, edge="rise"):
    """Magnitude of the slope in V/s at each crossing of a level, from the two samples about it."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    crossings(time, signal, level, edge)
    above = signal >= level
    index = numpy.nonzero(~above[:-1] & above[1:] if edge == "rise" else above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise BenchError(f"slew: no {edge} crossing of {level:g}")
    return numpy.abs(signal[index + 1] - signal[index]) / (time[index + 1] - time[index])
