"""DTC bench"""

import concurrent.futures
import csv
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, figure, say  # noqa: E402

DECKS = Path(__file__).resolve().parent / "dtc"
CODES = 256
BITS = 8
EDGE = 20e-12           # code and reference edges
COPIES = 8              # DTC copies a sweep run, one code each; 32 cost a fifth more a code
# Start each sweep run from the known levels (uic) and let the unset inner nodes settle for
# 600 ps before the edge: the operating point failed for codes 40 to 47 at tt with whole
# samplers on ref_d and for codes 0 to 7 at ff with their input cells, and after 200 ps the
# bank's inner nodes had not settled (codes 184 to 191 read 1.45 ps late at ss, and the timing
# run departed 1.47 ps from the sweep). After 600 ps those codes read within 0.01 ps of the
# operating-point start.
SWEEP_START = 600e-12   # reference edge after the uic start
SWEEP_SETTLE = 550e-12  # crossings before this are the uic start's, not the edge's
# Load each sweep copy with the sampler's input cell, not the whole sampler: with eight whole
# samplers deciding at once, 3 ps stopped the run of codes 248 to 255 at tt with a step too
# small, and 2 ps tripled the bench's CPU. The input cell reads within 0.003 ps of the whole
# sampler there, and 3 ps runs through at tt, ss and ff, within 0.07 ps of 2 ps.
# Retry a run at 2.5 ps: 3 ps stopped the falling sweep at ff 115 ps after the edge, at both
# settles, and 2.5 ps ran through.
SWEEP_STEP = 3e-12      # the step sets the accuracy; longer steps can stop ASAP7
SWEEP_STEPS = ["3p", "2.5p"]
RISE_RECORD = (150e-12, 2.3e-12)  # record after a rising edge before the line is known
RECORD_MARGIN = 40e-12  # record past the delay that the line through the end codes predicts
FALL_RECORD = 250e-12   # ref_d falls within 190 ps of ref_clk at ss
START = 1e-9            # first reference edge of the timing run, after the uic start settles
CLOCK_TO_OUTPUT = 50e-12
REFERENCE_PERIOD = 4e-9
# Run the timing run at 2.5 ps (3 ps stopped an update 50 ps after ref_clk fell at ff), and once
# more at 1.5 ps: with the whole sampler on ref_d, 2.5 ps stopped it at ff 21.4 ns in and 2 ps
# at 1.1 ns, and 1.5 ps ran through (1.6 CPU minutes).
TIMING_STEPS = ["2.5p", "1.5p"]
LEVELS = (0.3, 0.5, 0.7)  # fractions of vdd at which ref_d edges are counted
SEED = 20261
HISTORY_TOLERANCE = 1e-12  # timing run against sweep, same code
TRIM_BITS = 5
TRIM_CODE = 16          # the offset monitor's centre code


# code sources

def code_sources(schedule, vdd, suffix=""):
    """Include text of the eight code drivers: for each bit a PWL source with 20 ps edges, at
    the inverse level, into a kit inverter as the logic's output stage, and 1 fF of route.

    schedule is a list of (time, code), the first at time 0, and suffix ends every name. A
    source through a resistor straight into the pin stopped ngspice with a step too small at a
    code edge.
    """
    if not schedule or schedule[0][0] != 0:
        raise BenchError("code schedule must start at time 0")
    times = [time for time, _ in schedule]
    if any(later - earlier <= EDGE for earlier, later in zip(times, times[1:])):
        raise BenchError("code schedule changes faster than one edge")
    for _, code in schedule:
        if not 0 <= int(code) < CODES or int(code) != code:
            raise BenchError(f"code {code} outside 0 to {CODES - 1}")
    lines = ["* code drivers"]
    for bit in range(BITS):
        level = (int(schedule[0][1]) >> bit) & 1
        points = [(0.0, level)]
        for time, code in schedule[1:]:
            new = (int(code) >> bit) & 1
            if new != level:
                points.append((time, level))
                points.append((time + EDGE, new))
                level = new
        text = " ".join(f"{time:.6g} {(1 - value) * vdd:.6g}" for time, value in points)
        lines.append(f"Vcode{bit}{suffix} code_source{bit}{suffix} 0 pwl({text})")
        lines.append(f"Ndrive{bit}_p{suffix} code{bit}{suffix} code_source{bit}{suffix} vdd vdd "
                     "pmos_rvt nfin=2 l=20n")
        lines.append(f"Ndrive{bit}_n{suffix} code{bit}{suffix} code_source{bit}{suffix} 0 0 "
                     "nmos_rvt nfin=2 l=20n")
        lines.append(f"Croute_code{bit}{suffix} code{bit}{suffix} 0 {{1f*cscale}}")
    return "\n".join(lines) + "\n"


def driver(name, level, vdd):
    """Lines of one static logic line: a source at the inverse level into the code drivers'
    inverter, and 1 fF of route."""
    return [f"V{name} {name}_source 0 {(1 - level) * vdd:.6g}",
            f"Ndrive_{name}_p {name} {name}_source vdd vdd pmos_rvt nfin=2 l=20n",
            f"Ndrive_{name}_n {name} {name}_source 0 0 nmos_rvt nfin=2 l=20n",
            f"Croute_{name} {name} 0 {{1f*cscale}}"]


def trim_sources(vdd, code=TRIM_CODE):
    """Include text of the sampler's auto-zero and trim drivers, shared by every sampler of a
    run. The auto-zero stays low and the trim holds its code through the run."""
    if not 0 <= code < 1 << TRIM_BITS:
        raise BenchError(f"trim code {code} outside 0 to {(1 << TRIM_BITS) - 1}")
    lines = [f"* sampler drivers, auto-zero low, trim code {code}"]
    lines += driver("sampler_zero", 0, vdd)
    for bit in range(TRIM_BITS):
        lines += driver(f"trim{bit}", (code >> bit) & 1, vdd)
    return "\n".join(lines) + "\n"


def zero_source(vdd):
    """Include text of the auto-zero driver alone, held low, shared by the input gates of a run."""
    return "\n".join(["* sampler input drivers, auto-zero low"] + driver("sampler_zero", 0, vdd)) + "\n"


def sampler_load(ref_d, clk_div, suffix=""):
    """Include text of a sampler on ref_d and clk_div, as the analog core places it, on the
    shared trim lines, with early loaded by its wire and the logic's input (a kit inverter)."""
    s = suffix
    return "\n".join([
        f"Xsampler{s} {ref_d} {clk_div} sampler_zero " + " ".join(f"trim{bit}" for bit in range(TRIM_BITS))
        + f" early{s} vdd 0 sampler",
        f"Cw_early{s} early{s} 0 {{cwire*cscale}}",
        f"Xearly_load{s} early{s} vdd 0 early_inverted{s} {core.CLOCK_INVERTER}",
        f"Cw_early_inverted{s} early_inverted{s} 0 {{cwire*cscale}}"]) + "\n"


INPUT_NETS = ("zero_n", "clock1", "clock_spare", "clock2", "data1", "data_zero", "data2")


def input_load(ref_d, suffix=""):
    """Include text of the sampler's input gates on ref_d, clk_div held low, as the sampler
    instantiates them: the select gates that ref_d drives and the merge gates that load them.

    ref_d sees the select gates' inputs and, through their Miller coupling, the merge gates;
    the trimmed stages, the sense amplifier and the latch lie beyond and are left out.
    """
    nets = " ".join(f"{net}{suffix}" for net in INPUT_NETS)
    return f"Xinput{suffix} {ref_d} 0 sampler_zero {nets} vdd 0 sampler_input\n"


def input_levels(suffix, ref_d_high):
    """Node sets of the sampler's input gates before a ref_d edge with clk_div low and the
    auto-zero low: the clock select follows ref_d, the idle selects sit high."""
    levels = {f"zero_n{suffix}": True, f"clock1{suffix}": not ref_d_high,
              f"clock_spare{suffix}": True, f"clock2{suffix}": ref_d_high,
              f"data1{suffix}": True, f"data_zero{suffix}": True, f"data2{suffix}": False}
    # stacks of the select and merge gates, each with a device on below
    for name in ("clock1_s", "spare_s", "clock2_s1", "clock2_s2", "data1_s", "zeroed_s",
                 "data2_s1", "data2_s2"):
        levels[f"xinput{suffix}.{name}"] = False
    return levels


def copies_text(codes, vdd, edge, state=".ic", sampler=True):
    """Include text of one sweep run: a DTC copy for each code, each with its own 200 ohm
    source, code drivers, detector input stand-in and sampler input gates, its levels for
    the state before the edge (initial levels, or node sets for decks that solve an operating
    point), and a .save of each copy's ref_clk and ref_d.

    The stand-in is the pfd cell's ref_d input: an inverter of 6 fins into a nand2 gate of 6
    and 9 fins, which keeps each copy at half the devices of the whole detector. The timing run
    loads ref_d with the pfd cell itself and checks the sweep at the same codes, so resize this
    copy whenever the pfd input changes. Each copy's sampler load is the sampler's own input
    cell (input_load), clk_div held low and the auto-zero low from a driver shared by the
    copies; the timing run loads ref_d with the whole sampler.
    """
    if edge not in ("rise", "fall"):
        raise BenchError(f"edge must be rise or fall, not {edge}")
    if not codes:
        raise BenchError("a sweep run needs one or more codes")
    low = edge == "rise"  # ref_clk before the edge
    lines, saves = [zero_source(vdd).rstrip("\n")], []
    for copy, code in enumerate(codes):
        s = f"_{copy}"
        lines += [f"* copy {copy}, code {code}",
                  f"Rref{s} ref_source ref_clk{s} 200",
                  f"Cw_ref_clk{s} ref_clk{s} 0 {{cwire*cscale}}",
                  f"Xdtc{s} ref_clk{s} " + " ".join(f"code{bit}{s}" for bit in range(BITS))
                  + f" ref_d{s} vdd_dtc 0 dtc",
                  f"Cw_ref_d{s} ref_d{s} 0 {{cwire*cscale}}",
                  f"Nload_p{s} ref_n{s} ref_d{s} vdd vdd pmos_rvt nfin=6 l=20n $ as the pfd input inverter",
                  f"Nload_n{s} ref_n{s} ref_d{s} 0 0 nmos_rvt nfin=6 l=20n $ as the pfd input inverter",
                  f"Nnand_p{s} nand{s} ref_n{s} vdd vdd pmos_rvt nfin=6 l=20n $ as the pfd nand2 gate",
                  f"Nnand_n{s} nand{s} ref_n{s} 0 0 nmos_rvt nfin=9 l=20n $ as the pfd nand2 gate",
                  f"Cw_ref_n{s} ref_n{s} 0 {{cwire*cscale}}",
                  f"Cnand{s} nand{s} 0 {{1f*cscale}}"]
        if sampler:
            lines.append(input_load(f"ref_d{s}", suffix=s).rstrip("\n"))
        lines.append(code_sources([(0.0, code)], vdd, suffix=s).rstrip("\n"))
        levels = {f"ref_clk{s}": not low, f"ref_d{s}": not low, f"ref_n{s}": low, f"nand{s}": not low}
        if sampler:
            levels.update(input_levels(s, not low))
        for stage in range(1, 8):
            levels[f"xdtc{s}.stage{stage}"] = low == (stage % 2 == 1)
        for bit in range(BITS):
            high = bool(int(code) >> bit & 1)
            levels[f"code{bit}{s}"] = high
            levels[f"xdtc{s}.select{bit}"] = not high
            if bit >= 5:
                levels[f"xdtc{s}.code{bit}_inverted"] = not high
                levels[f"xdtc{s}.code{bit}_slow"] = high
        if state not in (".ic", ".nodeset"):
            raise BenchError(f"copies_text: state must be .ic or .nodeset, not {state}")
        lines.append(f"{state} " + " ".join(f"v({node})={vdd if high else 0:g}"
                                             for node, high in levels.items()))
        saves += [f"v(ref_clk{s})", f"v(ref_d{s})"]
    lines.append(".save " + " ".join(saves))
    return "\n".join(lines) + "\n"


def record_length(codes, edge, line=None):
    """Simulated time of a sweep run: the edge, then long enough for the slowest code's ref_d.

    line is (delay at code 0, delay a code) from runs already made, or None.
    """
    if edge == "fall":
        return SWEEP_START + EDGE + FALL_RECORD
    if line is None:
        return SWEEP_START + EDGE + RISE_RECORD[0] + RISE_RECORD[1] * max(codes)
    intrinsic, step = line
    if not (0 < intrinsic < 1e-9 and 0 < step < 10e-12):
        raise BenchError(f"sweep: implausible delay line {intrinsic:g} s + {step:g} s a code")
    return SWEEP_START + EDGE + intrinsic + step * max(codes) + RECORD_MARGIN


def timing_schedule(codes, fall_delay, period=REFERENCE_PERIOD, start=START):
    """Schedule for the timing run: the change for cycle k+1 goes out 50 ps after ref_d falls
    in cycle k, from fall_delay of its code, a mapping from code to delay."""
    schedule = [(0.0, codes[0])]
    for cycle, (code, new) in enumerate(zip(codes, codes[1:])):
        fall = start + cycle * period + period / 2 + EDGE / 2 + fall_delay[code]
        schedule.append((fall + CLOCK_TO_OUTPUT, new))
    return schedule


# measurements

def cycle_edges(time, ref_clk, vdd):
    """Rising and falling 50% crossings of ref_clk, one pair a whole reference cycle."""
    rises = measure.crossings(time, ref_clk, vdd / 2, "rise")
    falls = measure.crossings(time, ref_clk, vdd / 2, "fall")
    if rises.size < 2:
        raise BenchError("fewer than two ref_clk rising edges")
    periods = numpy.diff(rises)
    if periods.max() > 1.01 * periods.min():
        raise BenchError("ref_clk cycles differ in length: an edge is missing")
    pairs = []
    for rise, following in zip(rises, rises[1:]):
        inside = falls[(falls > rise) & (falls < following)]
        if inside.size != 1:
            raise BenchError(f"ref_clk cycle at {rise:g} s has {inside.size} falling edges")
        pairs.append((rise, inside[0], following))
    return pairs


def edge_delays(time, ref_clk, ref_d, vdd):
    """Delay of ref_d's rising edge after ref_clk's and of its falling edge after ref_clk's,
    50% to 50%, for each whole reference cycle. Each half cycle must hold exactly one edge."""
    rises = measure.crossings(time, ref_d, vdd / 2, "rise")
    falls = measure.crossings(time, ref_d, vdd / 2, "fall")
    rise_delay, fall_delay = [], []
    for rise, fall, following in cycle_edges(time, ref_clk, vdd):
        up = rises[(rises >= rise) & (rises < fall)]
        down = falls[(falls >= fall) & (falls < following)]
        if up.size != 1 or down.size != 1:
            raise BenchError(f"cycle at {rise:g} s: {up.size} ref_d rising and {down.size} "
                             "falling edges in their half cycles")
        rise_delay.append(up[0] - rise)
        fall_delay.append(down[0] - fall)
    return numpy.array(rise_delay), numpy.array(fall_delay)


def copy_delays(waves, count, vdd, edge, after=0.0):
    """Delay of each copy's ref_d edge after its own ref_clk edge, 50% to 50%, in a sweep run.

    Each copy's ref_clk and ref_d must cross once, in the edge's direction, and never back,
    from the time 'after' on.
    """
    if edge not in ("rise", "fall"):
        raise BenchError(f"edge must be rise or fall, not {edge}")
    back = "fall" if edge == "rise" else "rise"
    if "time" not in waves:
        raise BenchError("sweep run: no time axis")
    kept = waves["time"] >= after
    if not kept.any():
        raise BenchError(f"sweep run: no record after {after:g} s")
    waves = {name: values[kept] for name, values in waves.items()}
    time, delays = waves["time"], []
    for copy in range(count):
        names = (f"ref_clk_{copy}", f"ref_d_{copy}")
        if any(name not in waves for name in names):
            raise BenchError(f"sweep run: no waveform of copy {copy}")
        crossings = []
        for name in names:
            forward = measure.crossings(time, waves[name], vdd / 2, edge)
            backward = measure.crossings(time, waves[name], vdd / 2, back)
            if forward.size != 1 or backward.size != 0:
                raise BenchError(f"copy {copy}: {name} crosses {forward.size} times {edge} and "
                                 f"{backward.size} times {back}, once and never are expected")
            crossings.append(forward[0])
        if crossings[1] <= crossings[0]:
            raise BenchError(f"copy {copy}: ref_d moves before ref_clk")
        delays.append(crossings[1] - crossings[0])
    return numpy.array(delays)


def extra_edges(time, ref_clk, ref_d, vdd, levels=LEVELS):
    """Extra or missing ref_d edges in each whole reference cycle.

    A clean cycle crosses each level once rising and once falling. A cycle's count is the worst
    over the levels of |rises - 1| + |falls - 1|.
    """
    counts = []
    level_edges = [(measure.crossings(time, ref_d, level * vdd, "rise"),
                    measure.crossings(time, ref_d, level * vdd, "fall")) for level in levels]
    for rise, _, following in cycle_edges(time, ref_clk, vdd):
        worst = 0
        for ups, downs in level_edges:
            up = numpy.count_nonzero((ups >= rise) & (ups < following))
            down = numpy.count_nonzero((downs >= rise) & (downs < following))
            worst = max(worst, abs(up - 1) + abs(down - 1))
        counts.append(worst)
    return numpy.array(counts, dtype=int)


def check_table(codes, delays):
    """Codes and delays as arrays, every code from 0 to 255 once and in order."""
    codes = numpy.asarray(codes)
    delays = numpy.asarray(delays, dtype=float)
    if codes.ndim != 1 or codes.shape != delays.shape:
        raise BenchError("delay table: codes and delays must be equal 1-D arrays")
    if codes.size != CODES or not numpy.array_equal(codes, numpy.arange(CODES)):
        raise BenchError(f"delay table: codes must be every code from 0 to {CODES - 1} in order")
    if not numpy.all(numpy.isfinite(delays)):
        raise BenchError("delay table: non-finite delay")
    return codes, delays


def linearity(codes, delays):
    """LSB, span, DNL and INL of a full delay table, in LSB against the endpoint line.

    dnl[c] is the step from code c to c + 1 less one LSB, and inl[c] is code c's departure from
    the line through codes 0 and 255.
    """
    codes, delays = check_table(codes, delays)
    span = delays[-1] - delays[0]
    if span <= 0:
        raise BenchError("delay at code 255 is not above code 0")
    lsb = span / (CODES - 1)
    dnl = numpy.diff(delays) / lsb - 1
    inl = (delays - delays[0]) / lsb - codes
    return lsb, span, dnl, inl


def largest(values):
    """Largest magnitude in a list of DNL or INL values, of either sign."""
    values = numpy.asarray(values, dtype=float)
    if values.size == 0 or not numpy.all(numpy.isfinite(values)):
        raise BenchError("linearity: empty or non-finite")
    return float(numpy.abs(values).max())


def write_table(path, codes, delays):
    """Delay table CSV: code and delay in ps."""
    codes, delays = check_table(codes, delays)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ps"])
        for code, delay in zip(codes, delays):
            writer.writerow([int(code), f"{delay * 1e12:.3f}"])


def mean_power(time, current, vdd, start, stop):
    """Mean supply power between two times from the current into a supply source."""
    return -vdd * measure.charge(time, current, start, stop) / (stop - start)


# runs

def at_temperature(header, temperature):
    """A corner header's text with its one .temp line set to another temperature."""
    lines = header.splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise BenchError(f"corner header has {len(found)} .temp lines, one is expected")
    lines[found[0]] = f".temp {temperature:g}"
    return "\n".join(lines) + "\n"


def run_copies(base, name, codes, vdd, edge, temperature=None, line=None):
    """One sweep run: a copy of the DTC for each code and one reference edge. Returns the
    delays in the order of the codes."""
    folder = spice.folder(base, name)
    core.check_sampler((folder / "cells.spice").read_text())
    if temperature is not None:
        header = folder / "header.spice"
        header.write_text(at_temperature(header.read_text(), temperature))
    (folder / "copies.spice").write_text(copies_text(codes, vdd, edge))
    level_before, level_after = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
    spice.run_with_retry(DECKS / "sweep.sp", folder, {
        "start": SWEEP_START, "stop": record_length(codes, edge, line),
        "level_before": level_before, "level_after": level_after}, SWEEP_STEPS)
    delays = copy_delays(spice.waveforms(folder / "sweep.txt"), len(codes), vdd, edge, after=SWEEP_SETTLE)
    say(f"{name}: codes {codes[0]} to {codes[-1]}, {edge} delays "
        f"{delays.min() * 1e12:.2f} to {delays.max() * 1e12:.2f} ps")
    return delays


def sweep(env, folder, codes, edge="rise", temperature=None):
    """Delays of ref_d after ref_clk for each code, at the corner's process and supply and at
    the given temperature (the corner's own by default), in runs of COPIES codes, two at once.

    Each code gets its own DTC copy that starts from its operating point, so a run pays for one
    edge and no settling. The lowest and highest runs go first with a long record, and the line
    through their end codes sets the record of the others. Run folders go under folder, named
    after the edge, the codes and the temperature.
    """
    codes = sorted(int(code) for code in codes)
    if not codes or len(set(codes)) != len(codes) or codes[0] < 0 or codes[-1] >= CODES:
        raise BenchError(f"sweep: codes must be distinct and within 0 to {CODES - 1}")
    suffix = "" if temperature is None else f"_t{temperature:g}"
    groups = [codes[first:first + COPIES] for first in range(0, len(codes), COPIES)]
    first = [groups[0]] + ([groups[-1]] if len(groups) > 1 else [])
    delays = {}

    def submit(pool, group, line):
        return pool.submit(run_copies, folder, f"{edge}_{group[0]}-{group[-1]}{suffix}", group,
                           env["vdd"], edge, temperature, line)

    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        for group, job in [(group, submit(pool, group, None)) for group in first]:
            delays.update(zip(group, job.result()))
        line = None
        if edge == "rise" and len(groups) > 1:
            low, high = codes[0], codes[-1]
            step = (delays[high] - delays[low]) / (high - low)
            line = (delays[low] - step * low, step)
        jobs = [(group, submit(pool, group, line)) for group in groups[1:len(groups) - 1]]
        for group, job in jobs:
            delays.update(zip(group, job.result()))
    return delays


def table(env, folder, temperature=None, codes=range(CODES)):
    """(code, delay_s) of the ref_clk to ref_d rising delay for each code, at the corner's
    process and supply and at the given temperature (the corner's own by default)."""
    delays = sweep(env, Path(folder), codes, "rise", temperature)
    return [(code, float(delays[code])) for code in sorted(delays)]


def run_timing(base, name, codes, fall_delay, vdd):
    """One timing run at 250 MHz with the pfd cell: extra edges a cycle, and the delays and the
    DTC's supply power at the design's timing."""
    folder = spice.folder(base, name)
    core.check_sampler((folder / "cells.spice").read_text())
    schedule = timing_schedule(codes, fall_delay)
    (folder / "codes.spice").write_text(code_sources(schedule, vdd))
    (folder / "sampler.spice").write_text(trim_sources(vdd) + core.kit_load()
                                          + sampler_load("ref_d", "clk_div"))
    stop = START + (len(codes) + 0.5) * REFERENCE_PERIOD
    spice.run_with_retry(DECKS / "timing.sp", folder, {
        "start": START, "period": REFERENCE_PERIOD, "stop": stop}, TIMING_STEPS)
    wave = spice.waveforms(folder / "timing.txt")
    time, ref_clk, ref_d = wave["time"], wave["v(ref_clk)"], wave["v(ref_d)"]
    extras = extra_edges(time, ref_clk, ref_d, vdd)
    if extras.size < len(codes):
        raise BenchError(f"{name}: {extras.size} whole cycles for {len(codes)} codes")
    rise, fall = edge_delays(time, ref_clk, ref_d, vdd)
    pairs = cycle_edges(time, ref_clk, vdd)
    # the design's update must leave after ref_d has fallen
    for cycle, (update, _) in enumerate(schedule[1:]):
        ref_d_fall = pairs[cycle][1] + fall[cycle]
        if update < ref_d_fall + CLOCK_TO_OUTPUT / 2:
            raise BenchError(f"{name}: code update at {update:g} s before ref_d fell "
                             f"at {ref_d_fall:g} s")
    start, stop = pairs[0][0], pairs[len(codes) - 1][2]
    return {"extras": extras[:len(codes)], "rise": rise[:len(codes)], "fall": fall[:len(codes)],
            "power": mean_power(time, wave["i(vdtc)"], vdd, start, stop)}


def update_codes():
    """Start at code 0, the named large changes, then two random pairs from a fixed seed."""
    rng = numpy.random.default_rng(SEED)
    pairs = rng.integers(0, CODES, size=(2, 2))
    return [0, 255, 0, 127, 128, 127] + [int(code) for code in pairs.ravel()]


def body():
    env = spice.corner()
    vdd, base = env["vdd"], env["dir"]
    say(f"corner {env['corner']}: vdd {vdd:g} V, {env['temp']:g} C")

    # sweep every code
    say(f"sweep of all {CODES} codes, {COPIES} copies a run, one rising edge each")
    rises = sweep(env, base, range(CODES))
    codes = numpy.arange(CODES)
    rise = numpy.array([rises[code] for code in codes])
    lsb, span, dnl, inl = linearity(codes, rise)
    say(f"sweep: code 0 {rise[0] * 1e12:.2f} ps, code 255 {rise[-1] * 1e12:.2f} ps, "
        f"step {lsb * 1e12:.3f} ps")
    worst = int(numpy.argmax(numpy.abs(dnl)))
    say(f"DNL over all {dnl.size} steps: worst {dnl[worst]:+.3f} LSB from code {worst}, "
        f"smallest step {(1 + dnl.min()) * lsb * 1e12:.3f} ps")
    worst = int(numpy.argmax(numpy.abs(inl)))
    say(f"INL against the endpoint line: worst {inl[worst]:+.3f} LSB at code {worst}")
    write_table(base / "dtc_table.csv", codes, rise)
    say(f"wrote {base / 'dtc_table.csv'}")

    # time the updates at 250 MHz
    sequence = update_codes()
    fall_delay = sweep(env, base, set(sequence), "fall")
    say(f"ref_d falls {min(fall_delay.values()) * 1e12:.1f} to "
        f"{max(fall_delay.values()) * 1e12:.1f} ps after ref_clk falls at the update codes")
    say(f"code updates at 250 MHz with the pfd cell: {sequence}")
    design = run_timing(base, "timing_design", sequence, fall_delay, vdd)
    deviation = 0.0
    for cycle, code in enumerate(sequence):
        say(f"cycle {cycle}: code {code:3d}, rise {design['rise'][cycle] * 1e12:7.2f} ps, "
            f"fall {design['fall'][cycle] * 1e12:6.2f} ps, extra edges {design['extras'][cycle]}")
        deviation = max(deviation, abs(design["rise"][cycle] - rise[code]))
    say(f"timing run against the sweep at the same codes: within {deviation * 1e12:.3f} ps")
    if deviation > HISTORY_TOLERANCE:
        raise BenchError(f"timing run departs {deviation * 1e12:.2f} ps from the sweep at the "
                         "same code (load stand-in or select settling)")
    zero = numpy.array([design["rise"][c] for c, code in enumerate(sequence) if code == 0])
    full = numpy.array([design["rise"][c] for c, code in enumerate(sequence) if code == 255])
    intrinsic = float(zero.mean())
    say(f"setup window: at code 255 ref_d rises {full.max() * 1e12:.1f} ps after ref_clk rises")
    say(f"DTC supply {design['power'] * 1e3:.4f} mW at 250 MHz over the update sequence")

    figure("range_ps", (full.mean() - intrinsic) * 1e12)
    figure("step_ps", lsb * 1e12)
    figure("intrinsic_ps", intrinsic * 1e12)
    figure("dnl_lsb", largest(dnl))
    figure("inl_lsb", largest(inl))
    figure("extra_edges", int(design["extras"].sum()))
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
