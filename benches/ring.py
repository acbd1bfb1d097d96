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
START_UP = 1.8e-9
SETTLE = 0.5e-9
WINDOW = 2.2e-9
MAX_STEP = 3e-12
FIRST_STEP = 6e-12
RETRY_STEP = 5e-12
LONGEST_STEP = 10e-12
STEPS_PER_CYCLE = 40
WINDOW_PERIODS = 3
NEIGHBOUR_MARGIN = 1.05
BAND_SPEED_UP = 1.10
DRIFT_BOUND = 0.001
RANGE_LOW_GHZ = 2.5
RANGE_HIGH_GHZ = 4.5
OVERLAP_PCT = 10.0
REFERENCE_GHZ = 4.05
TOP_GHZ = 4.5
MIDDLE = 0.35
DRIFT_TEMPERATURES = (40.0, 105.0)
# enable nodes held at the supply while the ring runs, as the deck names them
ENABLE_NODES = ("xring.enbuf", "xring.footer_gate")


def timing(periods=None, fastest=None, step=MAX_STEP):
    """Step, Vc step times and measurement windows of one band's run.

    Without a prediction each window is 2.2 ns, which holds three rising edges down to 1.37 GHz,
    at the given step. With periods (an upper bound on the band's period at each Vc) each window
    holds three of them, and fastest (a lower bound on its shortest period) sets the step to 40
    a cycle. The first window opens after the start-up, each later one after the settling.
    """
    if periods is None:
        lengths = [WINDOW] * len(CONTROL)
    else:
        if len(periods) != len(CONTROL) or fastest is None or min(periods) <= 0 or fastest <= 0:
            raise spice.BenchError(f"timing: unusable prediction {periods!r}, {fastest!r}")
        lengths = [WINDOW_PERIODS * period for period in periods]
        step = min(max(fastest / STEPS_PER_CYCLE, MAX_STEP), LONGEST_STEP)
    windows, ends, start = [], [], START_UP
    for length in lengths:
        windows.append((start, start + length))
        ends.append(start + length)
        start += length + SETTLE
    return {"step": step, "steps": ends[:-1], "windows": windows, "stop": ends[-1]}


def predict(frequencies, widen, quicken):
    """Timing of a band from its frequencies in GHz at each Vc in a run like it: the periods
    widened by one factor bound the windows, and the shortest shortened by another sets the step."""
    if len(frequencies) != len(CONTROL) or not all(numpy.isfinite(frequencies)) or min(frequencies) <= 0:
        raise spice.BenchError(f"predict: unusable frequencies {frequencies!r}")
    periods = [1e-9 / frequency for frequency in frequencies]
    return timing([period * widen for period in periods], min(periods) / quicken)


def temperature_margin(difference):
    """Margin of a prediction from a table at another temperature: 3% and the drift row's
    bound of 0.1%/C over the difference."""
    return 1.03 + DRIFT_BOUND * abs(difference)


def step_times():
    """Start of each control step after the first, without a prediction."""
    return timing()["steps"]


def windows():
    """Measurement window (start, stop) of each control step, without a prediction."""
    return timing()["windows"]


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


def whole_period_current(time, clock, current, vdd, start, stop):
    """Mean current out of a supply source over the whole clock periods (rise to rise) within
    a window, so that a window of a few periods counts no part period."""
    time = numpy.asarray(time, dtype=float)
    inside = (time >= start) & (time <= stop)
    rises = measure.crossings(time[inside], numpy.asarray(clock, dtype=float)[inside], vdd / 2, "rise")
    if rises.size < 2:
        raise spice.BenchError("current: fewer than two rising edges")
    return -measure.charge(time, current, rises[0], rises[-1]) / (rises[-1] - rises[0])


def rail_departure(time, signal, rail, windows):
    """Largest distance of a node from a rail, either side, over the samples within the windows."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise spice.BenchError("rail departure: time and signal must be equal 1-D arrays")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal)) and numpy.isfinite(rail)):
        raise spice.BenchError("rail departure: non-finite samples or rail")
    if not windows:
        raise spice.BenchError("rail departure: no window")
    worst = 0.0
    # Allow the last window to pass the record's end by the rounding of the deck's stop time.
    end = time[-1] + 1e-5 * abs(time[-1])
    for start, stop in windows:
        if not time[0] <= start < stop <= end:
            raise spice.BenchError(f"rail departure: window {start:g} to {stop:g} s outside the record")
        inside = (time >= start) & (time <= stop)
        if inside.sum() < 10:
            raise spice.BenchError(f"rail departure: window {start:g} to {stop:g} s holds too few samples")
        worst = max(worst, float(numpy.abs(signal[inside] - rail).max()))
    return worst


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


# Corner header at another temperature, shared with the other benches
header_at = spice.header_at


def run_band(env, band, plan, temperature=None):
    """One ngspice process over one band with a timing from timing(); its waveforms.

    With a temperature the corner's process and supply are kept and only its .temp line changes.
    A run that stops on a step too small is run again at 5 ps, then at 3 ps: at ff the bias cell's
    start-up stopped some bands at 6 to 7 ps.
    """
    name = f"band{band}" + ("" if temperature is None else f"_t{temperature:g}")
    run_folder = spice.folder(env["dir"], name)
    if temperature is not None:
        header_at(run_folder, temperature)
    spice.filter_start(run_folder, "xring")
    params = {"first": band, "count": 1, "tstop": spice.spice_number(plan["stop"])}
    params.update({f"t{index + 1}": spice.spice_number(time) for index, time in enumerate(plan["steps"])})
    params.update({f"vc{index}": spice.spice_number(value) for index, value in enumerate(CONTROL)})
    steps = [plan["step"]] + [step for step in (RETRY_STEP, MAX_STEP) if step < plan["step"]]
    for step in steps:
        try:
            spice.run(DECK, run_folder, params={**params, "max_step": step})
            break
        except spice.BenchError:
            log = run_folder / (DECK.stem + ".log")
            stuck = log.is_file() and "timestep too small" in log.read_text().lower()
            if not stuck or step == steps[-1]:
                raise
            spice.say(f"band {band}: no convergence at a {step * 1e12:.2f} ps step, retrying")
    wave = spice.waveforms(run_folder / f"band{band}.txt")
    wave["windows"] = list(plan["windows"])
    return wave


def band_frequencies(wave, vdd):
    """Frequency in GHz in each window of one band's run."""
    for name in ("time", "v(clk_vco)", "windows"):
        if name not in wave:
            raise spice.BenchError(f"band waveform lacks {name}")
    return [window_frequency(wave["time"], wave["v(clk_vco)"], vdd, start, stop) / 1e9
            for start, stop in wave["windows"]]


def simulate(env, first, count, temperature=None, reference=None, margin=None):
    """Run a run of bands, slowest first, one ngspice process each, and return their waveforms,
    each with its measurement windows under "windows".

    With reference (frequencies in GHz at each Vc by band, from another temperature) each band's
    timing comes from its own reference row with a margin, by default the one for 150 C; without,
    from the slower band just run, and the first band takes the windows without a prediction at a
    6 ps step. A band whose timing fails (too few edges in a window, or fewer than 36 steps a
    cycle) is run again with those windows at 3 ps.
    """
    results, slower = {}, None
    for band in reversed(range(first, first + count)):
        if reference is not None:
            widen = temperature_margin(150.0) if margin is None else margin
            plan = predict(reference[band], widen, widen)
        elif slower is not None:
            plan = predict(slower, NEIGHBOUR_MARGIN, BAND_SPEED_UP)
        else:
            plan = timing(step=FIRST_STEP)
        wave = run_band(env, band, plan, temperature)
        try:
            frequencies = band_frequencies(wave, env["vdd"])
            cycle = 1e-9 / max(frequencies)
            if plan["step"] > MAX_STEP and cycle < 0.9 * STEPS_PER_CYCLE * plan["step"]:
                raise spice.BenchError(f"{cycle / plan['step']:.0f} steps a cycle")
        except spice.BenchError as exc:
            if plan == timing():
                raise
            spice.say(f"band {band}: timing failed ({exc}), running again with {WINDOW * 1e9:.1f} ns windows at 3 ps")
            plan = timing()
            wave = run_band(env, band, plan, temperature)
            frequencies = band_frequencies(wave, env["vdd"])
        spice.say(f"band {band:2d}" + ("" if temperature is None else f" at {temperature:g} C")
                  + f": {frequencies[0]:.3f} to {frequencies[-1]:.3f} GHz, step "
                  f"{plan['step'] * 1e12:.2f} ps, {plan['stop'] * 1e9:.2f} ns")
        results[band] = wave
        slower = frequencies
    return results


def by_band(table):
    """Frequencies in GHz at each Vc of CONTROL, by band, from rows (band, vc, f_ghz)."""
    out = {}
    for band, points in curves(table).items():
        found = dict(points)
        missing = [control for control in CONTROL if control not in found]
        if missing:
            raise spice.BenchError(f"band {band} lacks Vc points {missing}")
        out[band] = [found[control] for control in CONTROL]
    return out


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


def all_bands(env, temperature=None, reference=None, margin=None):
    """Waveforms of every band. Without a reference one chain, each band timed from the slower
    one; with one, two ngspice processes of eight bands each at once."""
    if reference is None:
        return simulate(env, 0, BANDS, temperature)
    half = BANDS // 2
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(simulate, env, first, half, temperature, reference, margin) for first in (0, half)]
        results = {}
        for job in jobs:
            results.update(job.result())
    return results


def frequency_table(env, results):
    """Tuning rows (band, vc, f_ghz) from the waveforms of every band."""
    table = []
    for band in range(BANDS):
        if band not in results:
            raise spice.BenchError(f"band {band}: no waveform")
        for control, frequency in zip(CONTROL, band_frequencies(results[band], env["vdd"])):
            table.append((band, control, frequency))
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
        reference = by_band(tables[DRIFT_TEMPERATURES[0]]) if tables else None
        tables[temperature] = frequency_table(env, all_bands(env, temperature, reference,
                                                             temperature_margin(temperature - DRIFT_TEMPERATURES[0])))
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
    departure = {node: [] for node in ENABLE_NODES}
    for band in range(BANDS):
        wave = results[band]
        enables = tuple(f"v({node})" for node in ENABLE_NODES)
        for name in ("time", "v(clk_vco)", "v(clk_out)", "v(vc)", "i(Vring_supply)", "windows") + enables:
            if name not in wave:
                raise spice.BenchError(f"band {band}: waveform {name} missing")
        for node, name in zip(ENABLE_NODES, enables):
            departure[node].append(rail_departure(wave["time"], wave[name], vdd, wave["windows"]))
        time = wave["time"]
        for control, (start, stop) in zip(CONTROL, wave["windows"]):
            inside = (time >= start) & (time <= stop)
            held = wave["v(vc)"][inside]
            if numpy.abs(held - control).max() > 2e-3:
                raise spice.BenchError(f"band {band}: Vc strays from {control} V in its window")
            frequency = window_frequency(time, wave["v(clk_vco)"], vdd, start, stop) / 1e9
            table.append((band, control, frequency))
            current[band, control] = whole_period_current(time, wave["v(clk_vco)"], wave["i(Vring_supply)"],
                                                          vdd, start, stop)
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
    for node, values in departure.items():
        spice.say(f"{node} from the supply while running: " + " ".join(f"{1e3 * value:.1f}" for value in values)
                  + " mV, band 0 first")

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
    spice.figure("enable_departure_mv", 1e3 * measure.worst(
        (value for values in departure.values() for value in values), "max"))
    spice.figure("ring_current_ma", current[top_band, top_control] * 1e3)
    spice.figure("ring_power_mw", current[top_band, top_control] * vdd * 1e3)
    spice.figure("ring_f_ghz", top_frequency)
    spice.figure("clk_out_duty_pct", duty[band, control])
    spice.figure("cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
