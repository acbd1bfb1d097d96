"""PFD and charge pump bench"""

import itertools
import math
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, figure, say  # noqa: E402

DECK = "benches/pfd_cp/charge.sp"
PERIOD = 4e-9
FIRST_EDGE = 1e-9
CYCLES = 14
WARM_EDGE = 0.05e-9
SKEW_WINDOW = 0.25e-9
WINDOW = (-0.5e-9, 3.5e-9)
VC_POINTS = (0.25, 0.30, 0.35, 0.40, 0.45)
GAIN_VC_POINTS = (0.25, 0.35, 0.45)
SEEDS = tuple(range(1, 11))
MISMATCH_CELLS = ("pfd", "charge_pump", "cp_buffer", "bias")
PELGROM = 1.2e-3 * 1e-6  # V m
FIN_WIDTH = 0.0705e-6  # m
HALF_BRACKET = 6e-12
SEARCH_LIMIT = 4
FOLLOW_LIMIT = 2e-12
GAIN_OFFSETS = tuple(step * 1e-12 for step in range(-20, 21, 5))
CURRENT_OFFSETS = (-100e-12, -60e-12, 60e-12, 100e-12)
CODE = 18
CODE_BITS = 6
WORKERS = 2
SEARCH_RELTOL = 3e-3
GAIN_RELTOL = 1e-3
SEARCH_STEP = "100p"
GAIN_STEP = "50p"
RETRIES = ((1.5e-3, "100p"), (1e-3, "100p"), (1e-3, "50p"), (5e-4, "30p"))
# Fixed mismatch cases, one at the ss and one at the ff corner
# At ss the corner's process, supply and passives at -40 C, where the source pairs' weak
# inversion turns their threshold offsets into the largest current mismatch; at ff the corner's
# process, supply and -40 C with every resistor and capacitor at +20%, where the reference and
# so the pump's current are lowest. Each runs at the lowest code that the pump law gives from
# 2.5 to 4.5 GHz there (model_gain bench at the case).
CASES = {
    "ss": {"label": "ss at -40 C", "temperature": -40.0, "params": {}, "code": 15, "seed": 1000,
           "per_cell": True, "figure": "case_offset"},
    "ff": {"label": "ff with R and C +20%", "temperature": None, "params": {"rscale": 1.2, "cscale": 1.2},
           "code": 13, "seed": 2, "per_cell": False, "figure": "passives_offset"},
}
# Hold each trial skew four cycles and solve on the mean of the last three
# The first cycle after the warm-up edge or a skew change carries about 0.1 ps more.
CASE_HOLD = 4
CASE_TAIL = 3
# Solve the case at the gain sweep's tolerance: at 3e-3 a held skew's charge scatters by
# 5 aC from cycle to cycle, 0.4 ps at code 15, against 0.4 aC at 1e-3.
CASE_RELTOL = GAIN_RELTOL
CASE_STEP = GAIN_STEP
STALL = re.compile(r"timestep too small|gmin stepping failed|source stepping failed|singular matrix", re.IGNORECASE)

NODESETS = {}
NODESETS_LOCK = threading.Lock()




def sigma_vth(nfin, length):
    """Threshold mismatch sigma in volts for a device of nfin fins and channel length in metres."""
    if nfin <= 0 or length <= 0:
        raise BenchError(f"device size nfin={nfin} l={length} is not positive")
    return PELGROM / math.sqrt(nfin * FIN_WIDTH * length)


def mismatch_netlist(text, seed, cells=MISMATCH_CELLS, per_cell=False):
    """The cell netlist with a delvtrand offset on every device of the named cells.

    One generator seeded with seed draws for every device in netlist order; with per_cell, the
    k-th of the named cells draws from its own generator, seeded with seed + k.
    """
    generator = numpy.random.default_rng(seed)
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = set()
    current = None
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1].lower() if len(words) > 1 else None
            if current in cells:
                found.add(current)
                if per_cell:
                    generator = numpy.random.default_rng(seed + list(cells).index(current))
        elif words and words[0].lower() == ".ends":
            current = None
        elif current in cells and words and words[0][0] in "Nn":
            body, _, comment = line.partition("$")
            sizes = dict(word.lower().split("=", 1) for word in body.split() if "=" in word)
            if "nfin" not in sizes or "l" not in sizes:
                raise BenchError(f"{current}: device line without nfin and l: {line.strip()}")
            if "delvtrand" in sizes:
                raise BenchError(f"{current}: device already carries delvtrand: {line.strip()}")
            offset = generator.normal(0.0, sigma_vth(spice.spice_value(sizes["nfin"]), spice.spice_value(sizes["l"])))
            line = f"{body.rstrip()} delvtrand={offset:.6e}" + (f" ${comment}" if comment else "")
        out.append(line)
    missing = [cell for cell in cells if cell not in found]
    if missing:
        raise BenchError("netlist lacks cell " + ", ".join(missing))
    return "\n".join(out) + "\n"


def held(skews, hold):
    """Cycle skews with each trial skew held for a number of cycles."""
    if hold < 1 or int(hold) != hold:
        raise BenchError(f"hold {hold} is not a whole number of cycles")
    return [skew for skew in skews for _ in range(hold)]


def settled(points, hold, tail):
    """One (skew, charge) point a trial: the mean of the last tail cycles of each hold cycles."""
    if not 1 <= tail <= hold:
        raise BenchError(f"tail {tail} is not 1 to the hold of {hold} cycles")
    if not points or len(points) % hold:
        raise BenchError(f"{len(points)} cycles are not whole holds of {hold}")
    out = []
    for start in range(0, len(points), hold):
        skews, charges = zip(*points[start + hold - tail:start + hold])
        if max(skews) - min(skews) > 0.1e-12:
            raise BenchError(f"held skews differ: {[skew * 1e12 for skew in skews]} ps")
        out.append((float(numpy.mean(skews)), float(numpy.mean(charges))))
    return out


def operating_deck(text):
    """The charge deck cut to an operating point that prints every node."""
    start = text.find("\n.tran ")
    if start < 0:
        raise BenchError("charge deck has no .tran line")
    return text[:start + 1] + ".control\nop\nprint all\n.endc\n.end\n"


def nodeset_lines(values):
    """A .nodeset line for each node voltage of a printed operating point."""
    lines = [f".nodeset v({name})={value:.6g}" for name, value in sorted(values.items())
             if "#" not in name and name not in ("vdd", "vss")]
    if not lines:
        raise BenchError("the operating point printed no node voltage")
    return "* nominal operating point\n" + "\n".join(lines) + "\n"


def nearest_sample(time_axis, instant):
    """The simulated time point nearest an instant.

    Integrate the meter current between simulated points only: the trapezoidal rule leaves an
    alternating error on capacitor currents, which cancels between points but not in a
    fraction of a step.
    """
    return float(time_axis[numpy.argmin(numpy.abs(numpy.asarray(time_axis) - instant))])


def cycle_charges(wave, vdd, cycles, first=FIRST_EDGE):
    """Input skew (clk_div minus ref_d) and net charge into the filter of each listed cycle.

    Cycle 0 is the first reference edge after first - PERIOD / 8, which skips the warm-up edges.
    """
    for name in ("time", "i(Vmeter)", "v(ref_d)", "v(clk_div)"):
        if name not in wave:
            raise BenchError(f"waveform lacks {name}")
    time_axis = wave["time"]
    reference = measure.crossings(time_axis, wave["v(ref_d)"], vdd / 2, "rise")
    reference = reference[reference > first - PERIOD / 8]
    feedback = measure.crossings(time_axis, wave["v(clk_div)"], vdd / 2, "rise")
    out = []
    for cycle in cycles:
        if cycle >= reference.size:
            raise BenchError(f"cycle {cycle} has no reference edge")
        edge = reference[cycle]
        skew = measure.skew([edge], feedback, SKEW_WINDOW)[0]
        start, stop = (nearest_sample(time_axis, edge + offset) for offset in WINDOW)
        charge = measure.charge(time_axis, wave["i(Vmeter)"], start, stop)
        out.append((float(skew), float(charge)))
    return out


def secant_zero(first, second):
    """Skew at which the line through two (skew, charge) points carries no charge."""
    (s1, q1), (s2, q2) = first, second
    if s1 == s2 or q1 == q2:
        raise BenchError("secant: the two points give no slope")
    if (q2 - q1) / (s2 - s1) >= 0:
        raise BenchError("secant: charge rises with skew, so up and down are swapped")
    return s1 - q1 * (s2 - s1) / (q2 - q1)


def bracketed_zero(points):
    """Zero of the charge between the two nearest points of opposite sign, or None if not bracketed."""
    points = sorted(points)
    for first, second in zip(points, points[1:]):
        if first[1] == 0:
            return first[0]
        if first[1] * second[1] < 0:
            return secant_zero(first, second)
    if points and points[-1][1] == 0:
        return points[-1][0]
    return None


def bracket_slope(points):
    """Charge per skew of the two nearest points of opposite sign, or None if not bracketed."""
    points = sorted(points)
    for (s1, q1), (s2, q2) in zip(points, points[1:]):
        if q1 * q2 <= 0 and q1 != q2:
            return (q2 - q1) / (s2 - s1)
    return None


def slope_zero(point, slope):
    """Zero-charge skew one step from a (skew, charge) point along a known slope."""
    if slope is None or not math.isfinite(slope) or slope >= 0:
        raise BenchError(f"slope step: slope {slope} is not a falling charge")
    skew, charge = point
    return skew - charge / slope


def offset_search(evaluate, centre, half=HALF_BRACKET, limit=SEARCH_LIMIT):
    """Zero-charge skew by secant steps, each run a bracket of two skews about the last estimate.

    evaluate(skews) returns [(skew, charge)] measured at those skews.
    """
    points = []
    for _ in range(limit):
        points += evaluate([centre - half, centre + half])
        zero = bracketed_zero(points)
        if zero is not None:
            return zero
        near = sorted(points, key=lambda point: abs(point[1]))[:2]
        centre = secant_zero(*sorted(near))
    raise BenchError(f"offset search found no sign change in {limit} runs: {points}")


def incremental_gain_error(points, current):
    """Largest departure in percent of -dQ/dt between neighbouring skews from the pump current."""
    if current <= 0 or not math.isfinite(current):
        raise BenchError(f"pump current {current} is not positive")
    points = sorted(points)
    if len(points) < 2:
        raise BenchError("gain: fewer than two skews")
    errors = []
    for (s1, q1), (s2, q2) in zip(points, points[1:]):
        if s2 - s1 < 0.5e-12:
            raise BenchError("gain: skews closer than 0.5 ps")
        errors.append(abs(-(q2 - q1) / (s2 - s1) / current - 1) * 100)
    return measure.worst(errors, "max")


def pump_current(points, lock):
    """Mean of the sink (up) and source (down) currents from the slopes at large skews."""
    early = sorted(point for point in points if point[0] < lock - 40e-12)
    late = sorted(point for point in points if point[0] > lock + 40e-12)
    if len(early) < 2 or len(late) < 2:
        raise BenchError("pump current: needs two skews beyond 40 ps on each side")
    source = -(early[-1][1] - early[0][1]) / (early[-1][0] - early[0][0])
    sink = -(late[-1][1] - late[0][1]) / (late[-1][0] - late[0][0])
    if source <= 0 or sink <= 0:
        raise BenchError(f"pump current: wrong sign, source {source:g} A, sink {sink:g} A")
    return (source + sink) / 2, source, sink


def switch_intervals(time_axis, on, off, level=0.0):
    """Intervals where one drive exceeds its complement, which is when a steering pair conducts to vc."""
    difference = numpy.asarray(on) - numpy.asarray(off)
    starts = measure.crossings(time_axis, difference, level, "rise")
    ends = measure.crossings(time_axis, difference, level, "fall")
    out = []
    for start in starts:
        later = ends[ends > start]
        if later.size:
            out.append((start, later[0]))
    return out


def reset_width(wave, edge):
    """Time that both pump sides conduct to vc after a reference edge (the reset overlap)."""
    for name in ("v(up)", "v(upb)", "v(dn)", "v(dnb)"):
        if name not in wave:
            raise BenchError(f"waveform lacks {name}")
    up = [pulse for pulse in switch_intervals(wave["time"], wave["v(up)"], wave["v(upb)"])
          if abs(pulse[0] - edge) < PERIOD / 4]
    down = [pulse for pulse in switch_intervals(wave["time"], wave["v(dn)"], wave["v(dnb)"])
            if abs(pulse[0] - edge) < PERIOD / 4]
    if not up or not down:
        raise BenchError("reset: no up or down pulse at the lock point")
    overlap = min(up[0][1], down[0][1]) - max(up[0][0], down[0][0])
    if overlap <= 0:
        raise BenchError("reset: up and down pulses do not overlap")
    return overlap


class Bench:
    """Runs of the charge deck at one corner, at its own temperature and passives or at others
    with its process and supply kept.

    Each run holds a trial skew for hold cycles and takes the mean charge of the last tail of
    them; draws names extra mismatch netlists beside the seeds'.
    """

    def __init__(self, env, name="pfd_cp", seeds=SEEDS, deck=DECK, temperature=None, passives=None, code=CODE,
                 hold=1, tail=1, reltol=SEARCH_RELTOL, step=SEARCH_STEP, draws=None):
        self.env = env
        self.deck = deck
        self.temperature = temperature
        self.passives = dict(passives or {})
        self.code = code
        self.hold = hold
        self.tail = tail
        self.reltol = reltol
        self.step = step
        self.base = self.env["dir"] / name
        self.netlists = {}
        self.names = itertools.count(1)
        self.slopes = {}
        source = Path(self.env["netlist"]).read_text()
        self.netlists[0] = None
        for seed in seeds:
            self.netlists[seed] = mismatch_netlist(source, seed)
        self.netlists.update(draws or {})

    def folder(self, name):
        """A fresh run folder, its header at the bench's temperature and passives."""
        folder = spice.folder(self.base, name)
        if self.temperature is not None:
            spice.header_at(folder, self.temperature)
        if self.passives:
            spice.header_with(folder, self.passives)
        return folder

    def nodeset(self):
        """Node voltages of the nominal operating point at the middle Vc point, run once a corner.

        Every run starts its operating point from them, which spares the gmin stepping that
        took most of a second a run.
        """
        key = (self.env["header"], self.env["netlist"], str(self.deck), self.temperature,
               tuple(sorted(self.passives.items())), self.code)
        with NODESETS_LOCK:
            if key not in NODESETS:
                folder = self.folder("operating")
                (folder / "nodeset.spice").write_text("* none\n")
                deck = self.base / "operating.sp"
                deck.write_text(operating_deck((spice.ROOT / self.deck).read_text()))
                middle = VC_POINTS[len(VC_POINTS) // 2]
                values = spice.run(deck, folder, params=self.params(middle, [], SEARCH_RELTOL, SEARCH_STEP))
                NODESETS[key] = nodeset_lines(values)
                say(f"operating point: {len(NODESETS[key].splitlines()) - 1} nodes")
            return NODESETS[key]

    def params(self, vc, skews, tolerance, step):
        """Deck parameters of one run."""
        params = {"vc_test": vc, **core.bits("icp", self.code, CODE_BITS), "twarm": spice.spice_number(WARM_EDGE),
                  "tfirst": spice.spice_number(FIRST_EDGE), "tstep": "1p", "tmax": step,
                  "reltol": spice.spice_number(tolerance),
                  "tstop": spice.spice_number(FIRST_EDGE + (max(len(skews), 1) - 1) * PERIOD + WINDOW[1] + 0.1e-9)}
        for cycle in range(CYCLES):
            params[f"s{cycle}"] = spice.spice_number(skews[cycle] if cycle < len(skews) else 0.0)
        return params

    def run(self, seed, vc, skews, reltol=None, step=None):
        """Charges of one transient whose trials take the given skews, each held for the bench's
        hold cycles, at the bench's own tolerance and step unless given.

        A run that stalls on a time step or an operating point is retried with the next solver
        setting in RETRIES; the last failure stands.
        """
        reltol = self.reltol if reltol is None else reltol
        step = self.step if step is None else step
        trials = len(skews)
        skews = held(skews, self.hold)
        if len(skews) > CYCLES:
            raise BenchError(f"{len(skews)} cycles exceed the deck's {CYCLES}")
        settings = [(reltol, step)]
        settings += [setting for setting in RETRIES if setting[0] <= reltol and setting not in settings]
        for attempt, (tolerance, step) in enumerate(settings):
            number = next(self.names)
            name = f"seed{seed}_vc{int(round(vc * 1000))}_{number}"
            folder = self.folder(name)
            if self.netlists[seed] is not None:
                (folder / "cells.spice").write_text(self.netlists[seed])
            (folder / "nodeset.spice").write_text(self.nodeset())
            try:
                values = spice.run(self.deck, folder, params=self.params(vc, skews, tolerance, step))
            except BenchError as error:
                log = folder / (Path(self.deck).stem + ".log")
                text = log.read_text() if log.is_file() else ""
                if attempt + 1 < len(settings) and STALL.search(text):
                    say(f"{name}: solver stalled, retrying with reltol {settings[attempt + 1][0]:g}, "
                        f"tmax {settings[attempt + 1][1]}")
                    continue
                raise error
            if spice.need(values, "charge_points") < 10 * len(skews):
                raise BenchError(f"{name}: transient stopped early")
            wave = spice.waveforms(folder / "charge.dat")
            points = settled(cycle_charges(wave, self.env["vdd"], range(len(skews))), self.hold, self.tail)
            if len(points) != trials:
                raise BenchError(f"{name}: {len(points)} trials read, {trials} run")
            return wave, points
        raise BenchError("no solver setting left")

    def offset(self, seed, vc, centre):
        """Static offset at one seed and Vc point.

        After the seed's first bracket, one cycle at the last offset and a step along that
        bracket's slope stand for a new bracket while the step stays within FOLLOW_LIMIT.
        """
        points = []

        def evaluate(skews):
            found = self.run(seed, vc, skews)[1]
            points.extend(found)
            return found

        zero = None
        if self.slopes.get(seed) is not None:
            point = evaluate([centre])[0]
            estimate = slope_zero(point, self.slopes[seed])
            if abs(estimate - point[0]) <= FOLLOW_LIMIT:
                zero = estimate
            centre = estimate
        if zero is None:
            zero = offset_search(evaluate, centre)
            self.slopes[seed] = bracket_slope(points)
        say(f"seed {seed} Vc {vc:.2f} V: offset {zero * 1e12:+.2f} ps")
        return zero

    def sweep(self, seed):
        """Offsets of one seed over the Vc points, each search started on the line through the
        previous two points' offsets."""
        out = {}
        zeros = [0.0]
        for vc in VC_POINTS:
            centre = 2 * zeros[-1] - zeros[-2] if len(zeros) > 2 else zeros[-1]
            zeros.append(self.offset(seed, vc, centre))
            out[vc] = zeros[-1]
        return out

    def gain(self, vc, lock, current=None):
        """Gain error, pump current and reset width about the lock point at one Vc.

        A bench that has measured the pump's static current passes it, and the sweep then
        leaves out the large skews that would measure it again.
        """
        offsets = GAIN_OFFSETS if current else GAIN_OFFSETS + CURRENT_OFFSETS
        wave, points = self.run(0, vc, [lock + offset for offset in offsets], reltol=GAIN_RELTOL,
                                step=GAIN_STEP)
        if current:
            label = f"static current {current * 1e6:.2f} uA"
        else:
            current, source, sink = pump_current(points, lock)
            label = f"source {source * 1e6:.2f} uA, sink {sink * 1e6:.2f} uA"
        near = [point for point in points if abs(point[0] - lock) <= 20.5e-12]
        error = incremental_gain_error(near, current)
        reference = measure.crossings(wave["time"], wave["v(ref_d)"], self.env["vdd"] / 2, "rise")
        reference = reference[reference > FIRST_EDGE - PERIOD / 8]
        width = reset_width(wave, reference[len(GAIN_OFFSETS) // 2])
        say(f"Vc {vc:.2f} V: {label}, gain error {error:.2f}%, reset {width * 1e12:.1f} ps")
        return error, current, width


def case_bench(env, case):
    """A fixed mismatch case: the corner's process and supply at the case's temperature and
    passives, the case's pump code and draw, solved on settled cycles."""
    text = Path(env["netlist"]).read_text()
    draw = mismatch_netlist(text, case["seed"], per_cell=case["per_cell"])
    return Bench(env, name="pfd_cp_case", seeds=(), temperature=case["temperature"], passives=case["params"],
                 code=case["code"], hold=CASE_HOLD, tail=CASE_TAIL, reltol=CASE_RELTOL, step=CASE_STEP,
                 draws={"case": draw})


def body():
    """Offsets over Vc and seeds, then gain, current and reset about the nominal lock point; at
    a corner with a fixed mismatch case, that case as well."""
    env = spice.corner()
    bench = Bench(env)
    say(f"corner {bench.env['corner']}: code {CODE}, Vc {VC_POINTS[0]} to {VC_POINTS[-1]} V, "
        f"{len(SEEDS)} seeds")
    fixed = CASES.get(env["corner"])
    case = case_bench(env, fixed) if fixed else None
    if case:
        draw = "a cell" if fixed["per_cell"] else "over every cell, as the bench's seed"
        say(f"fixed case: {fixed['label']}, code {fixed['code']}, draws from seed {fixed['seed']} {draw}, "
            f"skews held {CASE_HOLD} cycles")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        case_sweep = pool.submit(case.sweep, "case") if case else None
        sweeps = dict(zip((0,) + SEEDS, pool.map(bench.sweep, (0,) + SEEDS)))
        gains = list(pool.map(lambda vc: bench.gain(vc, sweeps[0][vc]), GAIN_VC_POINTS))
        case_offsets = list(case_sweep.result().values()) if case_sweep else []
    offsets = [offset for sweep in sweeps.values() for offset in sweep.values()]
    middle = GAIN_VC_POINTS.index(0.35)
    figure("offset_max_ps", measure.worst(offsets, "max") * 1e12)
    figure("offset_min_ps", measure.worst(offsets, "min") * 1e12)
    figure("gain_error_pct", measure.worst([gain[0] for gain in gains], "max"))
    figure("icp_ua", gains[middle][1] * 1e6)
    figure("reset_ps", gains[middle][2] * 1e12)
    if case:
        figure(f"{fixed['figure']}_max_ps", measure.worst(case_offsets, "max") * 1e12)
        figure(f"{fixed['figure']}_min_ps", measure.worst(case_offsets, "min") * 1e12)
        say(f"fixed case: {next(case.names) - 1} runs")
    say(f"{next(bench.names) - 1} runs")
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
