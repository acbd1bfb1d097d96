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
