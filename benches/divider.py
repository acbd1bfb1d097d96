"""Divider bench"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

DECK = "benches/divider/divider.sp"
RATIOS = range(10, 20)
DESIGN_LATENCY = 1
START_PERIODS = 2
LOW_FREQUENCY = 2.5e9
HIGH_FREQUENCY = 4.95e9
# Highest clk_vco that band search can visit: the first ring's top (band 0 at Vc = 0.25 V) was
# 7.28, 5.84 and 9.61 GHz at tt, ss and ff, and each figure here stands 3 to 4% above it.
TOP_FREQUENCIES = {"tt": 7.5e9, "ss": 6.0e9, "ff": 10.0e9}
POWER_FREQUENCY = 4.5e9
POWER_RATIO = 18
CTRL_DELAY = 200e-12
MAX_STEPS = (4e-12, 3e-12, 2e-12)
TAIL_CYCLES = 8         # clk_vco cycles past the last period, beyond one more of the longest
PFD_PORTS = ["ref_d", "clk_div", "up", "upb", "dn", "dnb", "vdd", "vss"]

# ratio sequences, one entry per clk_div period
START = [10] * START_PERIODS
FIXED = list(RATIOS)
# Change the ratio across the bypass of the fourth cell (15 and 16) both ways, after a run of
# 15s (N.F = 15.2) and from 19 down to 11, and step down within each half, which the fixed
# order never does.
ALTERNATING = [10, 11, 12, 13, 14, 15, 16, 15, 16] + [15, 15, 15, 15, 16] * 2 + \
    [17, 16, 17, 18, 19, 18, 19, 11, 10, 11]
TOP = [19, 10, 19, 19, 10, 10, 19]


def sequences(corner):
    """Runs of the bench: name, clk_vco frequency, ratio sequence and the section of each entry.

    At 4.95 GHz the first period of each ratio is its fixed period, and the rest alternate.
    """
    if corner not in TOP_FREQUENCIES:
        raise BenchError(f"no top frequency for corner {corner}")
    runs = [("ratios_2.5ghz", LOW_FREQUENCY, START + FIXED, ["start"] * len(START) + ["fixed"] * len(FIXED))]
    labels, seen = ["start"] * len(START), set()
    for ratio in ALTERNATING:
        labels.append("alternating" if ratio in seen else "fixed")
        seen.add(ratio)
    if seen != set(RATIOS):
        raise BenchError("the 4.95 GHz sequence misses a ratio")
    runs.append(("ratios_4.95ghz", HIGH_FREQUENCY, START + ALTERNATING, labels))
    top = TOP_FREQUENCIES[corner]
    runs.append((f"top_{top / 1e9:g}ghz", top, START + TOP, ["start"] * len(START) + ["top"] * len(TOP)))
    return runs


def state_file(sequence):
    """A d_state table that steps through the sequence on each clock and then holds."""
    lines = ["* ratio sequence, bits div_ctrl0 to div_ctrl4"]
    for index, ratio in enumerate(sequence):
        if not 8 <= ratio <= 31:
            raise BenchError(f"ratio {ratio} outside 8 to 31")
        bits = " ".join("1s" if ratio >> bit & 1 else "0s" for bit in range(5))
        following = min(index + 1, len(sequence) - 1)
        for tie in (0, 1):
            lines.append(f"{index} {bits} {tie} -> {following}")
    return "\n".join(lines) + "\n"


def pfd_cell(cells_text):
    """Device lines of the detector, whose port list the netlist must hold, as word lists."""
    inside, devices = False, []
    for line in cells_text.splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        lower = [word.lower() for word in words]
        if lower[0] == ".subckt" and len(lower) > 1 and lower[1] == "pfd":
            if lower[2:] != PFD_PORTS:
                raise BenchError(f"the pfd cell's ports are {lower[2:]}, not {PFD_PORTS}")
            inside = True
        elif inside and lower[0] == ".ends":
            return devices
        elif inside and lower[0].startswith("n"):
            devices.append(lower)
    raise BenchError("the netlist has no pfd cell to load clk_div")


# Load clk_div with the sampler's input cell, not the whole sampler: every figure of the bench at
# tt was the same with either (commit 9531cc0 against the clean-clone run on 2a51a67), and the
# bench took 5.67 CPU minutes against 8.29.
def sampler_text():
    """The sampler's input cell on clk_div as the analog core places it, its ref_d input and
    the auto-zero held low. The deck's rails rise from zero, so its inner nets start there.

    The input cell is the whole of the sampler's load on clk_div: the trimmed stages, the sense
    amplifier and the latch lie beyond it and draw from the sampler's own supply.
    """
    inner = " ".join(f"sampler_{name}" for name in core.SAMPLER_INPUT_NETS)
    lines = ["* load: the sampler's input cell, reference input and auto-zero held low",
             "Rsampler_zero 0 sampler_zero 1k",
             f"xsampler 0 clk_div sampler_zero {inner} vdd_aux 0 sampler_input"]
    return "\n".join(lines) + "\n"


def load_text(cells_text, whole):
    """The clk_div load: the detector itself with its reference input held low, or a copy of its
    clk_div input, the devices that clk_div drives and as inverters those that they drive; and
    in both cases the sampler's input cell (sampler_text).

    The copy keeps the long runs at four fifths of the devices. It is read from the pfd cell
    itself, so it follows any change of the detector's input.
    """
    devices = pfd_cell(cells_text)
    core.check_sampler(cells_text)
    core.check_sampler_input(cells_text)
    if whole:
        return ("* load: the detector, reference input held low\n"
                "xload 0 clk_div load_up load_upb load_dn load_dnb vdd_aux 0 pfd\n" + sampler_text())
    rails = {"vdd": "vdd_aux", "vss": "0"}
    first = [words for words in devices if words[2] == "clk_div"]
    inner = {words[1] for words in first}
    if len(first) != 2 or len(inner) != 1 or sorted(words[5][:4] for words in first) != ["nmos", "pmos"]:
        raise BenchError("the pfd cell's clk_div input is not one inverter")
    node = inner.pop()
    second = [words for words in devices if words[2] == node]
    if not second:
        raise BenchError(f"the pfd cell's {node} drives no gate")
    lines = ["* load: a copy of the detector's clk_div input"]
    for words in first:
        lines.append(" ".join([f"{words[0]}_load", "load_inner", "clk_div", rails[words[3]],
                               rails[words[4]]] + words[5:]))
    for index, words in enumerate(second):
        rail = "vdd_aux" if words[5].startswith("pmos") else "0"
        lines.append(" ".join([f"{words[0]}_load", f"load_gate{index}", "load_inner", rail, rail]
                              + words[5:]))
        lines.append(f"Cload_gate{index} load_gate{index} 0 {{cwire*cscale}}")
    lines.append("Cload_inner load_inner 0 {cwire*cscale}")
    return "\n".join(lines) + "\n" + sampler_text()


def cycle_counts(vco_edges, div_edges):
    """VCO rising edges in each clk_div period (after one rise, up to and including the next)."""
    vco_edges = numpy.asarray(vco_edges, dtype=float)
    div_edges = numpy.asarray(div_edges, dtype=float)
    if div_edges.size < 2:
        raise BenchError("cycle_counts: fewer than two clk_div edges")
    if vco_edges.size < 2 or numpy.any(numpy.diff(vco_edges) <= 0) or numpy.any(numpy.diff(div_edges) <= 0):
        raise BenchError("cycle_counts: edges must rise in time")
    if div_edges[-1] > vco_edges[-1] + 2 * numpy.median(numpy.diff(vco_edges)):
        raise BenchError("cycle_counts: clk_div edges after the VCO record")
    right = numpy.searchsorted(vco_edges, div_edges, side="left")
    return numpy.diff(right).astype(int)


def decode_ratio(time, controls, at, vdd):
    """The ratio on div_ctrl0..4 (sampled at each time in 'at'), bit 0 first."""
    at = numpy.atleast_1d(numpy.asarray(at, dtype=float))
    if len(controls) != 5:
        raise BenchError("decode_ratio: needs five control waveforms")
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise BenchError("decode_ratio: sample time outside the record")
    ratio = numpy.zeros(at.size, dtype=int)
    for bit, signal in enumerate(controls):
        level = numpy.interp(at, time, signal)
        if numpy.any((level > 0.2 * vdd) & (level < 0.8 * vdd)):
            raise BenchError(f"decode_ratio: div_ctrl{bit} between levels at a sample time")
        ratio += (level > 0.5 * vdd).astype(int) << bit
    return ratio


def expected_lengths(applied, latency, count):
    """Expected length of periods 0..count-1 when the ratio applied after rise k sets period k + latency.

    applied[k] is the ratio driven after clk_div rise k. Periods whose ratio is not known are -1.
    """
    out = numpy.full(count, -1, dtype=int)
    for period in range(count):
        k = period - latency
        if 0 <= k < len(applied):
            out[period] = applied[k]
    return out


def wrong_periods(counts, expected, first):
    """Indices of periods from 'first' on whose count differs from a known expected length."""
    counts = numpy.asarray(counts, dtype=int)
    expected = numpy.asarray(expected, dtype=int)
    if expected.size < counts.size:
        raise BenchError("wrong_periods: fewer expected lengths than periods")
    index = numpy.arange(counts.size)
    known = (index >= first) & (expected[:counts.size] >= 0)
    return index[known & (counts != expected[:counts.size])]


def latency_of(counts, applied, first, candidates=(0, 1, 2)):
    """The candidate latency with the fewest mismatched periods over a common range."""
    counts = numpy.asarray(counts, dtype=int)
    last = min(counts.size, len(applied))
    if last - first < 4:
        raise BenchError("latency_of: too few periods to tell the latency")
    misses = []
    for latency in candidates:
        expected = expected_lengths(applied, latency, last)
        misses.append(wrong_periods(counts[:last], expected, max(first, max(candidates))).size)
    best = int(numpy.argmin(misses))
    if misses.count(misses[best]) > 1:
        raise BenchError(f"latency_of: latencies {list(candidates)} tie at {misses}")
    return candidates[best], misses


def score(counts, sequence, labels, first, latency=DESIGN_LATENCY):
    """Ratios that miscount in the fixed section, and wrong periods in each other section.

    The sequencer drives entry k + 1 after clk_div rise k, so period p takes entry
    p - latency + 1. Periods before 'first' are start-up. A period the run never reached
    counts as wrong. Returns the set of wrong fixed ratios and a count for each other section.
    """
    if len(sequence) != len(labels):
        raise BenchError("score: sequence and labels differ in length")
    wrong_ratios = set()
    wrong_periods = {label: 0 for label in set(labels) - {"start", "fixed"}}
    for period in range(first, len(sequence) - 1 + latency):
        entry = period - latency + 1
        if entry < 0 or labels[entry] == "start":
            continue
        if period < len(counts) and counts[period] == sequence[entry]:
            continue
        if labels[entry] == "fixed":
            wrong_ratios.add(int(sequence[entry]))
        else:
            wrong_periods[labels[entry]] += 1
    return wrong_ratios, wrong_periods


def stimulus_delays(time, controls, div_edges, vdd):
    """Delay from the last clk_div rise to each div_ctrl transition."""
    delays = []
    for signal in controls:
        for edge in ("rise", "fall"):
            for moment in measure.crossings(time, signal, 0.5 * vdd, edge):
                before = div_edges[div_edges < moment]
                if before.size == 0:
                    continue
                delays.append(moment - before[-1])
    return numpy.array(delays)


def analyse(waves, vdd, sequence, labels):
    """Counts, applied ratios, latency and scores of one sequence run."""
    time = waves["time"]
    vco = measure.crossings(time, waves["v(clk_vco)"], 0.5 * vdd, "rise")
    div = measure.crossings(time, waves["v(clk_div)"], 0.5 * vdd, "rise")
    fall = measure.crossings(time, waves["v(clk_div)"], 0.5 * vdd, "fall")
    controls = [waves[f"v(div_ctrl{bit})"] for bit in range(5)]
    if div.size < START_PERIODS + 6:
        raise BenchError(f"only {div.size} clk_div rises")
    counts = cycle_counts(vco, div)
    middles = 0.5 * (div[:-1] + div[1:])
    applied = list(decode_ratio(time, controls, middles, vdd))
    reached = min(len(applied), len(sequence) - 1)
    if applied[:reached] != sequence[1:reached + 1]:
        raise BenchError("the sequencer's ratios differ from the sequence")
    delays = stimulus_delays(time, controls, div, vdd)
    if delays.size == 0 or delays.max() > 0.35e-9 or delays.min() < 0.1e-9:
        raise BenchError("div_ctrl transitions outside 0.1 to 0.35 ns after clk_div")
    latency, misses = latency_of(counts, applied, START_PERIODS)
    wrong_ratios, wrong_periods = score(counts, sequence, labels, START_PERIODS)
    delay = numpy.array([edge - vco[vco < edge][-1] for edge in div[START_PERIODS:]])
    high = numpy.array([fall[fall > edge][0] - edge for edge in div[START_PERIODS:-1] if numpy.any(fall > edge)])
    return {
        "counts": counts, "applied": applied, "latency": latency, "misses": misses,
        "wrong_ratios": wrong_ratios, "wrong_periods": wrong_periods,
        "delay": delay, "high": high, "control_delay": delays,
    }


def power(waves, vdd):
    """Mean supply power of the divider over whole clk_div periods after start-up."""
    time = waves["time"]
    div = measure.crossings(time, waves["v(clk_div)"], 0.5 * vdd, "rise")
    if div.size < START_PERIODS + 2:
        raise BenchError(f"power: only {div.size} clk_div rises")
    start, stop = div[START_PERIODS - 1], div[-1]
    supply = -waves["i(vdiv)"]
    return vdd * measure.charge(time, supply, start, stop) / (stop - start)


def run_one(env, cells_text, name, frequency, sequence, whole=True):
    """One transient of a ratio sequence at one VCO frequency, clk_div loaded by the whole
    detector or a copy of its input."""
    run = spice.folder(env["dir"], name)
    (run / "sequence.in").write_text(state_file(sequence))
    (run / "load.spice").write_text(load_text(cells_text, whole))
    stop = 300e-12 + (sum(sequence) + max(sequence) + TAIL_CYCLES) / frequency
    spice.say(f"{name}: {len(sequence)} periods at {frequency / 1e9:g} GHz, {stop * 1e9:.0f} ns")
    # Retry with a shorter step when ngspice gives up: ASAP7 stops converging at some
    # clock edges, and which edges depends on the corner and the step.
    for step in MAX_STEPS:
        params = {"fvco": frequency, "tstop": stop, "tmax": step,
                  "ctrl_delay": CTRL_DELAY}
        try:
            spice.run(DECK, run, params=params, parents=["divider"])
            break
        except BenchError:
            log = run / "divider.log"
            text = log.read_text() if log.is_file() else ""
            if "timestep too small" not in text.lower() or step == MAX_STEPS[-1]:
                raise
            log.rename(run / f"divider_{step * 1e12:g}ps.log")
            halt = re.search(r"timestep too small; time = ([-+0-9.e]+)", text, re.IGNORECASE)
            where = f" at {float(halt.group(1)) * 1e9:.2f} ns" if halt else ""
            spice.say(f"{name}: no convergence with a {step * 1e12:g} ps step{where}, retrying")
    spice.say(f"{name}: done")
    return spice.waveforms(run / "divider.txt")


def body():
    env = spice.corner()
    vdd = env["vdd"]
    cells_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    load_text(cells_text, False)
    spice.say(f"corner {env['corner']}: clk_div loaded by the pfd cell at the top frequency and by a "
              "copy of its input elsewhere")
    jobs = sequences(env["corner"])
    jobs.append(("power_4.5ghz", POWER_FREQUENCY, [POWER_RATIO] * 3, None))
    jobs.sort(key=lambda job: -sum(job[2]) / job[1])
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_one, env, cells_text, name, frequency, sequence,
                                     name.startswith("top_"))
                   for name, frequency, sequence, _ in jobs}
        waves = {name: future.result() for name, future in futures.items()}

    # count each run
    wrong_ratios, wrong_alternating, wrong_top, latencies = set(), 0, 0, set()
    for name, frequency, sequence, labels in jobs:
        if labels is None:
            continue
        result = analyse(waves[name], vdd, sequence, labels)
        latencies.add(result["latency"])
        wrong_ratios |= result["wrong_ratios"]
        wrong_alternating += result["wrong_periods"].get("alternating", 0)
        wrong_top += result["wrong_periods"].get("top", 0)
        spice.say(f"{name}: counts {' '.join(str(c) for c in result['counts'])}")
        spice.say(f"{name}: latency {result['latency']} periods (mismatches for 0, 1, 2: "
                  f"{result['misses']}), fixed ratios wrong {sorted(result['wrong_ratios'])}, "
                  f"other periods wrong {result['wrong_periods']}")
        spice.say(f"{name}: clk_div rises {numpy.mean(result['delay']) * 1e12:.1f} ps after clk_vco "
                  f"(spread {numpy.ptp(result['delay']) * 1e12:.1f} ps), high "
                  f"{result['high'].min() * 1e12:.0f} to {result['high'].max() * 1e12:.0f} ps, div_ctrl "
                  f"{result['control_delay'].min() * 1e12:.0f} to {result['control_delay'].max() * 1e12:.0f} ps "
                  f"after clk_div")
    if len(latencies) != 1:
        raise BenchError(f"latency differs between runs: {sorted(latencies)}")
    latency = latencies.pop()
    if latency != DESIGN_LATENCY:
        raise BenchError(f"latency {latency} differs from the modulator's {DESIGN_LATENCY}")

    milliwatts = power(waves["power_4.5ghz"], vdd) * 1e3
    spice.figure("wrong_ratios", len(wrong_ratios) + wrong_alternating)
    spice.figure("wrong_periods_alternating", wrong_alternating)
    spice.figure("wrong_ratios_top", wrong_top)
    spice.figure("top_frequency_ghz", TOP_FREQUENCIES[env["corner"]] / 1e9)
    spice.figure("latency_periods", latency)
    spice.figure("divider_power_mw", milliwatts)
    spice.figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
