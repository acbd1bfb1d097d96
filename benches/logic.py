"""Logic bench around the model"""

import os
import sys
from pathlib import Path

from spice import BenchError, cpu_minutes, figure, main, say

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import runner  # noqa: E402
from runner import (CAL_FAIL, CTRL, DTC, EN, FCW, FMON, HOP, ICP, LMS_EN, LOCK_LIMIT, LOCKED, LOL,  # noqa: E402
                    MON_EN, OFFSET, SEARCH_FAIL, SLIP, STATUS, ModelError)

SYNTHETIC = ROOT / "tests/cases/model_params_synthetic.txt"
PUMP_OFFSET = 8e-12
PLANTED_OFFSET = 6e-12
DWELL_CYCLES = 25000           # 100 us
LEARN_CYCLES = 20000
HOP_LIMIT_US = 4.0
GAIN_TOLERANCE = 0.02
SMALL_DTC_SCALE = 0.45         # true gain about 285, past the 8-bit gain
SEARCH_END_CYCLES = range(447, 455)   # the search from 16.2 to 10.0 ends 450 to 451 cycles after its HOP write
STOP_LEAD_CYCLES = 2
MONITOR_RESET = (10, 1)        # FMON's W and TOL after reset
MONITOR_SHORT = (6, 1)
MONITOR_HELD = (8, 2)
HELD_BAND_STEPS = 3            # about 25% from the search's band
HELD_EDGES_TOLERANCE = 2       # a window's edges against the ring's mean rate
SLIP_WINDOW_CYCLES = 64        # a slip sets LOL and SLIP within one lock window
SLIP_RUN_CYCLES = 400          # a 0.5% offset slips once in 200 cycles
GATE_AFTER_LOL_CYCLES = 2
FREQUENCY_OFFSET = 0.005
OFFSET_TOLERANCE = 0.0005      # the kick's offset against the one asked for
TEST_KICK = 20e-15             # about 0.05% of the frequency on the synthetic set
RELAX_CYCLES = 30              # the filter's R1 C1 C2 time constant is 2.5 cycles
MID_TRIM = 16
ZERO_CYCLES = 13 * 65 + 2      # five search and eight mean windows of 65 cycles, and the two edges around them
ROUNDING_STEPS = (0.5, 1.5)    # planted offsets in trim steps, clear of the synthetic set's own 0.2 ps skew
ROUNDING_TOLERANCE = 1.0       # each mean of a two-code dither within half a step of its threshold


class CaseFailure(Exception):
    """A check of the logic that did not hold."""


def check(condition, message):
    if not condition:
        raise CaseFailure(message)


def fcw(n, f):
    return f"write {FCW} {(n << 16) | f}"


def variant(folder, name, pump_offset=0.0, dtc_scale=1.0, sampler_offset=None):
    """The synthetic block set with the pump's or the sampler's offset moved or the DTC step scaled.

    A pump record is temperature, Vc, skew and charge; each table of one temperature and Vc moves alone.
    """
    rows = [line.split() for line in SYNTHETIC.read_text().splitlines()]
    pump = {}
    for fields in rows:
        if fields[:1] == ["pump"]:
            pump.setdefault((fields[1], fields[2]), []).append((float(fields[3]), float(fields[4])))
    intrinsic = {fields[1]: float(fields[3]) for fields in rows if fields[:1] == ["dtc"] and fields[2] == "0"}
    lines = []
    for fields in rows:
        if fields[:1] == ["pump"]:
            fields[4] = f"{shifted(sorted(pump[fields[1], fields[2]]), float(fields[3]) - pump_offset):.6e}"
        elif fields[:1] == ["dtc"]:
            start = intrinsic[fields[1]]
            fields[3] = f"{start + (float(fields[3]) - start) * dtc_scale:.6e}"
        elif fields[:1] == ["sampler_offset"] and sampler_offset is not None:
            fields[1] = f"{sampler_offset:.6e}"
        lines.append(" ".join(fields))
    path = folder / f"{name}.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def shifted(points, skew):
    """Charge of the table at a skew, straight beyond its ends."""
    for (s0, q0), (s1, q1) in zip(points, points[1:]):
        if skew <= s1 or (s1, q1) == points[-1]:
            if skew >= s0 or (s0, q0) == points[0]:
                return q0 + (q1 - q0) * (skew - s0) / (s1 - s0)
    raise CaseFailure("pump table has fewer than two points")


def status(run, index):
    """One STATUS read of a run."""
    values = [value for address, value, _, _ in run.reads if address == STATUS]
    return values[index]


def gains(run):
    return [value & 0xFF for address, value, _, _ in run.reads if address == DTC]


def offset_field(value):
    """TRIM, the signed offset in trim steps and VALID of an OFFSET read."""
    steps = (value >> 8) & 0xFF
    return value & 0x1F, steps - 256 if steps & 0x80 else steps, (value >> 16) & 1


def zero_fields(value):
    """ZEROED and ZERO, the sampler's own code in half steps, of an OFFSET read."""
    if not isinstance(value, int) or not 0 <= value < 1 << 32 or value >> 24:
        raise CaseFailure(f"OFFSET read {value!r} is not a word of 24 bits")
    return (value >> 17) & 1, (value >> 18) & 0x3F


def high_spans(run, name):
    """(rise, fall) times of each high span of a traced pin; a span still high at the end falls at None."""
    spans, rise = [], None
    for time, pin, level in run.traces:
        if pin != name:
            continue
        if level and rise is None:
            rise = time
        elif not level and rise is not None:
            spans.append((rise, time))
            rise = None
    if rise is not None:
        spans.append((rise, None))
    return spans


def overlap(first, second):
    """Whether any span of one list meets any span of the other."""
    end = float("inf")
    return any(a < (d if d is not None else end) and c < (b if b is not None else end)
               for a, b in first for c, d in second)


def hop_settle_us(run, target, written):
    """Settling to 100 ppm after a HOP write, from the run's record."""
    table = runner.records(run)
    n, f = target
    return runner.settle_time(table[:, 1], table[:, 3], (n + f / 65536) * runner.REFERENCE_HZ, written) * 1e6


def level_at(run, name, time):
    """Level of a traced pin at a time, from its last trace at or before it."""
    levels = [level for when, pin, level in run.traces if pin == name and when <= time]
    if not levels:
        raise CaseFailure(f"{name} has no trace by {time * 1e9:.3f} ns")
    return levels[-1]


def nearest_band(path, target_hz):
    """The band whose ring runs nearest a target at vmid and the file's own temperature."""
    rows = [line.split() for line in path.read_text().splitlines()]
    temperatures = [float(fields[1]) for fields in rows if fields[:1] == ["temp"]]
    if len(temperatures) != 1:
        raise CaseFailure(f"{path.name} holds {len(temperatures)} temp records, not one")
    single = {"temp": temperatures[0]}
    # vmid records are (temperature, value); take the one at the file's own temperature
    levels = [float(fields[2]) for fields in rows
              if fields[:1] == ["vmid"] and len(fields) == 3 and float(fields[1]) == single["temp"]]
    if len(levels) != 1:
        raise CaseFailure(f"{path.name} holds {len(levels)} vmid records at {single['temp']:g} C, not one")
    single["vmid"] = levels[0]
    found = {int(fields[2]): float(fields[4]) for fields in rows
             if fields[:1] == ["ring"] and float(fields[1]) == single["temp"] and float(fields[3]) == single["vmid"]}
    if sorted(found) != list(range(16)):
        raise CaseFailure(f"{path.name} holds the ring at vmid for bands {sorted(found)}, not 0 to 15")
    return min(found, key=lambda band: abs(found[band] / target_hz - 1))


def closed_band_changes(run, after):
    """Times of the band changes after a time at which preset was low."""
    bands = [time for time, pin, _ in run.traces if pin == "band" and time > after]
    if not bands:
        raise CaseFailure(f"no band changed after {after * 1e9:.3f} ns")
    return [time for time in bands if level_at(run, "preset", time) == 0]


def monitor_fields(value):
    """COUNT, W, LOW, HIGH, VALID and TOL of an FMON read."""
    if not isinstance(value, int) or not 0 <= value < 1 << 32:
        raise CaseFailure(f"FMON read {value!r} is not a 32-bit word")
    if value & (1 << 23):
        raise CaseFailure(f"FMON read {value:#x} sets bit 23, which holds no field")
    fields = {"count": value & 0xFFFF, "width": (value >> 16) & 0xF, "low": (value >> 20) & 1,
              "high": (value >> 21) & 1, "valid": (value >> 22) & 1, "tolerance": value >> 24}
    if fields["low"] and fields["high"]:
        raise CaseFailure(f"FMON read {value:#x} is both LOW and HIGH")
    return fields


def monitor_word(width, tolerance):
    """An FMON write of W and TOL."""
    if not 0 <= width <= 15 or not 0 <= tolerance <= 255:
        raise CaseFailure(f"FMON has no W {width} or TOL {tolerance}")
    return (tolerance << 24) | (width << 16)


def monitor_reads(run):
    """The fields of every FMON read of a run, in order."""
    found = [monitor_fields(value) for address, value, _, _ in run.reads if address == FMON]
    if not found:
        raise CaseFailure("the run read no FMON")
    return found


def expected_edges(vco_hz, ratio, width):
    """clk_div edges in 2^W reference cycles at a VCO rate and a mean divide ratio."""
    if not vco_hz > 0 or not ratio > 0:
        raise CaseFailure(f"no edge count at {vco_hz} Hz and ratio {ratio}")
    return (1 << width) * vco_hz / (ratio * runner.REFERENCE_HZ)


def mean_frequency(early, late):
    """The ring's mean frequency between two probes."""
    if not late["time"] > early["time"]:
        raise CaseFailure("the probes are out of order")
    return (late["phase"] - early["phase"]) / (late["time"] - early["time"])


def gate_lead_cycles(run, written):
    """Reference cycles from the fall of clk_gate to the fall of en, both after a write."""
    gate = run.first("clk_gate", 0, written)
    en = run.first("en", 0, written)
    if gate is None or en is None:
        raise CaseFailure(f"{'clk_gate' if gate is None else 'en'} did not fall after the write")
    return (en - gate) * runner.REFERENCE_HZ


def sticky_rise(run, name, after):
    """Time of the first rise of a sticky bit's trace after a time; the bit must be low until then."""
    before = [level for time, pin, level in run.traces if pin == name and time < after]
    if before and before[-1]:
        raise CaseFailure(f"{name} was already set at {after * 1e9:.3f} ns")
    rise = run.first(name, 1, after)
    if rise is None:
        raise CaseFailure(f"{name} did not rise after {after * 1e9:.3f} ns")
    return rise


def slip_response(run, after):
    """The first slip after a time, its step in edges, and the reference cycles from it to the rises of LOL
    and SLIP."""
    slips = [(time, step) for time, step in run.slips if time >= after]
    if not slips:
        raise CaseFailure(f"the edge count did not slip after {after * 1e9:.3f} ns")
    time, step = slips[0]
    delays = {name: (sticky_rise(run, name, after) - time) * runner.REFERENCE_HZ for name in ("lol", "slip")}
    return time, step, delays


def gate_after_lol(run, after):
    """Reference cycles from the rise of LOL to the fall of clk_gate, both after a time."""
    lol = sticky_rise(run, "lol", after)
    gate = run.first("clk_gate", 0, after)
    if gate is None:
        raise CaseFailure(f"clk_gate did not fall after {after * 1e9:.3f} ns")
    return (gate - lol) * runner.REFERENCE_HZ


def kick_for(early, late, test_kick, offset):
    """The filter kick that moves the frequency by a fraction, from two probes around a test kick."""
    moved = late["frequency"] - early["frequency"]
    if not test_kick or not moved or not early["frequency"] > 0:
        raise CaseFailure(f"no gain from a {test_kick * 1e15:g} fC kick")
    return offset * early["frequency"] * test_kick / moved


def check_slip(name, step, delays, wanted):
    """Misses of one slip case: the step's sign and LOL and SLIP within one window."""
    say(f"  {name}: slip of {step:+d} edge, LOL {delays['lol']:.1f} and SLIP {delays['slip']:.1f} reference "
        f"cycles after it")
    misses = []
    if step != wanted:
        misses.append(f"{name}: the count moved by {step:+d}, not {wanted:+d}")
    for bit, cycles in delays.items():
        if not 0 <= cycles <= SLIP_WINDOW_CYCLES:
            misses.append(f"{name}: {bit.upper()} rose {cycles:.1f} cycles after the slip")
    return misses


# cases

def finding_1(folder):
    """Pump offset of +8 and -8 ps at 18.0 and 16.2: LOCKED rises and LOL stays low."""
    for offset in (PUMP_OFFSET, -PUMP_OFFSET):
        params = variant(folder, f"pump_{offset * 1e12:+.0f}ps", pump_offset=offset)
        script = runner.start(18, 0) + ["run 5000", f"read {STATUS}", fcw(16, 13107),
                                        f"write {CTRL} {EN | HOP | LMS_EN}", *runner.relock(),
                                        "run 5000", f"read {STATUS}", "finish"]
        run = runner.simulate(folder, params, script, f"finding_1_{offset * 1e12:+.0f}ps")
        for index, word in ((0, "18.0"), (2, "16.2")):
            check(run.waits[index][0] == "until", f"offset {offset * 1e12:+.0f} ps, {word}: LOCKED never rose")
            value = status(run, index // 2)
            check(value & LOCKED and not value & LOL,
                  f"offset {offset * 1e12:+.0f} ps, {word}: STATUS {value:#x} after 20 us")


def finding_2(folder):
    """A 100 us dwell at 18.0 keeps G and CAL_FAIL, and the hop to 16.2 meets 4 us."""
    script = runner.start(18, 0) + [f"read {DTC}", f"run {DWELL_CYCLES}", f"read {DTC}", f"read {STATUS}",
                                    "record RECORD", fcw(16, 13107), f"write {CTRL} {EN | HOP | LMS_EN}",
                                    *runner.relock(), f"read {STATUS}", "run 2000",
                                    "record off", "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, "finding_2")
    run.waited(0)
    before, after = gains(run)
    check(abs(after - before) <= 1, f"G moved from {before} to {after} in the dwell")
    for index in range(2):
        check(not status(run, index) & CAL_FAIL, f"CAL_FAIL set, STATUS {status(run, index):#x}")
    written = [time for address, value, time in run.writes if address == CTRL and value & HOP]
    settle = hop_settle_us(run, (16, 13107), written[0])
    say(f"  G {before} then {after}, hop settles in {settle:.3f} us")
    check(settle <= HOP_LIMIT_US, f"hop took {settle:.3f} us")


def finding_3(folder):
    """At F = 0.5 and 0.2 G converges within 2% of the model's true gain."""
    for n, f in ((16, 32768), (16, 13107)):
        script = runner.start(n, f) + [f"run {LEARN_CYCLES}", f"read {DTC}", "probe", f"read {STATUS}", "finish"]
        run = runner.simulate(folder, SYNTHETIC, script, f"finding_3_{f}")
        run.waited(0)
        gain, true_gain = gains(run)[0], run.probes[0]["true_gain"]
        say(f"  F = {f / 65536:.3f}: G {gain} against {true_gain:.2f}, STATUS {status(run, 0):#x}")
        check(abs(gain / true_gain - 1) <= GAIN_TOLERANCE, f"F = {f / 65536:.3f}: G {gain}, true {true_gain:.2f}")


def finding_7(folder):
    """A planted pump offset of +6 ps reads in OFFSET within one trim step, a planted sampler offset of +6 ps
    reads 0 within one step after the auto-zero, and G converges."""
    step = trim_step(SYNTHETIC)
    cases = (("pump", {"pump_offset": PLANTED_OFFSET}, PLANTED_OFFSET / step),
             ("sampler", {"sampler_offset": PLANTED_OFFSET}, 0.0))
    for (name, change, expected), (n, f) in zip(cases, ((16, 32768), (16, 13107))):
        params = variant(folder, f"{name}_offset", **change)
        script = runner.start(n, f) + [f"run {LEARN_CYCLES}", f"read {OFFSET}", f"read {DTC}", "probe",
                                       f"read {STATUS}", "finish"]
        run = runner.simulate(folder, params, script, f"finding_7_{name}")
        run.waited(0)
        trim, steps, valid = offset_field([value for address, value, _, _ in run.reads if address == OFFSET][0])
        gain, true_gain = gains(run)[0], run.probes[0]["true_gain"]
        say(f"  {name} +{PLANTED_OFFSET * 1e12:.0f} ps at F = {f / 65536:.3f}: OFFSET {steps:+d} against "
            f"{expected:+.2f}, trim {trim}, VALID {valid}, G {gain} against {true_gain:.2f}, "
            f"STATUS {status(run, 0):#x}")
        check(valid, f"{name}: VALID is low")
        check(abs(steps - expected) <= 1.0, f"{name}: OFFSET {steps:+d}, expected {expected:+.2f} steps")
        check(not status(run, 0) & CAL_FAIL, f"{name}: CAL_FAIL set")
        check(abs(gain / true_gain - 1) <= GAIN_TOLERANCE, f"{name}: G {gain}, true {true_gain:.2f}")


def offset_rounding(folder):
    """Planted pump offsets of +-0.5 and +-1.5 trim steps read in OFFSET within one step of the planted
    offset, and planted sampler offsets within one step of 0 after the auto-zero."""
    step = trim_step(SYNTHETIC)
    readings = {}
    for kind in ("pump", "sampler"):
        for planted in (value * mirror for value in ROUNDING_STEPS for mirror in (1, -1)):
            params = variant(folder, f"{kind}_{planted:+.1f}_steps", **{f"{kind}_offset": planted * step})
            script = runner.start(16, 32768) + [f"run {LEARN_CYCLES}", f"read {OFFSET}", "finish"]
            run = runner.simulate(folder, params, script, f"offset_rounding_{kind}_{planted:+.1f}")
            run.waited(0)
            trim, steps, valid = offset_field([value for address, value, _, _ in run.reads if address == OFFSET][0])
            check(valid, f"{kind} {planted:+.1f} steps: VALID is low")
            readings[kind, planted] = steps
            say(f"  {kind} {planted:+.1f} steps: OFFSET {steps:+d} against {expected_steps(kind, planted):+.1f}, "
                f"trim {trim}")
    misses = rounding_misses(readings)
    check(not misses, "; ".join(misses))


def expected_steps(kind, planted):
    """The OFFSET that a planted offset should read: the pump's in steps, the sampler's taken out by the zero."""
    if kind not in ("pump", "sampler"):
        raise CaseFailure(f"no offset of kind {kind}")
    return planted if kind == "pump" else 0.0


def rounding_misses(readings):
    """Misses of OFFSET reads, keyed by kind and planted steps: each within one step of what it should read,
    and each planted offset read at both signs.

    Each mean of the trim alternates between two codes, so the difference of the loop's and the zero's
    means is a whole step, within one step of the true difference.
    """
    misses = []
    for (kind, planted), steps in sorted(readings.items()):
        expected = expected_steps(kind, planted)
        if (kind, -planted) not in readings:
            raise CaseFailure(f"{kind}: no read at {-planted:+.1f} steps")
        if abs(steps - expected) > ROUNDING_TOLERANCE:
            misses.append(f"{kind}: OFFSET {steps:+d} at {planted:+.1f} steps planted, expected {expected:+.1f}")
    return misses


def trim_step(path):
    """The sampler's trim step of a parameter file."""
    steps = [float(line.split()[1]) for line in path.read_text().splitlines()
             if line.split()[:1] == ["sampler_trim_step"]]
    if len(steps) != 1:
        raise CaseFailure(f"{path.name} holds {len(steps)} sampler_trim_step records")
    return steps[0]


def clock_gate(folder):
    """clk_gate falls before the first band change, locked stays low through it, both return at lock."""
    script = runner.start(16, 13107) + ["run 2000", fcw(10, 0), f"write {CTRL} {EN | HOP | LMS_EN}",
                                        *runner.relock(), "run 100", "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, "clock_gate")
    run.waited(0)
    written = [time for address, value, time in run.writes if address == CTRL and value & HOP][0]
    run.waited(1)
    relock = run.waited(2)
    bands = [time for time, pin, _ in run.traces if pin == "band" and written <= time <= relock]
    check(bands, "the hop changed no band")
    gate_low = run.first("clk_gate", 0, written)
    check(gate_low is not None and gate_low < bands[0], "clk_gate did not fall before the first band change")
    check(not [time for time, pin, level in run.traces
               if pin == "locked" and level == 1 and bands[0] - 4e-9 <= time <= bands[-1]],
          "locked rose during the band search")
    locked_low = run.first("locked", 0, written)
    check(locked_low is not None and locked_low < bands[0], "locked did not fall before the first band change")
    gate_high = run.first("clk_gate", 1, written)
    check(gate_high is not None and abs(gate_high - relock) <= 4.1e-9,
          "clk_gate did not rise again with locked")


def hop_at_search_end(folder):
    """A second HOP over eight cycles around the end of a search: preset holds and the nearest band locks."""
    target = 12 * runner.REFERENCE_HZ
    nearest = nearest_band(SYNTHETIC, target)
    misses = []
    for cycles in SEARCH_END_CYCLES:
        script = runner.start(16, 13107) + ["run 2000", fcw(10, 0), f"write {CTRL} {EN | HOP | LMS_EN}",
                                            f"run {cycles}", fcw(12, 0), f"write {CTRL} {EN | HOP | LMS_EN}",
                                            f"until locked 1 {LOCK_LIMIT}", "run 500", "probe", "pins", "finish"]
        run = runner.simulate(folder, SYNTHETIC, script, f"hop_at_search_end_{cycles}")
        run.waited(0)
        written = [time for address, value, time in run.writes if address == CTRL and value & HOP][1]
        if run.waits[1][0] != "until":
            misses.append(f"{cycles} cycles: no lock")
            continue
        closed = closed_band_changes(run, written)
        band, vc = run.pins[-1]["band"], run.probes[0]["vc"]
        say(f"  second HOP {cycles} cycles after the first: {len(closed)} band changes with preset low, "
            f"band {band} (nearest {nearest}) at Vc {vc:.3f} V")
        if closed:
            misses.append(f"{cycles} cycles: {len(closed)} band changes with preset low")
        if band != nearest or not runner.WINDOW[0] <= vc <= runner.WINDOW[1]:
            misses.append(f"{cycles} cycles: band {band} at {vc:.3f} V")
    check(not misses, "; ".join(misses))


def disable(folder):
    """CTRL = 0 from LOCKED and from LOST: clk_gate falls at least two cycles before en (on entry to LOST), and a
    new start locks."""
    restart = [f"write {CTRL} {EN | LMS_EN}", f"until locked 1 {LOCK_LIMIT}"]
    misses = []
    for name, lead_in, tail in (("LOCKED", [], restart),
                                ("LOST", ["stop 1", "until locked 0 2000", "run 100"], ["stop 0", *restart])):
        script = runner.start(16, 13107) + ["run 2000", *lead_in, f"read {STATUS}", f"write {CTRL} 0", "run 50",
                                            *tail, "finish"]
        run = runner.simulate(folder, SYNTHETIC, script, f"disable_{name.lower()}")
        run.waited(0)
        value = status(run, 0)
        check(bool(value & LOCKED) == (name == "LOCKED") and bool(value & LOL) == (name == "LOST"),
              f"from {name}: STATUS {value:#x} before the disable")
        written = [time for address, value, time in run.writes if address == CTRL and value == 0][-1]
        # LOST closes the gate on entry, so its lead runs from the loss of lock
        open_gate = name == "LOCKED"
        check(level_at(run, "clk_gate", written) == open_gate,
              f"from {name}: clk_gate was {'closed' if open_gate else 'open'} before the disable")
        lead = gate_lead_cycles(run, written if open_gate else run.waits[0][3])
        say(f"  from {name}: clk_gate fell {lead:.2f} reference cycles before en")
        if lead < STOP_LEAD_CYCLES - 1e-3:
            misses.append(f"from {name}: clk_gate fell {lead:.2f} cycles before en")
        if run.waits[-1][0] != "until":
            misses.append(f"from {name}: the new start did not lock")
    check(not misses, "; ".join(misses))


def calibration_failure(folder):
    """A DTC too short for the VCO period sets CAL_FAIL and G keeps its last good value."""
    params = variant(folder, "short_dtc", dtc_scale=SMALL_DTC_SCALE)
    script = runner.start(16, 32768)
    for _ in range(300):
        script += ["run 60", f"read {DTC}", f"read {STATUS}"]
    script += ["run 20000", f"read {DTC}", f"read {STATUS}", "probe", "finish"]
    run = runner.simulate(folder, params, script, "calibration_failure")
    run.waited(0)
    values, states = gains(run), [value for address, value, _, _ in run.reads if address == STATUS]
    failed = [index for index, value in enumerate(states) if value & CAL_FAIL]
    say(f"  true gain {run.probes[0]['true_gain']:.1f}, G {values[0]} to {values[-1]}, "
        f"CAL_FAIL from read {failed[0] if failed else 'none'}")
    check(failed, "CAL_FAIL never set")
    check(states[-1] & CAL_FAIL, "CAL_FAIL did not stay set")
    # Read G after the STATUS read that first shows CAL_FAIL, since each G read comes before its STATUS read
    kept = values[failed[0] + 1]
    check(all(value == kept for value in values[failed[0] + 1:]), "G moved after CAL_FAIL")
    # Reads come about every 68 cycles, and the good value is taken every 1024 updates
    check(kept in values[max(0, failed[0] - 17):failed[0] + 1],
          f"G {kept} after CAL_FAIL was not a value of the last window")
    check(kept < 255, "G was left at the rail")


def refused_word(folder):
    """Words outside 10.0 to 18.0 set SEARCH_FAIL and change nothing else."""
    script = runner.start(16, 13107) + ["run 2000", "probe"]
    for n, f in ((18, 1), (9, 65535), (19, 0)):
        script += [fcw(n, f), f"write {CTRL} {EN | HOP | LMS_EN}", "run 2000", f"read {STATUS}", "probe"]
    script.append("finish")
    run = runner.simulate(folder, SYNTHETIC, script, "refused_word")
    run.waited(0)
    written = [time for address, value, time in run.writes if address == FCW][1]
    moved = [(pin, time) for time, pin, _ in run.traces if time >= written]
    check(not moved, f"pins changed after the refused words: {moved[:3]}")
    exact = 16.2 * runner.REFERENCE_HZ
    for index, (early, late) in enumerate(zip(run.probes, run.probes[1:])):
        value = status(run, index)
        check(value & SEARCH_FAIL and value & LOCKED, f"STATUS {value:#x} after a refused word")
        mean = (late["phase"] - early["phase"]) / (late["time"] - early["time"])
        check(abs(mean / exact - 1) < 1e-6, f"the output moved to {mean / 1e9:.6f} GHz")


def reset_in_hop(folder):
    """A reset in the middle of a hop returns every output and register, and a new start locks."""
    script = runner.start(16, 13107)
    script = script[:2] + [f"read {address}" for address in (CTRL, FCW, DTC, STATUS)] + script[2:]
    script += ["run 2000", fcw(10, 0), f"write {CTRL} {EN | HOP | LMS_EN}", "run 150", "reset 4"]
    script += [f"read {address}" for address in (CTRL, FCW, DTC, STATUS)]
    script += [f"until locked 1 {LOCK_LIMIT}", "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, "reset_in_hop")
    first, second = run.pins[0], run.pins[1]
    for name in ("en", "preset", "clk_gate", "locked", "band", "icp", "div_ctrl", "dtc_code", "trim"):
        check(first[name] == second[name], f"{name} is {second[name]} after the reset in a hop, {first[name]} after the first")
    before, after = run.reads[:4], run.reads[4:8]
    for (address, value, _, _), (_, again, _, _) in zip(before, after):
        check(value == again, f"register {address:#04x} reads {again:#x} after the reset, {value:#x} at start")
    check(run.waits[-1][0] == "until", "the new start did not lock")


def stopped_divider(folder):
    """A stopped clk_div raises loss of lock, and clk_gate falls within two cycles of LOL."""
    script = runner.start(16, 13107) + ["run 2000", f"read {STATUS}", "stop 1", "run 2000", f"read {STATUS}",
                                        "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, "stopped_divider")
    run.waited(0)
    check(status(run, 0) & LOCKED and not status(run, 0) & LOL, f"STATUS {status(run, 0):#x} before the stop")
    check(status(run, 1) & LOL and not status(run, 1) & LOCKED, f"STATUS {status(run, 1):#x} after the stop")
    lag = gate_after_lol(run, run.reads[0][3])
    say(f"  clk_gate fell {lag:+.2f} reference cycles after LOL rose")
    check(abs(lag) <= GATE_AFTER_LOL_CYCLES, f"clk_gate fell {lag:+.2f} cycles after LOL rose")


def monitor_locked(folder):
    """Locked at 16.2, FMON counts exactly 2^W edges over 1024 and 64 cycles, with no flag."""
    script = runner.start(16, 13107) + ["run 2000", f"write {CTRL} {EN | LMS_EN | MON_EN}", "run 1100",
                                        f"read {FMON}", f"write {FMON} {monitor_word(*MONITOR_SHORT)}", "run 80",
                                        f"read {FMON}", f"read {STATUS}", "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, "monitor_locked")
    run.waited(0)
    check(status(run, 0) & LOCKED, f"STATUS {status(run, 0):#x}: the loop was not locked")
    for fields, (width, tolerance) in zip(monitor_reads(run), (MONITOR_RESET, MONITOR_SHORT)):
        say(f"  W {fields['width']}, TOL {fields['tolerance']}: COUNT {fields['count']}, LOW {fields['low']}, "
            f"HIGH {fields['high']}, VALID {fields['valid']}")
        check((fields["width"], fields["tolerance"]) == (width, tolerance),
              f"FMON holds W {fields['width']} and TOL {fields['tolerance']}, not {width} and {tolerance}")
        check(fields["valid"] and fields["count"] == 1 << width and not fields["low"] and not fields["high"],
              f"W {width}: COUNT {fields['count']} against {1 << width}, LOW {fields['low']}, "
              f"HIGH {fields['high']}, VALID {fields['valid']}")


def monitor_held_band(folder):
    """Held with the pump off on bands faster and slower than the search's, FMON flags HIGH, then LOW."""
    width, tolerance = MONITOR_HELD
    searched = nearest_band(SYNTHETIC, 4.05e9)
    bands = (searched - HELD_BAND_STEPS, searched + HELD_BAND_STEPS)
    check(0 <= bands[0] and bands[1] <= 15, f"band {searched} has no band {HELD_BAND_STEPS} either side")

    # Hold Vc by pump code 0, then move the ring's band under the logic
    script = runner.start(16, 13107) + ["run 2000", f"read {STATUS}", f"write {CTRL} {EN | LMS_EN | MON_EN}",
                                        f"write {ICP} {(1 << 16) | 32}"]
    for band in bands:
        script += [f"band {band}", "run 4", f"write {FMON} {monitor_word(width, tolerance)}", "probe",
                   f"run {(1 << width) + 8}", "probe", f"read {FMON}"]
    script.append("finish")
    run = runner.simulate(folder, SYNTHETIC, script, "monitor_held_band")
    run.waited(0)
    check((status(run, 0) >> 8) & 0xF == searched, f"STATUS {status(run, 0):#x}: the search chose another band "
                                                   f"than {searched}")
    reads = monitor_reads(run)
    check(len(reads) == 2 and len(run.probes) == 4, f"{len(reads)} FMON reads and {len(run.probes)} probes")
    for index, (band, fields, side) in enumerate(zip(bands, reads, ("high", "low"))):
        frequency = mean_frequency(run.probes[2 * index], run.probes[2 * index + 1])
        expected = expected_edges(frequency, 16 + 13107 / 65536, width)
        say(f"  band {band} (search {searched}) at {frequency / 1e9:.4f} GHz: COUNT {fields['count']} against "
            f"{expected:.2f}, LOW {fields['low']}, HIGH {fields['high']}, VALID {fields['valid']}")
        check(fields["valid"], f"band {band}: VALID is low")
        check(abs(fields["count"] - expected) <= HELD_EDGES_TOLERANCE,
              f"band {band}: COUNT {fields['count']}, the ring gives {expected:.2f}")
        check(fields[side] and not fields["low" if side == "high" else "high"],
              f"band {band}: LOW {fields['low']} and HIGH {fields['high']}, expected {side.upper()}")


def monitor_stopped(folder):
    """A stopped clk_div reads in FMON as a count of 0 and LOW."""
    width, tolerance = MONITOR_RESET
    script = runner.start(16, 13107) + ["run 2000", f"write {CTRL} {EN | LMS_EN | MON_EN}", "stop 1", "run 4",
                                        f"write {FMON} {monitor_word(width, tolerance)}",
                                        f"run {(1 << width) + 8}", f"read {FMON}", "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, "monitor_stopped")
    run.waited(0)
    fields = monitor_reads(run)[0]
    say(f"  COUNT {fields['count']}, LOW {fields['low']}, HIGH {fields['high']}, VALID {fields['valid']}")
    check(fields["valid"] and fields["count"] == 0 and fields["low"] and not fields["high"],
          f"COUNT {fields['count']}, LOW {fields['low']}, HIGH {fields['high']}, VALID {fields['valid']}")


def slipped_edge(folder):
    """One clk_div edge inserted, then one removed, in lock at 16.2: LOL and SLIP rise within a window of the
    slip, and writing one clears both."""
    misses = []
    for name, edges in (("inserted", 1), ("removed", -1)):
        script = runner.start(16, 13107) + ["run 2000", f"read {STATUS}", "statistics on", f"edges {edges}",
                                            f"run {SLIP_RUN_CYCLES}", "statistics off", f"read {STATUS}",
                                            f"write {STATUS} {LOL | SLIP}", f"read {STATUS}", "finish"]
        run = runner.simulate(folder, SYNTHETIC, script, f"slipped_edge_{name}")
        run.waited(0)
        before, after, cleared = (status(run, index) for index in range(3))
        check(before & LOCKED and not before & (LOL | SLIP), f"{name}: STATUS {before:#x} before the slip")
        _, step, delays = slip_response(run, run.reads[0][3])
        misses += check_slip(f"{name} edge", step, delays, edges)
        if not after & LOL or not after & SLIP:
            misses.append(f"{name}: STATUS {after:#x} after the slip")
        if cleared & (LOL | SLIP):
            misses.append(f"{name}: STATUS {cleared:#x} after writing one to LOL and SLIP")
    check(not misses, "; ".join(misses))


def frequency_offset(folder):
    """The pump held at code 0 and a filter kick of +-0.5% of the frequency in lock at 16.2: LOL and SLIP rise
    within a window of the first slip."""
    held = runner.start(16, 13107) + ["run 2000", f"read {STATUS}", f"write {ICP} {(1 << 16) | 32}",
                                      f"run {RELAX_CYCLES}", "probe"]
    run = runner.simulate(folder, SYNTHETIC, held + [f"kick {TEST_KICK}", f"run {RELAX_CYCLES}", "probe", "finish"],
                          "frequency_offset_gain")
    run.waited(0)
    misses = []
    for offset in (FREQUENCY_OFFSET, -FREQUENCY_OFFSET):
        kick = kick_for(run.probes[0], run.probes[1], TEST_KICK, offset)
        name = f"{offset * 100:+.1f}%"
        script = held + ["statistics on", f"kick {kick:.6e}", f"run {RELAX_CYCLES}", "probe",
                         f"run {SLIP_RUN_CYCLES}", "statistics off", f"read {STATUS}", "finish"]
        slipped = runner.simulate(folder, SYNTHETIC, script, f"frequency_offset_{'fast' if offset > 0 else 'slow'}")
        slipped.waited(0)
        check(status(slipped, 0) & LOCKED, f"{name}: STATUS {status(slipped, 0):#x} before the kick")
        moved = slipped.probes[1]["frequency"] / slipped.probes[0]["frequency"] - 1
        say(f"  kick of {kick * 1e15:+.1f} fC: the ring moved by {moved * 100:+.3f}%")
        check(abs(moved - offset) <= OFFSET_TOLERANCE, f"{name}: the kick moved the ring by {moved * 100:+.3f}%")
        _, step, delays = slip_response(slipped, slipped.probes[0]["time"])
        misses += check_slip(f"offset {name}", step, delays, 1 if offset > 0 else -1)
        if not status(slipped, 1) & LOL or not status(slipped, 1) & SLIP:
            misses.append(f"{name}: STATUS {status(slipped, 1):#x} after the slip")
    check(not misses, "; ".join(misses))


def hop_keeps_trim(folder):
    """With a sampler offset of +6 ps, a hop from 16.2 to 18.0 keeps the trim, LOCKED rises within 4 us of
    the HOP write, and OFFSET reads 0 again."""
    params = variant(folder, "sampler_offset_hop", sampler_offset=PLANTED_OFFSET)
    script = runner.start(16, 13107) + ["run 5000", "pins", fcw(18, 0), f"write {CTRL} {EN | HOP | LMS_EN}",
                                        *runner.relock(), "pins", f"run {LEARN_CYCLES // 4}", f"read {OFFSET}",
                                        f"read {STATUS}", "finish"]
    run = runner.simulate(folder, params, script, "hop_keeps_trim")
    run.waited(0)
    written = [time for address, value, time in run.writes if address == CTRL and value & HOP][0]
    locked = runner.locked_time(run.traces, written) * 1e6
    before, after = run.pins[-2]["trim"], run.pins[-1]["trim"]
    searched = [time for time, code in run.trims if code == MID_TRIM and time > written]
    trim, steps, valid = offset_field([value for address, value, _, _ in run.reads if address == OFFSET][0])
    # Expect 0: the auto-zero takes the sampler's own offset out, and the loop has none
    expected = 0.0
    say(f"  trim {before} before the hop and {after} at LOCKED, {locked:.3f} us after the HOP write; OFFSET "
        f"{steps:+d} against {expected:+.2f}, VALID {valid}, STATUS {status(run, 0):#x}")
    check(before != MID_TRIM and not searched, f"the trim went back to {MID_TRIM} after the hop")
    check(abs(after - before) <= 1, f"the trim moved from {before} to {after} over the hop")
    check(locked <= HOP_LIMIT_US, f"LOCKED rose {locked:.3f} us after the HOP write")
    check(valid and abs(steps - expected) <= 1.0, f"OFFSET {steps:+d}, VALID {valid} after the hop")
    check(status(run, 0) & LOCKED and not status(run, 0) & (LOL | SLIP | CAL_FAIL),
          f"STATUS {status(run, 0):#x} after the hop")


def auto_zero(folder):
    """Sampler offsets of +6 and -6 ps with no loop offset read 0 in OFFSET within one step, ZERO holds the
    sampler's own code, the zero ends before LOCKED rises and never meets it, and G is unmoved across it."""
    step = trim_step(SYNTHETIC)
    misses = []
    for offset in (PLANTED_OFFSET, -PLANTED_OFFSET):
        name = f"{offset * 1e12:+.0f}ps"
        params = variant(folder, f"zero_{name}", sampler_offset=offset)
        script = runner.start(16, 13107)[:-1] + ["until zero 1 16", f"read {DTC}", "until zero 0 4000", f"read {DTC}",
                                                 f"until locked 1 {LOCK_LIMIT}", f"run {LEARN_CYCLES // 4}",
                                                 f"read {OFFSET}", f"read {STATUS}", "finish"]
        run = runner.simulate(folder, params, script, f"auto_zero_{name}")
        for index in range(3):
            run.waited(index)
        spans = high_spans(run, "zero")
        check(spans and spans[-1][1] is not None, f"{name}: sampler_zero did not fall")
        fall = spans[-1][1]
        # Time the zero from the last rise of en, since a start that a disable cuts runs on
        rise = max(time for time, pin, level in run.traces if pin == "en" and level == 1 and time < fall)
        locked_rise = run.first("locked", 1, fall)
        before, after = gains(run)
        value = [value for address, value, _, _ in run.reads if address == OFFSET][0]
        trim, steps, valid = offset_field(value)
        zeroed, zero = zero_fields(value)
        own = MID_TRIM - offset / step
        say(f"  sampler {name}: zero for {(fall - rise) * runner.REFERENCE_HZ:.0f} cycles, LOCKED "
            f"{(locked_rise - fall) * runner.REFERENCE_HZ:.0f} cycles after it; G {before} then {after}; "
            f"OFFSET {steps:+d}, ZERO {zero / 2:.1f} against {own:.1f}, ZEROED {zeroed}, VALID {valid}, trim {trim}")
        if overlap(spans, high_spans(run, "locked")):
            misses.append(f"{name}: sampler_zero was high while LOCKED was high")
        if not fall < locked_rise:
            misses.append(f"{name}: LOCKED rose before the zero ended")
        if (fall - rise) * runner.REFERENCE_HZ > ZERO_CYCLES:
            misses.append(f"{name}: the zero took {(fall - rise) * runner.REFERENCE_HZ:.0f} cycles")
        if after != before:
            misses.append(f"{name}: G moved from {before} to {after} across the zero")
        if not valid or not zeroed or abs(steps) > 1:
            misses.append(f"{name}: OFFSET {steps:+d}, VALID {valid}, ZEROED {zeroed}")
        if abs(zero / 2 - own) > 1:
            misses.append(f"{name}: ZERO {zero / 2:.1f}, the sampler's own code {own:.1f}")
        if not status(run, 0) & LOCKED:
            misses.append(f"{name}: STATUS {status(run, 0):#x}")
    check(not misses, "; ".join(misses))


def load_in_rescale(folder):
    """A DTC write two cycles after a HOP from 16.2 to 10.0 holds, and the next hop rescales the loaded G."""
    loaded, words = 150, ((16, 13107), (10, 0))
    script = runner.start(*words[0], lms=False, gain=124) + ["run 200", f"read {DTC}", fcw(*words[1]),
                                                            f"write {CTRL} {EN | HOP | LMS_EN}", "run 2",
                                                            f"write {DTC} {(4 << 8) | loaded}", "run 100",
                                                            f"read {DTC}", *runner.relock(), "run 100", f"read {DTC}",
                                                            fcw(*words[0]), f"write {CTRL} {EN | HOP}", "run 100",
                                                            f"read {DTC}", "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, "load_in_rescale")
    run.waited(0)
    run.waited(2)
    before, written, relocked, hopped = gains(run)
    expected = rescaled(loaded, words[1], words[0])
    say(f"  G {before} at 16.2, {written} 100 cycles after the write of {loaded} in the rescale, {relocked} at "
        f"lock at 10.0, {hopped} after the hop back (expected {expected})")
    check(before == 124, f"G {before} before the hop, 124 written")
    check(written == loaded and relocked == loaded, f"G {written} after the write, {relocked} at lock, {loaded} written")
    check(hopped == expected, f"G {hopped} after the hop back, expected {expected}")


def rescaled(gain, old, new):
    """The logic's rescale of a whole G from one word to another, rounded to the code."""
    old_word, new_word = ((n << 16) | f for n, f in (old, new))
    value = min((gain << 20) * old_word // new_word, (1 << 28) - 1)
    return min((value + (1 << 19)) >> 20, 255)


CASES = [finding_1, finding_2, finding_3, finding_7, offset_rounding, clock_gate, hop_at_search_end, disable, calibration_failure,
         refused_word, reset_in_hop, stopped_divider, monitor_locked, monitor_held_band, monitor_stopped,
         slipped_edge, frequency_offset, hop_keeps_trim, load_in_rescale]
CASES += [auto_zero]


def bench():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic")) / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    try:
        runner.compile_model(folder)
    except ModelError as exc:
        raise BenchError(str(exc)) from exc
    failures = 0
    for case in CASES:
        say(f"{case.__name__}: {case.__doc__}")
        try:
            case(folder)
            say(f"{case.__name__}: pass")
        except (CaseFailure, ModelError) as exc:
            failures += 1
            say(f"{case.__name__}: FAIL: {exc}")
    figure("failures", failures)
    figure("cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    main(bench)
