"""Sampling flop bench"""

import itertools
import re
import threading
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pfd_cp  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, figure, say  # noqa: E402

DECK = "benches/sampler/decisions.sp"
PERIOD = 4e-9
WARM_EDGE = 0.2e-9
# clk_div's level at the warm-up edge, as a fraction of the supply, for each prior decision
WARM_LEVEL = {"early": 1.0, "late": 0.0}
# Count from one period after the warm-up edge, so that the first decision follows a whole cycle.
FIRST_EDGE = WARM_EDGE + PERIOD
ZERO_CYCLES = 3
CYCLES = 12
# Read early when the logic captures it: on the falling edge of ref_clk, 2 ns after its rising
# edge, which reaches ref_d after the DTC's delay, less a flop setup. 1.0 ns is the DTC's largest
# delay at lock (intrinsic delay plus full span at ss); its tables give 0.60 to 0.68 ns at code 255.
CAPTURE = 2e-9
DTC_DELAY_MAX = 1.0e-9
SETUP = 30e-12
READ = CAPTURE - DTC_DELAY_MAX - SETUP
SKEW_WINDOW = 0.25e-9
# Searches: a bracket and the skews of each round, the first round's spanning the bracket.
# Each ends in a flip 0.0625 ps wide at the centre, 0.25 ps on the seeds and the end codes,
# 0.19 ps between and 0.094 ps next to the centre.
CENTRE_BRACKET = (-8e-12, 8e-12)
CENTRE_COUNTS = (2, 3, 3, 3, 3)
LATE_BRACKET = (-3e-12, 1e-12)
LATE_COUNTS = (5, 3, 3)
SEED_HALF = 3e-12
SEED_COUNTS = (4, 1, 1, 1)
# End codes lie between these steps a code from the centre, wider than any corner's step.
STEP_RANGE = (0.5e-12, 1.5e-12)
END_COUNTS = (5, 3, 3)
# Codes between lie near the line through their measured neighbours.
BETWEEN_HALF = 3e-12
NEIGHBOUR_HALF = 1.5e-12
BETWEEN_COUNTS = (3, 3, 3)
EXTENSIONS = 3
RAIL_FRACTION = 0.2
CENTRE_CODE = 16
TRIM_BITS = 5
TRIM_CODES = (0, 8, 16, 24, 31)
FINE_CODES = (15, 17)
SEEDS = tuple(range(1, 11))
MISMATCH_CELLS = ("sampler_input", "sampler")
WORKERS = 2
RELTOL = 1e-3
STEP = "100p"
STALL = re.compile(r"timestep too small|gmin stepping failed|source stepping failed|singular matrix", re.IGNORECASE)


class Undecided(BenchError):
    """A run whose latch hung near its balance point, or whose solver stalled there."""


def trim_levels(code, vdd):
    """Pin voltages of a trim code, bit 0 first."""
    if not 0 <= code < 1 << TRIM_BITS or int(code) != code:
        raise BenchError(f"trim code {code} is not one of 0 to {(1 << TRIM_BITS) - 1}")
    return [vdd if code >> bit & 1 else 0.0 for bit in range(TRIM_BITS)]


def decisions(wave, vdd, count, first=FIRST_EDGE, strict=True):
    """Pin skew (clk_div minus ref_d) and the decision (True for early) of each counted cycle.

    Each decision is read READ after its reference edge and must sit within RAIL_FRACTION of
    a rail; cycle 0 is the first reference edge after first - PERIOD / 8. Without strict, a
    decision between the rails reads None instead of raising Undecided.
    """
    for name in ("time", "v(early)", "v(ref_d)", "v(clk_div)"):
        if name not in wave:
            raise BenchError(f"waveform lacks {name}")
    if not vdd > 0:
        raise BenchError(f"supply {vdd} is not positive")
    time_axis = wave["time"]
    reference = measure.crossings(time_axis, wave["v(ref_d)"], vdd / 2, "rise")
    reference = reference[reference > first - PERIOD / 8]
    if reference.size < count:
        raise BenchError(f"{reference.size} reference edges, {count} needed")
    reference = reference[:count]
    if reference[-1] + READ > time_axis[-1]:
        raise BenchError("the waveform ends before the last decision settles")
    feedback = measure.crossings(time_axis, wave["v(clk_div)"], vdd / 2, "rise")
    skews = measure.skew(reference, feedback, SKEW_WINDOW)
    levels = numpy.interp(reference + READ, time_axis, wave["v(early)"])
    out = []
    for skew, level in zip(skews, levels):
        if level > (1 - RAIL_FRACTION) * vdd:
            out.append((float(skew), True))
        elif level < RAIL_FRACTION * vdd:
            out.append((float(skew), False))
        elif not strict:
            out.append((float(skew), None))
        else:
            raise Undecided(f"early at {level:.3f} V {READ * 1e9:g} ns after the edge at skew {skew * 1e12:+.2f} ps")
    return out


def flip(points):
    """The two neighbouring skews between which early falls, from (skew, early) points.

    early must be high at every skew below the flip and low at every skew above it; an undecided
    point (early None) is left out.
    """
    points = sorted((skew, state) for skew, state in points if state is not None)
    if len(points) < 2:
        raise BenchError("flip: fewer than two decisions")
    states = [state for _, state in points]
    if not states[0]:
        raise BenchError(f"flip: early is low at the least skew, {points[0][0] * 1e12:+.2f} ps")
    if states[-1]:
        raise BenchError(f"flip: early is high at the largest skew, {points[-1][0] * 1e12:+.2f} ps")
    falls = [index for index in range(len(states) - 1) if states[index] != states[index + 1]]
    if len(falls) != 1:
        raise BenchError(f"flip: early changes {len(falls)} times over the skews, not once")
    return points[falls[0]][0], points[falls[0] + 1][0]


def inner_skews(low, high, count):
    """count skews evenly inside an open interval."""
    if not high > low or count < 1:
        raise BenchError(f"inner skews: empty interval {low:g} to {high:g}")
    return [low + (high - low) * (index + 1) / (count + 1) for index in range(count)]


def offset_search(evaluate, bracket, counts, extensions=EXTENSIONS):
    """Input-referred offset as the midpoint of the flip after a fixed number of rounds.

    evaluate(skews) returns [(pin skew, early)] for the skews set at the sources, early None when
    undecided. The first round spans the bracket with counts[0] skews, its ends among them; while
    every decision is early (or none is) the search goes on past the end by one bracket width at
    the same spacing, at most extensions times. Each later round places counts[i] skews evenly
    inside the last flip, so the last flip is (bracket width) / (counts[0] - 1) /
    prod(counts[i] + 1) wide.
    """
    if not counts or counts[0] < 2 or any(count < 1 for count in counts[1:]):
        raise BenchError(f"offset search: counts {counts} need two first skews and one skew a round")
    width = bracket[1] - bracket[0]
    if not width > 0:
        raise BenchError(f"offset search: empty bracket {bracket[0]:g} to {bracket[1]:g}")
    known = []

    def ask(source):
        found = evaluate(source)
        if len(found) != len(source):
            raise BenchError(f"offset search: {len(found)} decisions for {len(source)} skews")
        known.extend(zip(source, found))

    # first round, then past the end
    ask(list(numpy.linspace(bracket[0], bracket[1], counts[0])))
    for _ in range(extensions):
        decided = sorted((set_skew, state) for set_skew, (_, state) in known if state is not None)
        if decided and all(state for _, state in decided):
            top = decided[-1][0]
            say(f"offset search: early up to {top * 1e12:+.2f} ps, going on above it")
            ask(list(numpy.linspace(top, top + width, counts[0]))[1:])
        elif decided and not any(state for _, state in decided):
            bottom = decided[0][0]
            say(f"offset search: late down to {bottom * 1e12:+.2f} ps, going on below it")
            ask(list(numpy.linspace(bottom - width, bottom, counts[0]))[:-1])
        else:
            break

    # inner rounds
    for count in counts[1:]:
        low, high = flip([(set_skew, state) for set_skew, (_, state) in known])
        ask(inner_skews(low, high, count))
    low, high = flip([(set_skew, state) for set_skew, (_, state) in known])
    pins = {set_skew: pin for set_skew, (pin, _) in known}
    return (pins[low] + pins[high]) / 2


def step_spread(offsets):
    """Smallest and largest step per code between neighbouring measured codes, from {code: offset}."""
    codes = sorted(offsets)
    if len(codes) < 2:
        raise BenchError(f"step spread: needs two codes, got {codes}")
    values = [offsets[code] for code in codes]
    if not all(numpy.isfinite(values)):
        raise BenchError("step spread: non-finite offset")
    steps = [(values[index + 1] - values[index]) / (codes[index + 1] - codes[index])
             for index in range(len(codes) - 1)]
    return min(steps), max(steps)


def hysteresis(after_early, after_late):
    """The band between the thresholds after an early and after a late decision, positive when
    the latch leans to repeat its last decision."""
    if not (numpy.isfinite(after_early) and numpy.isfinite(after_late)):
        raise BenchError("hysteresis: non-finite threshold")
    return after_early - after_late


def trim_step(offsets):
    """Trim span from code 0 to code 31, the step (span / 31) and the count of codes whose offset
    does not rise on the one before, from {code: offset}."""
    codes = sorted(offsets)
    top = (1 << TRIM_BITS) - 1
    if 0 not in offsets or top not in offsets:
        raise BenchError(f"trim step: needs codes 0 and {top}, got {codes}")
    values = [offsets[code] for code in codes]
    if not all(numpy.isfinite(values)):
        raise BenchError("trim step: non-finite offset")
    span = offsets[top] - offsets[0]
    if span <= 0:
        raise BenchError(f"trim step: the offset falls by {-span * 1e12:.2f} ps from code 0 to {top}, "
                         "so the trim delays the wrong input")
    reversals = sum(1 for first, second in zip(values, values[1:]) if second <= first)
    return span, span / top, reversals


def supply_power(wave, vdd, start):
    """Mean power into the sampler's supply pin from a start time to the end of the waveform."""
    if "i(vmeter)" not in {name.lower() for name in wave}:
        raise BenchError("waveform lacks i(Vmeter)")
    current = next(wave[name] for name in wave if name.lower() == "i(vmeter)")
    stop = float(wave["time"][-1])
    return measure.mean_power(wave["time"], current, vdd, start, stop)


class Bench:
    """Runs of the decision deck at one corner."""

    def __init__(self, env, seeds=SEEDS, deck=DECK):
        self.env = env
        self.deck = deck
        self.base = env["dir"] / "sampler"
        self.names = itertools.count(1)
        self.power = None
        self.undecided = 0
        self.stalled = 0
        self.lock = threading.Lock()
        source = Path(env["netlist"]).read_text()
        self.netlists = {0: None}
        for seed in seeds:
            self.netlists[seed] = pfd_cp.mismatch_netlist(source, seed, cells=MISMATCH_CELLS)

    def params(self, code, skews, zero=False, prior="early"):
        """Deck parameters of one run, which ends after the last skew's decision; zero holds the
        auto-zero pin high throughout, otherwise low; the warm-up edge leaves the prior decision
        early or late."""
        if not 1 <= len(skews) <= CYCLES:
            raise BenchError(f"{len(skews)} skews, the deck holds 1 to {CYCLES}")
        vdd = self.env["vdd"]
        if prior not in WARM_LEVEL:
            raise BenchError(f"prior decision {prior!r} is not early or late")
        level = WARM_LEVEL[prior] * vdd
        params = {"twarm": spice.spice_number(WARM_EDGE), "wsource": vdd - level,
                  "dstart": 0.0 if zero else level,
                  "tfirst": spice.spice_number(FIRST_EDGE), "tstep": "1p", "tmax": STEP,
                  "reltol": spice.spice_number(RELTOL), "zsource": 0.0 if zero else vdd,
                  "tstop": spice.spice_number(FIRST_EDGE + (len(skews) - 1) * PERIOD + READ + 0.1e-9)}
        for bit, level in enumerate(trim_levels(code, vdd)):
            params[f"trim{bit}"] = level
        for cycle in range(CYCLES):
            params[f"s{cycle}"] = spice.spice_number(skews[cycle] if cycle < len(skews) else skews[-1])
        return params

    def once(self, seed, code, skews, zero=False, prior="early"):
        """Decisions of one transient whose cycles take the given skews, an undecided one None and
        counted; with zero, both inputs on ref_d."""
        name = f"seed{seed}_code{code}{'_zero' if zero else ''}_{next(self.names)}"
        folder = spice.folder(self.base, name)
        if self.netlists[seed] is not None:
            (folder / "cells.spice").write_text(self.netlists[seed])
        try:
            values = spice.run(self.deck, folder, params=self.params(code, skews, zero, prior))
        except BenchError as error:
            log = folder / (Path(self.deck).stem + ".log")
            if log.is_file() and STALL.search(log.read_text()):
                raise Undecided(f"{name}: solver stalled") from error
            raise
        if spice.need(values, "decision_points") < 20 * len(skews):
            raise BenchError(f"{name}: transient stopped early")
        wave = spice.waveforms(folder / "decisions.dat")
        found = decisions(wave, self.env["vdd"], len(skews), strict=False)
        undecided = sum(1 for _, state in found if state is None)
        if undecided:
            say(f"{name}: {undecided} undecided at {READ * 1e9:g} ns")
            with self.lock:
                self.undecided += undecided
        if seed == 0 and code == CENTRE_CODE and not zero and self.power is None:
            self.power = supply_power(wave, self.env["vdd"], FIRST_EDGE)
        return found

    def run(self, seed, code, skews, prior="early"):
        """Decisions at the given skews, in the given order; the cycles run upward after an early
        warm-up or downward after a late one, so that each decision near the flip follows one of
        the prior state named. A run whose solver stalled is counted and run once more with every
        skew moved by half their spacing.

        The solver stalls when a skew lands within a few femtoseconds of the offset, where the
        latch stays balanced for hundreds of picoseconds.
        """
        order = sorted(range(len(skews)), key=lambda index: skews[index], reverse=prior == "late")
        ordered = [skews[index] for index in order]
        try:
            found = self.once(seed, code, ordered, prior=prior)
        except Undecided as error:
            with self.lock:
                self.stalled += 1
            shift = (max(skews) - min(skews)) / (len(skews) - 1) / 2 if len(skews) > 1 else 0.1e-12
            say(f"seed {seed} code {code}: {error}; moving the skews by {shift * 1e12:.3f} ps")
            found = self.once(seed, code, [skew + shift for skew in ordered], prior=prior)
        out = [None] * len(skews)
        for index, result in zip(order, found):
            out[index] = result
        return out

    def offset(self, seed, code, bracket, counts, prior="early"):
        """Input-referred offset of one seed at one trim code after the prior decision named."""
        zero = offset_search(lambda skews: self.run(seed, code, skews, prior), bracket, counts)
        say(f"seed {seed} code {code} after {prior}: offset {zero * 1e12:+.3f} ps")
        return zero

    def centre(self):
        """Nominal offset at the centre code after an early decision, from the bracket ends inward."""
        return self.offset(0, CENTRE_CODE, CENTRE_BRACKET, CENTRE_COUNTS)

    def late(self, centre):
        """Nominal offset at the centre code after a late decision, just below the early one."""
        bracket = (centre + LATE_BRACKET[0], centre + LATE_BRACKET[1])
        return self.offset(0, CENTRE_CODE, bracket, LATE_COUNTS, prior="late")

    def seeded(self, seed, centre):
        """Offset of one seed at the centre code, around the nominal one."""
        return self.offset(seed, CENTRE_CODE, (centre - SEED_HALF, centre + SEED_HALF), SEED_COUNTS)


def majority(states):
    """True when early wins more than half of the decisions, an undecided one counting as late."""
    if not states:
        raise BenchError("majority: no decisions")
    return sum(1 for state in states if state is True) * 2 > len(states)


def settle_code(early_at, bits=TRIM_BITS):
    """The trim code that the logic's successive approximation settles to: from the top bit
    down, each trial bit is set and dropped again when early wins at that code."""
    code = 0
    for bit in reversed(range(bits)):
        trial = code | 1 << bit
        if not early_at(trial):
            code = trial
    return code


def zero_code(bench, seed=0):
    """The code that the auto-zero settles to, both inputs on ref_d."""
    def early_at(code):
        states = [state for _, state in bench.once(seed, code, [0.0] * ZERO_CYCLES, zero=True)]
        won = majority(states)
        say(f"seed {seed} auto-zero code {code}: early "
            + " ".join({True: "1", False: "0", None: "x"}[state] for state in states))
        return won
    return settle_code(early_at)


def end_bracket(code, centre):
    """Where a nominal offset can lie, from the centre's offset and the range of the step."""
    low, high = sorted(centre + (code - CENTRE_CODE) * step for step in STEP_RANGE)
    return low, high


def between_bracket(code, offsets):
    """Where a nominal offset can lie, from the line through the nearest measured codes on either
    side, {code: offset}: within NEIGHBOUR_HALF a code from the nearer one, at most BETWEEN_HALF."""
    below = [known for known in offsets if known < code]
    above = [known for known in offsets if known > code]
    if not below or not above:
        raise BenchError(f"trim code {code} lies outside the measured codes {sorted(offsets)}")
    low, high = max(below), min(above)
    expected = offsets[low] + (offsets[high] - offsets[low]) * (code - low) / (high - low)
    half = min(BETWEEN_HALF, NEIGHBOUR_HALF * min(code - low, high - code))
    return expected - half, expected + half


def measure_trim(bench, pool, codes=TRIM_CODES, centre=None):
    """Nominal offsets at the trim codes, {code: offset}: the centre code first (unless given),
    then the end codes, then the codes between them."""
    if CENTRE_CODE not in codes:
        raise BenchError(f"trim codes {codes} lack the centre code {CENTRE_CODE}")
    offsets = {CENTRE_CODE: bench.centre() if centre is None else centre}
    top = (1 << TRIM_BITS) - 1
    ends = [code for code in codes if code in (0, top)]
    offsets.update(zip(ends, pool.map(lambda code: bench.offset(0, code, end_bracket(code, offsets[CENTRE_CODE]),
                                                                 END_COUNTS), ends)))
    between = [code for code in codes if code not in offsets]
    brackets = [between_bracket(code, offsets) for code in between]
    offsets.update(zip(between, pool.map(lambda job: bench.offset(0, job[0], job[1], BETWEEN_COUNTS),
                                         zip(between, brackets))))
    return offsets


def body():
    """Offsets of the nominal netlist and the seeds at the centre code, the trim, the hysteresis
    and the auto-zero code."""
    bench = Bench(spice.corner())
    say(f"corner {bench.env['corner']}: code {CENTRE_CODE}, {len(SEEDS)} seeds, trim codes "
        + ", ".join(str(code) for code in TRIM_CODES + FINE_CODES) + f", early read {READ * 1e9:g} ns after ref_d")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        # centre code, beside the auto-zero
        zeroing = pool.submit(zero_code, bench)
        after_early = pool.submit(bench.centre).result()

        # late prior, seeds and trim codes, around the centre
        late = pool.submit(bench.late, after_early)
        seeding = [pool.submit(bench.seeded, seed, after_early) for seed in SEEDS]
        found = measure_trim(bench, pool, TRIM_CODES + FINE_CODES, centre=after_early)
        after_late = late.result()
        seeded = [job.result() for job in seeding]
        zeroed = zeroing.result()
    trims = {code: found[code] for code in TRIM_CODES}
    near = {code: found[code] for code in (CENTRE_CODE,) + FINE_CODES}
    offsets = [after_early] + seeded
    span, step, reversals = trim_step(trims)
    wide_min, wide_max = step_spread(trims)
    near_min, near_max = step_spread(near)
    figure("offset_nominal_ps", after_early * 1e12)
    figure("offset_max_ps", measure.worst(offsets, "max") * 1e12)
    figure("offset_min_ps", measure.worst(offsets, "min") * 1e12)
    figure("hysteresis_ps", hysteresis(after_early, after_late) * 1e12)
    figure("trim_span_ps", span * 1e12)
    figure("trim_step_ps", step * 1e12)
    figure("trim_step_min_ps", min(wide_min, near_min) * 1e12)
    figure("trim_step_max_ps", max(wide_max, near_max) * 1e12)
    figure("trim_reversals", reversals)
    figure("zero_code", zeroed)
    figure("undecided", bench.undecided)
    figure("stalled_runs", bench.stalled)
    if bench.power is None:
        raise BenchError("no nominal run at the centre code gave the power")
    figure("power_uw", bench.power * 1e6)
    say(f"{next(bench.names) - 1} runs")
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
