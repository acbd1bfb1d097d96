#!/usr/bin/env python3
"""Ring oscillator bench"""

import csv
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

DECK = Path(__file__).resolve().parent / "ring" / "tuning.sp"
BANDS = 16
CONTROL = (0.25, 0.30, 0.35, 0.40, 0.45)
FIRST_HOLD = 2.9e-9
HOLD = 2.0e-9
START_UP = 1.2e-9
SETTLE = 0.3e-9
MAX_STEP = 3e-12
RANGE_LOW_GHZ = 2.5
RANGE_HIGH_GHZ = 4.5
OVERLAP_PCT = 10.0
REFERENCE_GHZ = 4.05
TOP_GHZ = 4.5
MIDDLE = 0.35
DRIFT_TEMPERATURES = (40.0, 105.0)


def step_times():
    """Start of each control step after the first."""
    return [FIRST_HOLD + index * HOLD for index in range(len(CONTROL) - 1)]


def windows():
    """Measurement window (start, stop) of each control step, after start-up and settling."""
    steps = step_times()
    stop = steps[-1] + HOLD
    starts = [START_UP] + [time + SETTLE for time in steps]
    stops = steps + [stop]
    return list(zip(starts, stops))


def window_frequency(time, signal, vdd, start, stop):
    """Frequency of a full-swing clock from its rising edges at VDD/2 within a window."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise spice.BenchError(f"window {start:g} to {stop:g} s holds too few samples")
    low, high = signal[inside].min(), signal[inside].max()
    if low > 0.1 * vdd or high < 0.9 * vdd:
        raise spice.BenchError(f"clock swings {low:.3f} to {high:.3f} V in {start:g} to {stop:g} s, not rail to rail")
    return measure.frequency(time[inside], signal[inside], vdd / 2)


def duty_cycle(time, signal, vdd, start, stop):
    """High share of whole periods (rise to rise) within a window, in percent."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    inside = (time >= start) & (time <= stop)
    rises = measure.crossings(time[inside], signal[inside], vdd / 2, "rise")
    falls = measure.crossings(time[inside], signal[inside], vdd / 2, "fall")
    if rises.size < 2:
        raise spice.BenchError("duty cycle: fewer than two rising edges")
    high = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise spice.BenchError("duty cycle: edges out of order")
        high.append((fall[0] - first) / (second - first))
    return 100.0 * float(numpy.mean(high))


def band_limits(table):
    """Lowest and highest frequency of each band from rows (band, vc, f_ghz)."""
    limits = {}
    for band, _, frequency in table:
        if not numpy.isfinite(frequency) or frequency <= 0:
            raise spice.BenchError(f"band {band}: frequency {frequency} is not a positive number")
        low, high = limits.get(band, (frequency, frequency))
        limits[band] = (min(low, frequency), max(high, frequency))
    return limits


def overlap(limits):
    """Least overlap of adjacent bands in percent, bands sorted by rising frequency.

    For each adjacent pair (slower s, faster f) the overlap is 100 (fmax(s) / fmin(f) - 1), so a gap
    between bands gives a negative figure.
    """
    if len(limits) < 2:
        raise spice.BenchError("overlap: fewer than two bands")
    for band, (low, high) in limits.items():
        if not (numpy.isfinite(low) and numpy.isfinite(high)) or low <= 0 or low > high:
            raise spice.BenchError(f"overlap: band {band} has limits {low} to {high}")
    ordered = sorted(limits.values())
    pairs = zip(ordered[:-1], ordered[1:])
    return measure.worst((100.0 * (slow[1] / fast[0] - 1.0) for slow, fast in pairs), "min")


def nearest(table, target):
    """Row (band, vc, f_ghz) whose frequency is nearest a target."""
    if not table:
        raise spice.BenchError("empty tuning table")
    return min(table, key=lambda row: abs(row[2] - target))


def kvco(table, band, vc):
    """Magnitude of the tuning slope in GHz/V at one band and Vc, from its neighbours in Vc.

    The frequency falls as Vc rises, so the slope itself is negative.
    """
    rows = sorted((row[1], row[2]) for row in table if row[0] == band)
    if len(rows) < 2:
        raise spice.BenchError(f"kvco: band {band} has fewer than two points")
    controls = [row[0] for row in rows]
    matches = [index for index, value in enumerate(controls) if abs(value - vc) < 1e-9]
    if not matches:
        raise spice.BenchError(f"kvco: band {band} has no point at {vc} V")
    index = matches[0]
    lower, upper = max(index - 1, 0), min(index + 1, len(rows) - 1)
    slope = (rows[upper][1] - rows[lower][1]) / (rows[upper][0] - rows[lower][0])
    if slope >= 0:
        raise spice.BenchError(f"kvco: band {band} frequency does not fall as Vc rises at {vc} V")
    return -slope


def header_at(run_folder, temperature):
    """Rewrite the run folder's corner header to another temperature, keeping its process and supply."""
    path = Path(run_folder) / "header.spice"
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise spice.BenchError(f"{path}: expected one .temp line, found {len(found)}")
    lines[found[0]] = f".temp {temperature:g}"
    path.write_text("\n".join(lines) + "\n")


def simulate(env, first, count, temperature=None):
    """Run one ngspice process over a run of bands and return their waveforms.

    With a temperature the corner's process and supply are kept and only its .temp line changes.
    """
    name = f"bands{first}-{first + count - 1}"
    if temperature is not None:
        name += f"_t{temperature:g}"
    run_folder = spice.folder(env["dir"], name)
    if temperature is not None:
        header_at(run_folder, temperature)
    steps = step_times()
    params = {"cwire": "0.15f", "first": first, "count": count,
              "tstop": spice.spice_number(steps[-1] + HOLD), "tstep": spice.spice_number(MAX_STEP)}
    params.update({f"t{index + 1}": spice.spice_number(time) for index, time in enumerate(steps)})
    params.update({f"vc{index}": spice.spice_number(value) for index, value in enumerate(CONTROL)})
    spice.run(DECK, run_folder, params=params)
    return {band: spice.waveforms(run_folder / f"band{band}.txt") for band in range(first, first + count)}


def curves(table):
    """Sorted (vc, f_ghz) points of each band from rows (band, vc, f_ghz), each checked."""
    bands = {}
    for row in table:
        if len(row) != 3:
            raise spice.BenchError(f"tuning row {row!r} is not (band, vc, f_ghz)")
        band, control, frequency = row
        try:
            control, frequency = float(control), float(frequency)
        except (TypeError, ValueError) as exc:
            raise spice.BenchError(f"tuning row {row!r} is not numeric") from exc
        if not (numpy.isfinite(control) and numpy.isfinite(frequency)) or frequency <= 0:
            raise spice.BenchError(f"band {band}: point ({control}, {frequency}) is not a positive frequency")
        points = bands.setdefault(band, {})
        if control in points:
            raise spice.BenchError(f"band {band}: two points at {control} V")
        points[control] = frequency
    if not bands:
        raise spice.BenchError("empty tuning table")
    return {band: sorted(points.items()) for band, points in bands.items()}


def drift(table_40, table_105):
    """Largest drift of any band at any common Vc, in %/C from 40 to 105 C, as a magnitude."""
    cold, hot = curves(table_40), curves(table_105)
    if set(cold) != set(hot):
        raise spice.BenchError(f"drift: bands {sorted(cold)} at 40 C against {sorted(hot)} at 105 C")
    drifts = []
    for band in cold:
        hot_points = dict(hot[band])
        common = [(control, frequency, hot_points[control]) for control, frequency in cold[band] if control in hot_points]
        if not common:
            raise spice.BenchError(f"drift: band {band} has no Vc point at both temperatures")
        drifts += [abs(100.0 * (warm / frequency - 1.0) / (105.0 - 40.0)) for _, frequency, warm in common]
    return measure.worst(drifts, "max")


def gain_spread(table):
    """Largest departure of the tuning gain from its mean over the Vc window, in %, worst band.

    The gain of each interval between adjacent Vc points is |dF/dVc|; the mean is the whole
    window's |F(first) - F(last)| / (Vc(last) - Vc(first)).
    """
    spreads = []
    for band, points in curves(table).items():
        if len(points) < 3:
            raise spice.BenchError(f"gain spread: band {band} has fewer than three Vc points")
        controls = numpy.array([point[0] for point in points])
        frequencies = numpy.array([point[1] for point in points])
        slopes = numpy.diff(frequencies) / numpy.diff(controls)
        if numpy.any(slopes >= 0):
            raise spice.BenchError(f"gain spread: band {band} frequency does not fall as Vc rises")
        mean = (frequencies[0] - frequencies[-1]) / (controls[-1] - controls[0])
        spreads.append(100.0 * float(numpy.max(numpy.abs(-slopes / mean - 1.0))))
    return measure.worst(spreads, "max")


def band_steps(table):
    """Step of each band to the next slower one, the worst over common Vc points, in %."""
    bands = curves(table)
    order = sorted(bands)
    if len(order) < 2:
        raise spice.BenchError("band steps: fewer than two bands")
    steps = {}
    for band, slower in zip(order[:-1], order[1:]):
        slow_points = dict(bands[slower])
        ratios = [frequency / slow_points[control] for control, frequency in bands[band] if control in slow_points]
        if not ratios:
            raise spice.BenchError(f"band steps: bands {band} and {slower} share no Vc point")
        steps[band] = 100.0 * (max(ratios) - 1.0)
    return steps


def all_bands(env, temperature=None):
    """Waveforms of every band, two ngspice processes of eight bands each."""
    half = BANDS // 2
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, env, first, half, temperature) for first in (0, half)]
        results = {}
        for job in jobs:
            results.update(job.result())
    return results


def frequency_table(env, results):
    """Tuning rows (band, vc, f_ghz) from the waveforms of every band."""
    table = []
    for band in range(BANDS):
        wave = results[band]
        for name in ("time", "v(clk_vco)"):
            if name not in wave:
                raise spice.BenchError(f"band {band}: waveform {name} missing")
        for control, (start, stop) in zip(CONTROL, windows()):
            table.append((band, control, window_frequency(wave["time"], wave["v(clk_vco)"], env["vdd"], start, stop) / 1e9))
    return table


def cpu_minutes():
    """CPU time of this process and its ngspice children, in minutes."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60.0


def drift_body():
    """Drift of every band from 40 to 105 C and the gain spread at both, at the corner's process and supply.

    This sweep takes twice the bench's time, so it runs as its own command, not in the ring rows.
    """
    env = spice.corner()
    tables = {}
    for temperature in DRIFT_TEMPERATURES:
        spice.say(f"corner {env['corner']} process and supply at {temperature:g} C")
        tables[temperature] = frequency_table(env, all_bands(env, temperature))
    cold, hot = DRIFT_TEMPERATURES
    for band in range(BANDS):
        own_cold = [row for row in tables[cold] if row[0] == band]
        own_hot = [row for row in tables[hot] if row[0] == band]
        spice.say(f"band {band:2d}: drift {drift(own_cold, own_hot):.4f} %/C, gain spread "
                  f"{gain_spread(own_cold):.1f}% at {cold:g} C and {gain_spread(own_hot):.1f}% at {hot:g} C")
    spice.figure("drift_pct_per_c", drift(tables[cold], tables[hot]))
    spice.figure("kvco_spread_cold_pct", gain_spread(tables[cold]))
    spice.figure("kvco_spread_hot_pct", gain_spread(tables[hot]))
    spice.figure("cpu_minutes", cpu_minutes())


def body():
    if sys.argv[1:] == ["--drift"]:
        drift_body()
        return
    if sys.argv[1:]:
        raise spice.BenchError(f"unknown arguments {sys.argv[1:]}")
    env = spice.corner()
    vdd = env["vdd"]
    spice.say(f"corner {env['corner']}: {BANDS} bands, Vc {CONTROL[0]} to {CONTROL[-1]} V in {len(CONTROL)} steps")

    results = all_bands(env)
    spice.say("transients done, measuring")

    table, current, duty = [], {}, {}
    for band in range(BANDS):
        wave = results[band]
        for name in ("time", "v(clk_vco)", "v(clk_out)", "v(vc)", "i(Vring_supply)"):
            if name not in wave:
                raise spice.BenchError(f"band {band}: waveform {name} missing")
        time = wave["time"]
        for control, (start, stop) in zip(CONTROL, windows()):
            inside = (time >= start) & (time <= stop)
            held = wave["v(vc)"][inside]
            if numpy.abs(held - control).max() > 2e-3:
                raise spice.BenchError(f"band {band}: Vc strays from {control} V in its window")
            frequency = window_frequency(time, wave["v(clk_vco)"], vdd, start, stop) / 1e9
            table.append((band, control, frequency))
            current[band, control] = -float(numpy.mean(wave["i(Vring_supply)"][inside]))
            duty[band, control] = duty_cycle(time, wave["v(clk_out)"], vdd, start, stop)
        own = table[-len(CONTROL):]
        mean_gain = (own[0][2] - own[-1][2]) / (own[-1][1] - own[0][1])
        spice.say(f"band {band:2d}: " + " ".join(f"{row[2]:.3f}" for row in own) + f" GHz, mean gain {mean_gain:.2f} GHz/V")

    path = env["dir"] / "tuning.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vc", "f_ghz"])
        for band, control, frequency in table:
            writer.writerow([band, f"{control:.3f}", f"{frequency:.5f}"])
    spice.say(f"tuning table written to {path}")

    limits = band_limits(table)
    f_low = min(low for low, _ in limits.values())
    f_high = max(high for _, high in limits.values())
    least = overlap(limits)
    steps = band_steps(table)
    band, control, frequency = nearest(table, REFERENCE_GHZ)
    gain = kvco(table, band, control)
    top_band, top_control, top_frequency = nearest(table, TOP_GHZ)
    middle = max(row[2] for row in table if abs(row[1] - MIDDLE) < 1e-9)
    spice.say(f"nearest {REFERENCE_GHZ} GHz: band {band}, Vc {control} V, {frequency:.3f} GHz")
    spice.say(f"nearest {TOP_GHZ} GHz: band {top_band}, Vc {top_control} V, {top_frequency:.3f} GHz")
    spice.say("band steps: " + " ".join(f"{steps[index]:.1f}" for index in sorted(steps)) + " %")

    spice.figure("f_low_ghz", f_low)
    spice.figure("f_high_ghz", f_high)
    spice.figure("overlap_pct", least)
    spice.figure("range_low_margin_ghz", RANGE_LOW_GHZ - f_low)
    spice.figure("range_high_margin_ghz", f_high - RANGE_HIGH_GHZ)
    spice.figure("overlap_margin_pct", least - OVERLAP_PCT)
    spice.figure("step_fast_pct", steps[min(steps)])
    spice.figure("step_max_pct", measure.worst(steps.values(), "max"))
    spice.figure("kvco_spread_pct", gain_spread(table))
    spice.figure("f_middle_ghz", middle)
    spice.figure("kvco_ghz_per_v", gain)
    spice.figure("kvco_band", band)
    spice.figure("kvco_vc_v", control)
    spice.figure("kvco_f_ghz", frequency)
    spice.figure("ring_current_ma", current[top_band, top_control] * 1e3)
    spice.figure("ring_power_mw", current[top_band, top_control] * vdd * 1e3)
    spice.figure("ring_f_ghz", top_frequency)
    spice.figure("clk_out_duty_pct", duty[band, control])
    spice.figure("cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
