"""Clock gate and enable bench"""

import os
import sys
import time
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, say  # noqa: E402

DECK = "benches/clock_gate/clock_gate.sp"
PARENTS = ["divider"]

# Band 0 at Vc 0.35 V is the fastest band that band search visits at vmid
BAND = 0
CONTROL = 0.35
RATIO = 16
SUPPLY_RAMP = 100e-12
SUPPLY_READY = 0.5e-9
EN_LOW = 5e-9
PERIOD_EN = SUPPLY_RAMP + EN_LOW
PERIOD_START = 2e-9
PERIOD_STOP = 3.3e-9
GATE_DELAY = 1.8e-9
STEADY_FROM = 0.8e-9
TAIL_PERIODS = 3
EDGE = 20e-12
PHASES = 16
PAIRS = 17
SPACING_PERIODS = 2
LATENCY_PERIODS = 1.2
LARGEST_GAP = 1.5 / PHASES
WIDTH_SHARE = 0.4
RAIL_SHARE = 0.1
STEPS = ("2.5p", "2p", "1.5p")
# Disable case: supply to en, en rise to gate open, periods open and closed before en falls, watch
# after en falls. The sequencer closes the gate at least two reference cycles (8 ns) before en
# falls; the bench waits two VCO periods instead, since the gate is static from 1.2 periods after
# a close (row clock_gate_action), which keeps each of the 17 runs short.
DISABLE_EN = SUPPLY_READY
DISABLE_OPEN = 1e-9
DISABLE_OPEN_PERIODS = 3
DISABLE_CLOSED_PERIODS = 2
DISABLE_WATCH = 5e-9
STOP_PERIODS = 4


def check_wave(time_axis, signal):
    """Time and signal as equal 1-D float arrays with time rising, or an error."""
    time_axis = numpy.asarray(time_axis, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time_axis.ndim != 1 or time_axis.shape != signal.shape or time_axis.size < 2:
        raise BenchError("waveform: time and signal must be equal 1-D arrays of two or more samples")
    if not (numpy.all(numpy.isfinite(time_axis)) and numpy.all(numpy.isfinite(signal))):
        raise BenchError("waveform: non-finite samples")
    if numpy.any(numpy.diff(time_axis) < 0):
        raise BenchError("waveform: time runs backwards")
    return time_axis, signal


def window(time_axis, signal, start, stop):
    """The samples of a waveform between two times, which must lie inside the record."""
    time_axis, signal = check_wave(time_axis, signal)
    if not time_axis[0] <= start < stop <= time_axis[-1]:
        raise BenchError(f"window {start:g} to {stop:g} s outside the record")
    inside = (time_axis >= start) & (time_axis <= stop)
    if inside.sum() < 2:
        raise BenchError(f"window {start:g} to {stop:g} s holds too few samples")
    return time_axis[inside], signal[inside]


def rail_visits(signal, vdd, rail_share=RAIL_SHARE):
    """Runs of samples within rail_share of a rail: (rail, first index, last index), rail -1 or +1."""
    band = numpy.zeros(signal.size, dtype=int)
    band[signal <= rail_share * vdd] = -1
    band[signal >= (1 - rail_share) * vdd] = 1
    visits = []
    for index in numpy.nonzero(band)[0]:
        if visits and visits[-1][0] == band[index] and visits[-1][2] == index - 1:
            visits[-1][2] = index
        else:
            visits.append([band[index], index, index])
    return [tuple(visit) for visit in visits]


def runt_pulses(time_axis, signal, vdd, half_period, width_share=WIDTH_SHARE, rail_share=RAIL_SHARE):
    """Pulses narrower than width_share of a half period at VDD/2, or that leave one rail and
    come back without reaching within rail_share of the other.

    Only pulses with a transition on both sides inside the record are judged.
    """
    time_axis, signal = check_wave(time_axis, signal)
    if not (numpy.isfinite(half_period) and half_period > 0 and vdd > 0):
        raise BenchError("runt_pulses: half period and VDD must be positive")
    visits = rail_visits(signal, vdd, rail_share)
    runts = 0
    for before, after in zip(visits[:-1], visits[1:]):
        # Count a return to the same rail after leaving it
        if before[0] == after[0]:
            runts += 1
    # Judge each full pulse by its width at VDD/2
    merged = []
    for visit in visits:
        if merged and merged[-1][0] == visit[0]:
            merged[-1] = (visit[0], merged[-1][1], visit[2])
        else:
            merged.append(visit)
    level = 0.5 * vdd
    rises = measure.crossings(time_axis, signal, level, "rise")
    falls = measure.crossings(time_axis, signal, level, "fall")
    for previous, pulse, following in zip(merged[:-2], merged[1:-1], merged[2:]):
        if previous[0] == pulse[0] or following[0] == pulse[0]:
            continue
        start_time, stop_time = time_axis[pulse[1]], time_axis[pulse[2]]
        into, out_of = (rises, falls) if pulse[0] > 0 else (falls, rises)
        entering = into[into <= start_time]
        leaving = out_of[out_of >= stop_time]
        if entering.size == 0 or leaving.size == 0:
            raise BenchError("runt_pulses: a full pulse without its VDD/2 crossings")
        if leaving[0] - entering[-1] < width_share * half_period:
            runts += 1
    return runts


def idle_figures(time_axis, signal, vdd, start, stop):
    """Crossings of VDD/2 and largest distance from the nearest rail between two times."""
    time_axis, signal = window(time_axis, signal, start, stop)
    level = 0.5 * vdd
    edges = (measure.crossings(time_axis, signal, level, "rise").size
             + measure.crossings(time_axis, signal, level, "fall").size)
    distance = numpy.minimum(numpy.abs(signal), numpy.abs(vdd - signal))
    return edges, float(distance.max())


def miscounts(vco_rises, div_rises, ratio):
    """clk_div edges against floor(clk_vco rising edges / ratio), with the divider's start state free.

    Every clk_div period must hold ratio clk_vco rises, at most ratio may come before the first
    clk_div rise, and at most ratio after the last. Each rise too many or too few counts one.
    """
    vco_rises = numpy.asarray(vco_rises, dtype=float)
    div_rises = numpy.asarray(div_rises, dtype=float)
    if ratio < 2 or int(ratio) != ratio:
        raise BenchError(f"miscounts: ratio {ratio} is not an integer of 2 or more")
    if vco_rises.ndim != 1 or div_rises.ndim != 1:
        raise BenchError("miscounts: edges must be 1-D")
    if not (numpy.all(numpy.isfinite(vco_rises)) and numpy.all(numpy.isfinite(div_rises))):
        raise BenchError("miscounts: non-finite edges")
    if vco_rises.size < 2 * ratio or div_rises.size < 2:
        raise BenchError(f"miscounts: {vco_rises.size} clk_vco and {div_rises.size} clk_div rises, too few to judge")
    if numpy.any(numpy.diff(vco_rises) <= 0) or numpy.any(numpy.diff(div_rises) <= 0):
        raise BenchError("miscounts: edges must rise in time")
    before = numpy.searchsorted(vco_rises, div_rises, side="left")
    counts = numpy.diff(before)
    head = int(before[0])
    tail = int(vco_rises.size - before[-1])
    return int(numpy.abs(counts - ratio).sum() + max(0, head - ratio) + max(0, tail - ratio))


def start_time(vco_rises, en_time, tolerance=0.25):
    """From en rising to the first clk_vco rise after which every period is within tolerance of the last."""
    vco_rises = numpy.asarray(vco_rises, dtype=float)
    after = vco_rises[vco_rises > en_time]
    if after.size < 6:
        raise BenchError(f"start_time: {after.size} clk_vco rises after en, too few")
    periods = numpy.diff(after)
    settled = numpy.median(periods[-4:])
    wrong = numpy.nonzero(numpy.abs(periods - settled) > tolerance * settled)[0]
    first = 0 if wrong.size == 0 else int(wrong[-1]) + 1
    if first >= after.size - 4:
        raise BenchError("start_time: clk_vco does not settle to a steady period")
    return float(after[first] - en_time)


def toggle_times(period, start, pairs=PAIRS, phases=PHASES, spacing=SPACING_PERIODS):
    """Close and open times: pair k closes at k/phases of a period later than pair k - 1."""
    if not (numpy.isfinite(period) and period > 0):
        raise BenchError("toggle_times: the period must be positive")
    step = 2 * spacing * period + period / phases
    closes = start + step * numpy.arange(pairs)
    return closes, closes + spacing * period


def toggle_phases(vco_rises, moments):
    """Phase of each moment within its clk_vco period, and the largest gap between phases around the circle."""
    vco_rises = numpy.asarray(vco_rises, dtype=float)
    moments = numpy.asarray(moments, dtype=float)
    if moments.size < 2 or vco_rises.size < 2:
        raise BenchError("toggle_phases: too few moments or clk_vco rises")
    index = numpy.searchsorted(vco_rises, moments, side="right") - 1
    if numpy.any(index < 0) or numpy.any(index >= vco_rises.size - 1):
        raise BenchError("toggle_phases: a moment outside the clk_vco record")
    phase = (moments - vco_rises[index]) / (vco_rises[index + 1] - vco_rises[index])
    ordered = numpy.sort(phase)
    gap = max(float(numpy.diff(ordered).max()), float(ordered[0] + 1 - ordered[-1]))
    return phase, gap


def disable_times(period, en_time, cycles=PAIRS, phases=PHASES, closed_periods=DISABLE_CLOSED_PERIODS):
    """Gate open, gate close and en fall of each run: all runs raise en at en_time and open and
    close the gate alike, and run k drops en closed_periods plus k/phases of a period after its close."""
    if not (numpy.isfinite(period) and period > 0):
        raise BenchError("disable_times: the period must be positive")
    opens = numpy.full(cycles, en_time + DISABLE_OPEN)
    closes = opens + DISABLE_OPEN_PERIODS * period
    falls = closes + closed_periods * period + numpy.arange(cycles) * period / phases
    return opens, closes, falls


def stop_phase(vco_rises, moment, periods=STOP_PERIODS, tolerance=0.1):
    """Phase of a moment after the last clk_vco rise before it, in the mean of the periods that
    clk_vco ran just before.

    Use it where the ring stops after the moment, so that no rise follows to close the period.
    The periods before the moment must agree within tolerance, and the moment must fall within
    1 + tolerance of a period after the last rise.
    """
    vco_rises = numpy.asarray(vco_rises, dtype=float)
    if vco_rises.ndim != 1 or not numpy.isfinite(moment) or not numpy.all(numpy.isfinite(vco_rises)):
        raise BenchError("stop_phase: clk_vco rises and the moment must be finite, the rises 1-D")
    if numpy.any(numpy.diff(vco_rises) <= 0):
        raise BenchError("stop_phase: clk_vco rises must rise in time")
    last = int(numpy.searchsorted(vco_rises, moment, side="right")) - 1
    if last < periods:
        raise BenchError(f"stop_phase: fewer than {periods + 1} clk_vco rises before {moment:g} s")
    before = numpy.diff(vco_rises[last - periods:last + 1])
    mean = float(before.mean())
    if before.max() - before.min() > tolerance * mean:
        raise BenchError(f"stop_phase: clk_vco is not steady before {moment:g} s")
    phase = (moment - vco_rises[last]) / mean
    if phase >= 1 + tolerance:
        raise BenchError(f"stop_phase: clk_vco stopped before {moment:g} s")
    return phase % 1.0


def largest_gap(phases):
    """Largest gap between phases, in periods, around the circle."""
    phases = numpy.asarray(phases, dtype=float)
    if phases.ndim != 1 or phases.size < 2 or not numpy.all(numpy.isfinite(phases)):
        raise BenchError("largest_gap: two or more finite phases needed")
    ordered = numpy.sort(phases % 1.0)
    return max(float(numpy.diff(ordered).max()), float(ordered[0] + 1 - ordered[-1]))


def disable_runts(time_axis, signal, vdd, half_period, closes, falls, watch=DISABLE_WATCH):
    """Runt pulses after each gate close until watch after the en fall that follows it."""
    closes = numpy.asarray(closes, dtype=float)
    falls = numpy.asarray(falls, dtype=float)
    if closes.ndim != 1 or closes.size == 0 or closes.shape != falls.shape:
        raise BenchError("disable_runts: each close needs one en fall")
    if numpy.any(falls <= closes):
        raise BenchError("disable_runts: en falls before its close")
    if numpy.any(closes[1:] <= falls[:-1] + watch):
        raise BenchError("disable_runts: a cycle closes before the last one's watch ends")
    return [runt_pulses(*window(time_axis, signal, close, fall + watch), vdd, half_period)
            for close, fall in zip(closes, falls)]


def disable_misses(out_rises, opens, closes, falls, period, latency_periods=LATENCY_PERIODS):
    """Openings of the gate in which clk_out does not rise, and closes after which it still rises
    from latency_periods later until en falls."""
    out_rises = numpy.asarray(out_rises, dtype=float)
    opens, closes, falls = (numpy.asarray(times, dtype=float) for times in (opens, closes, falls))
    if opens.size == 0 or not opens.shape == closes.shape == falls.shape:
        raise BenchError("disable_misses: each cycle needs an open, a close and an en fall")
    if numpy.any(closes <= opens) or numpy.any(falls <= closes) or numpy.any(opens[1:] <= falls[:-1]):
        raise BenchError("disable_misses: times out of order")
    misses = 0
    for opening, close, fall in zip(opens, closes, falls):
        ran = numpy.any((out_rises > opening) & (out_rises < close))
        late = numpy.any((out_rises > close + latency_periods * period) & (out_rises < fall))
        misses += int(not ran) + int(late)
    return misses


def gate_misses(out_rises, closes, opens, period, latency_periods=LATENCY_PERIODS, reopen_periods=0.4):
    """Closes after which clk_out still rises, and opens after which it does not.

    After a close clk_out must not rise from latency_periods later until reopen_periods after the
    next open, which is sooner than the gate can pass a pulse. After an open it must rise before
    the next close.
    """
    out_rises = numpy.asarray(out_rises, dtype=float)
    closes = numpy.asarray(closes, dtype=float)
    opens = numpy.asarray(opens, dtype=float)
    if closes.size == 0 or closes.size != opens.size or numpy.any(opens <= closes):
        raise BenchError("gate_misses: each close needs a later open")
    if numpy.any(closes[1:] <= opens[:-1]):
        raise BenchError("gate_misses: toggles out of order")
    misses = 0
    for close, opening in zip(closes, opens):
        start, stop = close + latency_periods * period, opening + reopen_periods * period
        if start >= stop:
            raise BenchError("gate_misses: open sooner than the latency after a close")
        if numpy.any((out_rises > start) & (out_rises < stop)):
            misses += 1
    for opening, close in zip(opens[:-1], closes[1:]):
        if not numpy.any((out_rises > opening) & (out_rises < close)):
            misses += 1
    return misses


def duty_cycle(rises, falls):
    """Mean high share of whole periods, rise to rise, in percent."""
    rises = numpy.asarray(rises, dtype=float)
    falls = numpy.asarray(falls, dtype=float)
    if rises.size < 2:
        raise BenchError("duty_cycle: fewer than two rising edges")
    shares = []
    for first, second in zip(rises[:-1], rises[1:]):
        fall = falls[(falls > first) & (falls < second)]
        if fall.size != 1:
            raise BenchError("duty_cycle: edges out of order")
        shares.append((fall[0] - first) / (second - first))
    return 100.0 * float(numpy.mean(shares))


def pwl(points):
    """A PWL source value list from (time, level) points."""
    return " ".join(f"{moment:.6g} {level:.6g}" for moment, level in points)


def pwl_changes(points, changes, level, vdd):
    """PWL points that move to each (moment, 0 or 1) with an edge centred on the moment."""
    for moment, new in changes:
        points += [(moment - EDGE / 2, level), (moment + EDGE / 2, new * vdd)]
        level = new * vdd
    return points


def write_stimulus(run, vdd, en_time, gate_changes, en_changes=(), gate_first=1, preset=1):
    """en, clk_gate and preset register outputs through 1 kOhm with 20 ps edges; en rises at
    en_time and then makes en_changes, clk_gate comes up with the supply at gate_first, and
    preset holds its level: high, as the sequencer holds it while en is low and through the bias
    wait, or low, as while locked."""
    en_points = pwl_changes([(0, 0), (en_time, 0), (en_time + EDGE, vdd)], en_changes, vdd, vdd)
    gate_points = pwl_changes([(0, 0), (SUPPLY_RAMP, gate_first * vdd)], gate_changes, gate_first * vdd, vdd)
    lines = ["* register outputs",
             f"Ven en_register 0 pwl({pwl(en_points)})",
             "Ren en_register en 1k",
             f"Vgate gate_register 0 pwl({pwl(gate_points)})",
             "Rgate gate_register clk_gate 1k",
             f"Rpreset {'register_high' if preset else 'register_low'} preset 1k",
             "Cw_en en 0 {cwire*cscale}",
             "Cw_clk_gate clk_gate 0 {cwire*cscale}",
             "Cw_preset preset 0 {cwire*cscale}"]
    (run / "stimulus.spice").write_text("\n".join(lines) + "\n")


def write_load(run, with_divider):
    """The clk_vco load: the divider at RATIO, or nothing for the period run."""
    lines = ["* clk_vco load"]
    if with_divider:
        bits = [(RATIO >> bit) & 1 for bit in range(5)]
        lines += [f"Rdiv{bit} {'register_high' if value else 'register_low'} div_ctrl{bit} 1k"
                  for bit, value in enumerate(bits)]
        lines += ["Xdivider clk_vco div_ctrl0 div_ctrl1 div_ctrl2 div_ctrl3 div_ctrl4 clk_div vdd 0 divider",
                  "Cw_clk_div clk_div 0 {cwire*cscale}"]
    else:
        lines += ["Rno_divider clk_div 0 {1k*rscale}"]
    (run / "load.spice").write_text("\n".join(lines) + "\n")


def simulate(env, name, en_time, gate_changes, stop, with_divider=True, en_changes=(), gate_first=1, preset=1,
             steps=STEPS):
    """One transient of the ring, buffer and divider at the first of the steps that converges;
    returns its waveforms and that step."""
    run = spice.folder(env["dir"], name)
    spice.filter_start(run, "xring")
    write_stimulus(run, env["vdd"], en_time, gate_changes, en_changes, gate_first, preset)
    write_load(run, with_divider)
    say(f"{name}: {stop * 1e9:.1f} ns, {len(gate_changes)} gate changes, {len(en_changes)} en changes")
    if not steps:
        raise BenchError(f"{name}: no time step given")
    for step in steps:
        params = {"vc": CONTROL, "tstop": stop, "tmax": step}
        try:
            spice.run(DECK, run, params=params, parents=PARENTS)
            break
        except BenchError as error:
            # Retry with a shorter step: ASAP7 stops converging at some clock edges
            if "timestep too small" not in str(error).lower() or step == steps[-1]:
                raise
            say(f"{name}: no convergence with a {step} step, retrying")
    say(f"{name}: done")
    return spice.waveforms(run / "clock_gate.txt"), step


def edges(waves, name, vdd, edge="rise"):
    """Crossings of VDD/2 by one node of a run."""
    return measure.crossings(waves["time"], waves[f"v({name})"], 0.5 * vdd, edge)


def body():
    env = spice.corner()
    vdd = env["vdd"]
    started = time.process_time()
    say(f"corner {env['corner']}, band {BAND}, Vc {CONTROL} V, ratio {RATIO}")

    # Measure the period
    # Leave the divider out, since it does not load the ring, and stop the ring as long as in the
    # gate run: the header filter drifts while the ring is stopped, and a stop 4 ns longer ran the
    # ring 0.13% slow at ff, which moved the gate's phases by a tenth of a period over the run.
    early, _ = simulate(env, "period", PERIOD_EN, [], PERIOD_EN + PERIOD_STOP, with_divider=False)
    rises = edges(early, "clk_vco", vdd)
    rises = rises[rises > PERIOD_EN + PERIOD_START]
    if rises.size < 5:
        raise BenchError(f"{rises.size} clk_vco rises in the period run")
    period = float((rises[-1] - rises[0]) / (rises.size - 1))
    say(f"period {period * 1e12:.2f} ps ({1e-9 / period:.3f} GHz)")

    # Start from en alone, then toggle the gate at every phase
    en_time = SUPPLY_RAMP + EN_LOW
    closes, opens = toggle_times(period, en_time + GATE_DELAY)
    changes = sorted([(moment, 0) for moment in closes] + [(moment, 1) for moment in opens])
    waves, _ = simulate(env, "gate", en_time, changes, opens[-1] + TAIL_PERIODS * period)
    stamp = waves["time"]
    en_rise = edges(waves, "en", vdd)
    if en_rise.size != 1:
        raise BenchError(f"en crosses VDD/2 upwards {en_rise.size} times")
    en_rise = float(en_rise[0])

    # Judge the idle state
    idle = [idle_figures(stamp, waves[f"v({name})"], vdd, SUPPLY_READY, en_rise)
            for name in ("clk_vco", "clk_out")]
    idle_edges = sum(count for count, _ in idle)
    idle_level = max(level for _, level in idle)
    idle_current = -numpy.mean(window(stamp, waves["i(vbuffer)"], SUPPLY_READY, en_rise)[1])
    say(f"idle: {idle_edges} edges, {idle_level * 1e3:.1f} mV from a rail, buffer {idle_current * 1e6:.3f} uA")

    # Judge the start and the count
    vco_rises = edges(waves, "clk_vco", vdd)
    vco_rises = vco_rises[vco_rises > en_rise]
    div_rises = edges(waves, "clk_div", vdd)
    div_rises = div_rises[div_rises > en_rise]
    start_ns = start_time(vco_rises, en_rise) * 1e9
    wrong = miscounts(vco_rises, div_rises, RATIO)
    say(f"start: first clk_vco rise {(vco_rises[0] - en_rise) * 1e9:.3f} ns after en, steady from "
        f"{start_ns:.3f} ns; {wrong} miscounts over {div_rises.size} clk_div rises "
        f"({' '.join(str(count) for count in numpy.diff(numpy.searchsorted(vco_rises, div_rises)))})")

    # Measure the open gate before the first close
    steady = vco_rises[(vco_rises > en_rise + STEADY_FROM) & (vco_rises < closes[0])]
    if steady.size < 3:
        raise BenchError(f"{steady.size} clk_vco rises between the start and the first close")
    out_rises, out_falls = edges(waves, "clk_out", vdd), edges(waves, "clk_out", vdd, "fall")
    out_steady = out_rises[(out_rises > steady[0]) & (out_rises < steady[-1])]
    duty = duty_cycle(out_steady, out_falls)
    vco_duty = duty_cycle(steady, edges(waves, "clk_vco", vdd, "fall"))
    delay = float(numpy.mean([rise - steady[steady < rise][-1] for rise in out_steady]))
    power = -vdd * measure.charge(stamp, waves["i(vbuffer)"], steady[0], steady[-1]) / (steady[-1] - steady[0])
    say(f"open: clk_out duty {duty:.1f}%, clk_vco duty {vco_duty:.1f}%, clk_vco to clk_out "
        f"{delay * 1e12:.1f} ps, buffer {power * 1e3:.3f} mW at {1e-9 / period:.3f} GHz")

    # Judge the gate
    gate_falls = edges(waves, "clk_gate", vdd, "fall")
    gate_rises = edges(waves, "clk_gate", vdd)
    gate_rises = gate_rises[gate_rises > en_rise]
    if gate_falls.size != PAIRS or gate_rises.size != PAIRS:
        raise BenchError(f"clk_gate fell {gate_falls.size} and rose {gate_rises.size} times, {PAIRS} set")
    _, close_gap = toggle_phases(vco_rises, gate_falls)
    _, open_gap = toggle_phases(vco_rises, gate_rises)
    if max(close_gap, open_gap) > LARGEST_GAP:
        raise BenchError(f"toggle phases leave gaps of {close_gap:.3f} and {open_gap:.3f} of a period")
    half = 0.5 * float(numpy.median(numpy.diff(steady)))
    runts = runt_pulses(*window(stamp, waves["v(clk_out)"], en_rise, stamp[-1]), vdd, half)
    vco_runts = runt_pulses(*window(stamp, waves["v(clk_vco)"], en_rise, stamp[-1]), vdd, half)
    misses = gate_misses(out_rises, gate_falls, gate_rises, 2 * half, LATENCY_PERIODS)
    divider_runts = runt_pulses(*window(stamp, waves["v(clk_div)"], en_rise, stamp[-1]), vdd, half)
    say(f"gate: {PAIRS} closes and opens, largest phase gaps {close_gap * PHASES:.2f} and "
        f"{open_gap * PHASES:.2f} sixteenths; {runts} runts on clk_out, {vco_runts} on clk_vco, "
        f"{divider_runts} on clk_div, {misses} misses")

    # Drop en at every phase after the gate has closed
    # Give each phase its own run from the header filter's operating point: in one run with 17
    # stops the filter drifted through its resistor in each stop, the ring ran 1.8% slow by the last
    # at tt, and the phases' steps grew to 1.4 sixteenths at ff. Hold preset low, as in the locked
    # state from which the sequencer stops the block, so that the bypass stays open, and the gate
    # closed at start, as the sequencer starts the block. Leave the divider out as in the period
    # run: it loads clk_vco, a branch apart from clk_out, and made the runs 2.5 times as long.
    # Start each run at the step that the last one needed: at ff each stopped at 2.5 ps near the
    # ring's start.
    opens, closes, falls = disable_times(period, DISABLE_EN)
    stop_phases, per_run, closed = [], [], []
    steps = STEPS
    for index, (opening, close, fall) in enumerate(zip(opens, closes, falls)):
        waves, step = simulate(env, f"disable{index:02d}", DISABLE_EN, [(opening, 1), (close, 0)],
                               fall + DISABLE_WATCH + 2 * EDGE, with_divider=False, en_changes=[(fall, 0)],
                               gate_first=0, preset=0, steps=steps)
        steps = STEPS[STEPS.index(step):]
        en_down = edges(waves, "en", vdd, "fall")
        gate_up, gate_down = edges(waves, "clk_gate", vdd), edges(waves, "clk_gate", vdd, "fall")
        if not en_down.size == gate_up.size == gate_down.size == 1:
            raise BenchError(f"disable run {index}: en fell {en_down.size} times, clk_gate rose "
                             f"{gate_up.size} and fell {gate_down.size} times, once each set")
        stop_phases.append(stop_phase(edges(waves, "clk_vco", vdd), en_down[0]))
        if disable_misses(edges(waves, "clk_out", vdd), gate_up, gate_down, en_down, 2 * half):
            raise BenchError(f"disable run {index}: clk_out did not run while the gate was open, or "
                             "still ran after the close: en did not fall on a closed gate")
        per_run += disable_runts(waves["time"], waves["v(clk_out)"], vdd, half, gate_down, en_down)
        closed.append((en_down[0] - gate_down[0]) / (2 * half))
    stop_gap = largest_gap(stop_phases)
    if stop_gap > LARGEST_GAP:
        raise BenchError(f"en falls leave a gap of {stop_gap:.3f} of a period between their phases")
    disabled = sum(per_run)
    say(f"disable: {PAIRS} en falls {min(closed):.2f} to {max(closed):.2f} periods after the close, "
        f"largest phase gap {stop_gap * PHASES:.2f} sixteenths; {disabled} runts on clk_out "
        f"(by run: {' '.join(str(count) for count in per_run)}; phases in sixteenths: "
        f"{' '.join(f'{phase * PHASES:.1f}' for phase in stop_phases)})")

    # Report
    spice.figure("runt_pulses", runts)
    spice.figure("disable_runts", disabled)
    spice.figure("vco_runt_pulses", vco_runts)
    spice.figure("divider_runt_pulses", divider_runts)
    spice.figure("gate_misses", misses)
    spice.figure("idle_edges", idle_edges)
    spice.figure("idle_level_mv", idle_level * 1e3)
    spice.figure("idle_current_ua", idle_current * 1e6)
    spice.figure("start_ns", start_ns)
    spice.figure("miscounts", wrong)
    spice.figure("frequency_ghz", 1e-9 / period)
    spice.figure("duty_pct", duty)
    spice.figure("delay_ps", delay * 1e12)
    spice.figure("buffer_power_mw", power * 1e3)
    usage = os.times()
    spice.figure("cpu_minutes", (time.process_time() - started + usage.children_user + usage.children_system) / 60)


if __name__ == "__main__":
    spice.main(body)
