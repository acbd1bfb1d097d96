"""Model runner"""

import argparse
import importlib.util
import math
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
RTL = ROOT / "rtl"
BLOCKS = ["model_parameters.sv", "dtc_model.sv", "charge_pump_model.sv", "loop_filter_model.sv",
          "ring_vco_model.sv", "divider_model.sv", "sampler_model.sv", "duffel_clock_model.sv",
          "scenario_bench.sv"]
BINARY = "scenario_bench"

# Register map of rtl/regs.sv
CTRL, FCW, ICP, DTC, STATUS, FMON, OFFSET = 0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18
EN, HOP, LMS_EN, MON_EN = 1 << 0, 1 << 1, 1 << 2, 1 << 3
LOCKED, LOL, CAL_FAIL, SEARCH_FAIL, BUSY, SLIP = (1 << bit for bit in range(6))

REFERENCE_HZ = 250e6
WINDOW = (0.25, 0.45)
SETTLE_PPM = 100.0
LOCK_LIMIT = 200000            # reference cycles allowed for a lock
WARM_CYCLES = 10000            # reference cycles after lock before a figure is taken


class ModelError(RuntimeError):
    """A model run that gave no usable figure."""


def say(message):
    print(f"[runner] {message}", file=sys.stderr, flush=True)


def parameter_module():
    """model/params.py by path, since the benches load this runner by path too."""
    spec = importlib.util.spec_from_file_location("model_params", MODEL / "params.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def parameter_scope(params):
    """Scope of a parameter file and its records, checked against the scope it declares."""
    module = parameter_module()
    path = Path(params)
    if not path.is_file():
        raise ModelError(f"parameter file {path} is missing")
    try:
        found = module.read(path, scope=None)
    except module.ParameterError as exc:
        raise ModelError(f"parameter file {path}: {exc}") from exc
    return module.scope_of(found), found


def need_full(params, scenario):
    """Refuse a parameter file that holds less than every band and temperature."""
    scope, found = parameter_scope(params)
    if scope != "full":
        raise ModelError(f"{scenario} needs a full parameter file, and {params} is of {scope} scope: "
                         f"band {parameter_module().band_of(found)} at {found['temp'][0][0]:g} C only")


def sources():
    """Model blocks first, then the logic."""
    logic = sorted(RTL.glob("*.sv"))
    if not any(path.name == "duffel_clock_logic.sv" for path in logic):
        raise ModelError("rtl/duffel_clock_logic.sv is missing")
    return [MODEL / name for name in BLOCKS] + logic


def compile_model(folder):
    """Build the bench in Verilator once per folder; rebuild when a source is newer."""
    build = Path(folder).resolve() / "build"
    binary = build / BINARY
    files = sources()
    if binary.is_file() and binary.stat().st_mtime > max(path.stat().st_mtime for path in files):
        return binary
    build.mkdir(parents=True, exist_ok=True)
    say(f"compiling the model and the logic in {build}")
    command = ["verilator", "--binary", "--timing", "--assert", "-O2", "-Wno-fatal", "-Wno-lint",
               "-Wno-style", "--timescale-override", "1ps/1fs", "--top-module", "scenario_bench", "-Mdir", str(build / "obj"),
               "-o", str(binary)] + [str(path) for path in files]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not binary.is_file():
        errors = [line for line in (result.stdout + result.stderr).splitlines() if "rror" in line]
        raise ModelError("verilator failed: " + " | ".join(errors[:8]))
    return binary


@dataclass
class Run:
    """What one script printed."""
    traces: list = field(default_factory=list)
    reads: list = field(default_factory=list)
    writes: list = field(default_factory=list)
    waits: list = field(default_factory=list)
    statistics: list = field(default_factory=list)
    probes: list = field(default_factory=list)
    pins: list = field(default_factory=list)
    rises: list = field(default_factory=list)
    slips: list = field(default_factory=list)
    trims: list = field(default_factory=list)
    record: Path = None

    def first(self, name, value, after=0.0):
        """Time of the first trace of a pin at a level after a time, or None."""
        for time, pin, level in self.traces:
            if pin == name and level == value and time >= after:
                return time
        return None

    def waited(self, index):
        """Time of a wait that must have ended."""
        kind, name, level, time = self.waits[index]
        if kind != "until":
            raise ModelError(f"{name} did not reach {level} by {time * 1e6:.2f} us")
        return time


def simulate(folder, params, script, name):
    """Run one script through the bench and parse what it printed."""
    folder = Path(folder).resolve()
    params = Path(params).resolve()
    if not params.is_file():
        raise ModelError(f"parameter file {params} is missing")
    binary = compile_model(folder)
    script_path = folder / f"{name}.script"
    record = folder / f"{name}.record"
    lines = [line.replace("RECORD", str(record)) for line in script]
    script_path.write_text("\n".join(lines) + "\n")
    result = subprocess.run([str(binary), f"+params={params}", f"+script={script_path}"],
                            capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    for marker in ("MODEL ERROR", "%Fatal", "%Error", "Assertion failed"):
        if marker in text:
            detail = [line for line in text.splitlines() if marker in line or "MODEL ERROR" in line]
            raise ModelError(f"{name}: {detail[0].strip()}")
    if result.returncode != 0:
        raise ModelError(f"{name}: the bench exited with {result.returncode}")
    run = Run(record=record if record.is_file() else None)
    done = False
    for line in result.stdout.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "trace":
            run.traces.append((float(words[1]), words[2], int(words[3])))
        elif words[0] == "read":
            run.reads.append((int(words[1]), int(words[2]), int(words[3]), float(words[4])))
        elif words[0] == "write":
            run.writes.append((int(words[1]), int(words[2]), float(words[3])))
        elif words[0] in ("until", "timeout"):
            run.waits.append((words[0], words[1], int(words[2]), float(words[3])))
        elif words[0] == "statistics":
            cycles, skew, slips, changes, low, high, beyond, time = words[1:]
            run.statistics.append({"cycles": int(cycles), "largest_skew": float(skew), "slips": int(slips),
                                   "band_changes": int(changes), "vc_low": float(low),
                                   "vc_high": float(high), "beyond_table": int(beyond), "time": float(time)})
        elif words[0] == "probe":
            time, vc, phase, frequency, gain, temperature = (float(word) for word in words[1:])
            run.probes.append({"time": time, "vc": vc, "phase": phase, "frequency": frequency,
                               "true_gain": gain, "temperature": temperature})
        elif words[0] == "pins":
            names = ("en", "preset", "clk_gate", "locked", "band", "icp", "div_ctrl", "dtc_code", "trim")
            run.pins.append({"time": float(words[1]), **dict(zip(names, (int(word) for word in words[2:])))})
        elif words[0] == "rise":
            run.rises.append(float(words[1]))
        elif words[0] == "slip":
            run.slips.append((float(words[1]), int(words[2])))
        elif words[0] == "trim":
            run.trims.append((float(words[1]), int(words[2])))
        elif words[0] == "done":
            done = True
    if not done:
        raise ModelError(f"{name}: the bench stopped before the end of its script")
    return run


def records(run):
    """Per-cycle records: cycle, time, skew, frequency, phase, vc, band, locked, early, code."""
    if run.record is None:
        raise ModelError("the run wrote no record")
    table = numpy.loadtxt(run.record, ndmin=2)
    if table.shape[0] == 0 or table.shape[1] != 10:
        raise ModelError(f"record {run.record} is garbled")
    return table


def word(target_hz):
    """N and the 16-bit F of a target."""
    ratio = target_hz / REFERENCE_HZ
    integer = int(math.floor(ratio + 1e-12))
    fraction = int(round((ratio - integer) * 65536))
    if fraction == 65536:
        integer, fraction = integer + 1, 0
    return integer, fraction


def start(n, f, temperature="corner", lms=True, icp=None, gain=None, band=None):
    """Script lines that bring the logic up and wait for lock, as an integrator would."""
    lines = [f"temperature {temperature}", "reset 4", f"write {CTRL} 0", f"write {FCW} {(n << 16) | f}"]
    if band is not None:
        lines.insert(0, f"band {band}")
    if icp is not None:
        lines.append(f"write {ICP} {(1 << 16) | (icp << 8) | 32}")
    lines += [f"write {CTRL} {EN | (LMS_EN if lms else 0)}", f"until locked 1 {LOCK_LIMIT}"]

    # Load G after the search, which rescales it from the reset word
    if gain is not None:
        lines.append(f"write {DTC} {(4 << 8) | gain}")
    return lines


def covered(statistics, what):
    """Raise if the detector met a skew outside the pump's charge table while locked."""
    if statistics["beyond_table"]:
        raise ModelError(f"{what}: {statistics['beyond_table']} skews fell outside the pump's charge table")


def relock():
    """Script lines that wait for a hop to drop lock and take it again."""
    return ["until locked 0 16", f"until locked 1 {LOCK_LIMIT}"]


def margin_mv(low, high):
    """Least margin of a Vc range to the window."""
    return 1e3 * min(low - WINDOW[0], WINDOW[1] - high)


# scenarios

def step(params, folder, n_int, n_frac, band, icp, gain, step_s, cycles=200, settle=5000):
    """Skew at each reference cycle, the clk_div edge minus the ref_d edge, after a step.

    A positive step_s delays every reference edge from the first one in the record on, so the
    first skew is about -step_s and the loop then pulls it back to its static value. skew_s holds
    the cycles from the step on, and skew_before_s the skew of the last cycle before it; code
    holds the DTC code of each of those cycles, the one before the step first. A step-scope
    parameter file serves when it holds this band.
    """
    scope, held_records = parameter_scope(params)
    if scope == "step":
        held = parameter_module().band_of(held_records)
        if held != int(band):
            raise ModelError(f"step on band {int(band)}, but the step-scope file {params} holds band {held} only")
    script = start(int(n_int), int(n_frac), icp=int(icp), gain=int(gain), band=int(band), lms=False)
    script += [f"run {int(settle)}", "record RECORD", "statistics on", f"shift {step_s}",
               f"run {int(cycles) + 1}", "statistics off", "record off", "finish"]
    run = simulate(folder, params, script, "step")
    run.waited(0)
    covered(run.statistics[0], "step")
    # Keep the cycle whose edge came before the shift apart
    table = records(run)[: int(cycles) + 1]
    skew = table[:, 2]
    if len(skew) < int(cycles) + 1 or not numpy.all(numpy.isfinite(skew)):
        raise ModelError("a reference cycle had no detector pair")
    if not numpy.all(table[:, 6] == int(band)):
        raise ModelError("the band moved during the step")
    return {"skew_s": [float(value) for value in skew[1:]], "skew_before_s": float(skew[0]),
            "code": [int(value) for value in table[:, 9]]}


def settle_time(times, frequency, target_hz, written, tail=250):
    """Time from a write until the per-cycle frequency stays within 100 ppm of its target."""
    times, frequency = numpy.asarray(times), numpy.asarray(frequency)
    later = times > written
    times, frequency = times[later], frequency[later]
    outside = numpy.nonzero(numpy.abs(frequency / target_hz - 1) * 1e6 > SETTLE_PPM)[0]
    if len(times) <= tail:
        raise ModelError("the record after the write is too short")
    if len(outside) == 0:
        raise ModelError("the frequency never left 100 ppm of the target")
    if outside[-1] >= len(times) - tail:
        raise ModelError(f"the frequency was still outside 100 ppm within the last {tail} cycles")
    return times[outside[-1]] - written


def locked_time(traces, written):
    """Time from a HOP write until LOCKED rises again, from a run's traces; LOCKED must be high at the write
    and fall after it."""
    levels = [(time, level) for time, pin, level in traces if pin == "locked"]
    before = [level for time, level in levels if time <= written]
    if not before or before[-1] != 1:
        raise ModelError("LOCKED was not high at the HOP write")
    falls = [time for time, level in levels if time > written and level == 0]
    if not falls:
        raise ModelError("LOCKED did not fall after the HOP write")
    rises = [time for time, level in levels if time > falls[0] and level == 1]
    if not rises:
        raise ModelError("LOCKED did not rise again after the HOP write")
    return rises[0] - written


def locked_error_ppm(times, frequency, target_hz, locked_at, tail=250):
    """Largest frequency error from the rise of LOCKED to the end of the record, in ppm."""
    times, frequency = numpy.asarray(times), numpy.asarray(frequency)
    after = times >= locked_at
    if numpy.count_nonzero(after) <= tail:
        raise ModelError("the record after LOCKED rose is too short")
    if not numpy.all(numpy.isfinite(frequency[after])):
        raise ModelError("the record holds a frequency that is not a number")
    return float(numpy.max(numpy.abs(frequency[after] / target_hz - 1)) * 1e6)


def hop(params, folder, start_hz=2.5e9, target_hz=4.5e9, cycles=3000):
    """Time from the HOP write until the output frequency stays within 100 ppm, and until LOCKED rises."""
    need_full(params, "hop")
    n_start, f_start = word(start_hz)
    n, f = word(target_hz)
    script = start(n_start, f_start) + [f"run {WARM_CYCLES}", "record RECORD",
                                        f"write {FCW} {(n << 16) | f}", f"write {CTRL} {EN | HOP | LMS_EN}",
                                        f"run {int(cycles)}", "record off", "finish"]
    run = simulate(folder, params, script, "hop")
    run.waited(0)
    written = [time for address, value, time in run.writes if address == CTRL and value & HOP]
    if len(written) != 1:
        raise ModelError("no HOP write")
    table = records(run)
    settle = settle_time(table[:, 1], table[:, 3], (n + f / 65536) * REFERENCE_HZ, written[0])
    locked = locked_time(run.traces, written[0])
    error = locked_error_ppm(table[:, 1], table[:, 3], (n + f / 65536) * REFERENCE_HZ, written[0] + locked)
    say(f"hop {start_hz / 1e9:.3f} to {target_hz / 1e9:.3f} GHz settles in {settle * 1e6:.3f} us, "
        f"LOCKED after {locked * 1e6:.3f} us, at most {error:.1f} ppm off from then on")
    return {"hop_settle_us": settle * 1e6, "hop_locked_us": locked * 1e6, "hop_locked_ppm": error}


def lock_window(params, folder, targets=None, ramp_cycles=5000, settle=1000):
    """Least margin of the locked Vc after a search at one end of 40 to 105 C and a drift to the other."""
    need_full(params, "lock_window")
    targets = list(targets) if targets is not None else [2.5e9 + 0.25e9 * index for index in range(9)]
    if not targets:
        raise ModelError("no targets")
    script = ["temperature 40", "reset 4", f"write {CTRL} 0"]
    n, f = word(targets[0])
    script += [f"write {FCW} {(n << 16) | f}", f"write {CTRL} {EN | LMS_EN}"]
    first = True
    for target in targets:
        n, f = word(target)
        for low, high in ((40, 105), (105, 40)):
            if not first:
                script += [f"write {FCW} {(n << 16) | f}", f"write {CTRL} {EN | HOP | LMS_EN}"]
            first = False
            script += relock() if len(script) > 5 else [f"until locked 1 {LOCK_LIMIT}"]
            script += [f"run {settle}", "probe", "statistics on",
                       f"ramp {high} {ramp_cycles}", f"run {settle}", "probe", "statistics off"]
    script.append("finish")
    run = simulate(folder, params, script, "lock_window")
    for index in range(len(run.waits)):
        run.waited(index)
    margins = []
    for index, target in enumerate(targets):
        for side in range(2):
            case = 2 * index + side
            statistics = run.statistics[case]
            if statistics["band_changes"] or statistics["slips"]:
                raise ModelError(f"{target / 1e9:.3f} GHz lost its band or slipped during the drift")
            low = min(statistics["vc_low"], run.probes[2 * case]["vc"])
            high = max(statistics["vc_high"], run.probes[2 * case]["vc"])
            margins.append((margin_mv(low, high), target))
            say(f"{target / 1e9:.3f} GHz, search at {'40' if side == 0 else '105'} C: Vc {low:.4f} to "
                f"{high:.4f} V, margin {margins[-1][0]:.1f} mV")
    worst = min(margins)
    return {"vc_margin_mv": worst[0], "worst_target_hz": worst[1]}


def thermal(params, folder, target_hz, ramp_cycles=250000):
    """Phase error, slips and band changes through 40 to 105 C and back in 2 ms."""
    need_full(params, "thermal")
    n, f = word(target_hz)
    script = start(n, f, temperature=40) + [f"run {WARM_CYCLES}", f"read {DTC}", f"read {STATUS}", "statistics on",
                                            f"ramp 105 {int(ramp_cycles)}", f"read {DTC}", f"read {STATUS}",
                                            f"ramp 40 {int(ramp_cycles)}", "statistics off", f"read {DTC}",
                                            f"read {STATUS}", "finish"]
    run = simulate(folder, params, script, "thermal")
    run.waited(0)
    statistics = run.statistics[0]
    if statistics["cycles"] < 2 * int(ramp_cycles):
        raise ModelError("the ramp ended early")
    covered(statistics, "thermal ramp")
    for when, (gain, state) in zip(("40 C", "105 C", "40 C again"), zip(run.reads[0::2], run.reads[1::2])):
        say(f"{when}: G {gain[1] & 0xFF}, STATUS {state[1]:#x}")
    result = {"thermal_phase_error_ps": statistics["largest_skew"] * 1e12,
              "thermal_cycle_slips": statistics["slips"],
              "thermal_band_changes": statistics["band_changes"],
              "vc_margin_mv": margin_mv(statistics["vc_low"], statistics["vc_high"])}
    say(f"thermal at {target_hz / 1e9:.3f} GHz: {result}")
    return result


def largest_spur(times, phase, ratio):
    """Largest sideband in dBc and its offset, from the VCO phase in cycles at each reference edge.

    The record should span one whole accumulator period, so that every tone falls on a bin.
    """
    times, phase = numpy.asarray(times, dtype=float), numpy.asarray(phase, dtype=float)
    if (times.ndim != 1 or len(times) < 16 or len(times) != len(phase) or not numpy.all(numpy.isfinite(times))
            or not numpy.all(numpy.isfinite(phase)) or not numpy.all(numpy.diff(times) > 0)):
        raise ModelError("the phase record is short or garbled")

    # Take the phase against the reference's own edges, so that only the loop's error is left
    error = phase - phase[0] - ratio * REFERENCE_HZ * (times - times[0])
    error = 2 * math.pi * (error[1:] - error[1:].mean())

    # Read a tone of peak phase b as two sidebands of b / 2
    spectrum = numpy.abs(numpy.fft.rfft(error)) * 2 / len(error)
    spectrum[0] = 0.0

    # Scale the fref/2 bin by 1/N: it holds its tone once, not as a conjugate pair
    if len(error) % 2 == 0:
        spectrum[-1] /= 2
    largest = int(numpy.argmax(spectrum))
    if spectrum[largest] <= 0:
        raise ModelError("the phase record holds no tone")
    return 20 * math.log10(spectrum[largest] / 2), largest * REFERENCE_HZ / len(error)


def frac_spur(params, folder, target_hz=4.05e9, converge=50000, cycles=65536):
    """Largest spur of the output phase error with the DTC gain learned, then frozen."""
    need_full(params, "frac_spur")
    n, f = word(target_hz)

    # Learn G, then clear LMS_EN so that G holds through the record
    script = start(n, f) + [f"run {int(converge)}", "probe", f"read {DTC}", f"write {CTRL} {EN}", "run 4",
                            f"read {DTC}", f"read {STATUS}", "record RECORD", f"run {int(cycles) + 1}",
                            "record off", f"read {DTC}", f"read {STATUS}", "finish"]
    run = simulate(folder, params, script, "frac_spur")
    run.waited(0)
    statuses = [value for address, value, _, _ in run.reads if address == STATUS]
    gains = [value & 0xFF for address, value, _, _ in run.reads if address == DTC]
    if len(statuses) != 2 or len(gains) != 3 or not run.probes:
        raise ModelError(f"frac_spur: {len(statuses)} STATUS and {len(gains)} DTC reads, not 2 and 3")
    if not all(value & LOCKED for value in statuses):
        raise ModelError(f"STATUS {statuses} during the spur record: the loop was not locked")
    learned, gain, gain_after = gains
    true_gain = run.probes[0]["true_gain"]
    cal_fail = int(any(value & CAL_FAIL for value in statuses))
    say(f"G {learned} learned, {gain} to {gain_after} through the record, against a true gain of "
        f"{true_gain:.2f}, CAL_FAIL {cal_fail}")

    table = records(run)[: int(cycles) + 1]
    spur, offset_hz = largest_spur(table[:, 1], table[:, 4], n + f / 65536)
    say(f"largest spur {spur:.1f} dBc at {offset_hz / 1e6:.4f} MHz")
    result = {"frac_spur_dbc": spur, "gain": gain, "gain_after": gain_after, "true_gain": true_gain,
              "cal_fail": cal_fail}

    # Refuse a failed or moving calibration
    if cal_fail or gain_after != gain:
        raise ModelError(f"frac_spur refuses the record: CAL_FAIL {cal_fail}, G {learned} learned and "
                         f"{gain} to {gain_after} through the record against a true gain of {true_gain:.2f}, "
                         f"spur {spur:.1f} dBc at {offset_hz / 1e6:.4f} MHz")
    return result


def pump_balance(points):
    """Skew at which a pump table of (skew, charge) falls through zero, by linear interpolation."""
    points = sorted(points)
    for (s0, q0), (s1, q1) in zip(points, points[1:]):
        if q0 >= 0 >= q1 and q0 != q1:
            return s0 + (s1 - s0) * q0 / (q0 - q1)
    raise ModelError("the pump table does not fall through zero")


def pump_shifted(points, delay):
    """A pump table with its charge curve moved later by a delay, on the same skews, straight beyond its ends."""
    points = sorted(points)
    if len(points) < 2:
        raise ModelError("a pump table holds fewer than two points")
    moved = []
    for skew, _ in points:
        at = skew - delay
        index = min(max(sum(1 for s, _ in points if s <= at) - 1, 0), len(points) - 2)
        (s0, q0), (s1, q1) = points[index], points[index + 1]
        moved.append((skew, q0 + (q1 - q0) * (at - s0) / (s1 - s0)))
    return moved


def plant_offset(params, planted_s, path, passes=4):
    """A copy of a parameter file whose pump tables each fall through zero at the planted skew.

    Each table at one temperature and Vc moves alone; a moved table is read again at its own skews,
    so the shift is corrected until the resampled table's zero sits within 1 fs of the planted skew.
    """
    module = parameter_module()
    if not Path(params).is_file():
        raise ModelError(f"parameter file {params} is missing")
    try:
        records = module.read(params, scope=None)
    except module.ParameterError as exc:
        raise ModelError(f"parameter file {params}: {exc}") from exc
    tables = {}
    for temperature, vc, skew, charge in records["pump"]:
        tables.setdefault((temperature, vc), []).append((skew, charge))
    rows = []
    for (temperature, vc), points in tables.items():
        delay, moved = 0.0, sorted(points)
        for _ in range(passes):
            delay += planted_s - pump_balance(moved)
            moved = pump_shifted(points, delay)
        if abs(pump_balance(moved) - planted_s) > 1e-15:
            raise ModelError(f"pump at {temperature:g} C, {vc:g} V: zero at {pump_balance(moved) * 1e12:.4f} ps, "
                             f"not {planted_s * 1e12:.4f}")
        rows += [(temperature, vc, skew, charge) for skew, charge in moved]
    records["pump"] = rows
    try:
        module.write(path, records, comments=[f"pump offset planted at {planted_s * 1e12:+.3f} ps"],
                     scope=module.scope_of(records))
    except module.ParameterError as exc:
        raise ModelError(f"planted parameter file: {exc}") from exc
    return Path(path)


def offset_fields(value):
    """TRIM, the signed OFFSET in trim steps, VALID, ZEROED and ZERO in half steps of an OFFSET read."""
    if not isinstance(value, int) or not 0 <= value < 1 << 32:
        raise ModelError(f"OFFSET read {value!r} is not a 32-bit word")
    if value & 0xE0 or value >> 24:
        raise ModelError(f"OFFSET read {value:#x} sets a bit that holds no field")
    steps = (value >> 8) & 0xFF
    return {"trim": value & 0x1F, "steps": steps - 256 if steps & 0x80 else steps, "valid": (value >> 16) & 1,
            "zeroed": (value >> 17) & 1, "zero": (value >> 18) & 0x3F}


def offset_errors(readings, planted_s, step_s):
    """Error of each OFFSET read in trim steps against its planted offset, and the worst in magnitude.

    readings holds the OFFSET words in the order of planted_s; a read without VALID or ZEROED is no
    figure and fails.
    """
    if len(readings) != len(planted_s) or not readings:
        raise ModelError(f"{len(readings)} OFFSET reads for {len(planted_s)} planted offsets")
    if not step_s > 0 or not math.isfinite(step_s):
        raise ModelError(f"trim step {step_s!r} is not a positive number")
    errors = []
    for value, planted in zip(readings, planted_s):
        fields = offset_fields(value)
        if not fields["valid"] or not fields["zeroed"]:
            raise ModelError(f"OFFSET {value:#x} at {planted * 1e12:+g} ps: VALID {fields['valid']}, "
                             f"ZEROED {fields['zeroed']}")
        errors.append(fields["steps"] - planted / step_s)
    return errors, max(errors, key=abs)


def offset_error(params, folder, planted_ps=(-10.0, -5.0, 0.0, 5.0, 10.0), target_hz=4.05e9,
                 settle=WARM_CYCLES, cycles=256):
    """Error of OFFSET in trim steps against detector offsets planted in the pump tables.

    Each planted offset runs from reset, so the auto-zero takes the sampler's own offset first; OFFSET is
    read after the loop has held lock for settle cycles, by default the warm-up that every figure takes
    after lock, so that LMS has converged and the residue's pattern no longer spreads the skew; the
    detector's mean skew over a record of cycles is printed beside it.
    """
    need_full(params, "offset_error")
    planted_ps = list(planted_ps) if isinstance(planted_ps, (list, tuple)) else [planted_ps]
    n, f = word(target_hz)
    step_s = parameter_module().read(params, scope=None)["sampler_trim_step"][0][0]
    readings, skews = [], []
    for planted in planted_ps:
        name = f"offset_{planted:+.1f}ps"
        path = plant_offset(params, planted * 1e-12, Path(folder) / f"{name}.txt")
        script = start(n, f) + [f"run {int(settle)}", "record RECORD", f"run {int(cycles)}", "record off",
                                f"read {OFFSET}", f"read {STATUS}", "finish"]
        run = simulate(folder, path, script, name)
        run.waited(0)
        values = [value for address, value, _, _ in run.reads if address == OFFSET]
        states = [value for address, value, _, _ in run.reads if address == STATUS]
        if len(values) != 1 or len(states) != 1 or not states[0] & LOCKED:
            raise ModelError(f"{name}: {len(values)} OFFSET reads, STATUS {states}: not locked at the read")
        paired = records(run)[:, 2]
        paired = paired[numpy.isfinite(paired)]
        if len(paired) < int(cycles) // 2:
            raise ModelError(f"{name}: {len(paired)} detector pairs in {int(cycles)} cycles")
        readings.append(values[0])
        skews.append(float(numpy.mean(paired)) * 1e12)
        fields = offset_fields(values[0])
        say(f"planted {planted:+.1f} ps ({planted * 1e-12 / step_s:+.2f} steps): OFFSET {fields['steps']:+d}, "
            f"ZERO {fields['zero'] / 2:.1f}, trim {fields['trim']}, VALID {fields['valid']}, "
            f"mean skew {skews[-1]:+.2f} ps")
    errors, worst = offset_errors(readings, [value * 1e-12 for value in planted_ps], step_s)
    for planted, error in zip(planted_ps, errors):
        say(f"planted {planted:+.1f} ps: error {error:+.3f} steps, {error * step_s * 1e12:+.3f} ps")
    say(f"worst OFFSET error {abs(worst):.3f} steps, {abs(worst) * step_s * 1e12:.3f} ps at a trim step of "
        f"{step_s * 1e12:.3f} ps")
    return {"offset_error_steps": abs(worst), "offset_error_ps": abs(worst) * step_s * 1e12,
            "offset_steps": [float(offset_fields(value)["steps"]) for value in readings],
            "offset_errors_steps": errors, "planted_ps": [float(value) for value in planted_ps],
            "mean_skew_ps": skews, "trim_step_ps": step_s * 1e12}


def record_cycles(fraction, least=4096):
    """Cycles of a spur record at a 16-bit F: whole accumulator periods, at least the least asked."""
    if not float(fraction).is_integer() or not 0 < fraction < 65536 or int(least) < 1:
        raise ModelError(f"F {fraction} is not a fraction of 65536, or {least} cycles asked")
    fraction = int(fraction)
    period = 65536 // math.gcd(fraction, 65536)
    return period * max(1, -(-int(least) // period))


def frac_floor(params, folder, target_hz=4.05e9, gain=None, settle=10000, cycles=65536):
    """Largest spur of the output phase error with LMS off and G loaded at a given code."""
    need_full(params, "frac_floor")
    if gain is None or not 1 <= int(gain) <= 255:
        raise ModelError(f"frac_floor needs a gain from 1 to 255, not {gain}")
    n, f = word(target_hz)

    # Load G after lock with LMS_EN clear, so that nothing moves it
    script = start(n, f, lms=False, gain=int(gain)) + [f"run {int(settle)}", f"read {DTC}", f"read {STATUS}",
                                                      "record RECORD", f"run {int(cycles) + 1}", "record off",
                                                      f"read {DTC}", f"read {STATUS}", "finish"]
    run = simulate(folder, params, script, "frac_floor")
    run.waited(0)
    statuses = [value for address, value, _, _ in run.reads if address == STATUS]
    gains = [value & 0xFF for address, value, _, _ in run.reads if address == DTC]
    if len(statuses) != 2 or len(gains) != 2:
        raise ModelError(f"frac_floor: {len(statuses)} STATUS and {len(gains)} DTC reads, not 2 and 2")
    if not all(value & LOCKED for value in statuses):
        raise ModelError(f"STATUS {statuses} during the floor record: the loop was not locked")
    if gains != [int(gain), int(gain)]:
        raise ModelError(f"frac_floor: G read {gains} with {int(gain)} loaded")
    table = records(run)[: int(cycles) + 1]
    spur, offset_hz = largest_spur(table[:, 1], table[:, 4], n + f / 65536)
    say(f"G {int(gain)} fixed at N.F {n} + {f}/65536: largest spur {spur:.1f} dBc at {offset_hz / 1e6:.4f} MHz")
    return {"frac_floor_dbc": spur, "gain": int(gain)}


SCENARIOS = {"step": step, "hop": hop, "lock_window": lock_window, "thermal": thermal, "frac_spur": frac_spur,
             "offset_error": offset_error, "frac_floor": frac_floor}


def run(scenario, params, folder, **options):
    """Compile once per folder, run one scenario and return its figures."""
    if scenario not in SCENARIOS:
        raise ModelError(f"unknown scenario {scenario}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    result = SCENARIOS[scenario](Path(params), folder, **options)
    for name, value in result.items():
        values = value if isinstance(value, list) else [value]
        if not values or not all(isinstance(item, (int, float)) and math.isfinite(item) for item in values):
            raise ModelError(f"{scenario} gave no finite {name}")
    return result


def main():
    parser = argparse.ArgumentParser(description="Run one scenario of the model")
    parser.add_argument("scenario", choices=sorted(SCENARIOS))
    parser.add_argument("--params", required=True, type=Path)
    parser.add_argument("--folder", required=True, type=Path)
    arguments, rest = parser.parse_known_args()
    options = {}
    for index in range(0, len(rest), 2):
        if not rest[index].startswith("--") or index + 1 >= len(rest):
            parser.error(f"options come as --name value pairs: {rest[index:]}")
        text = rest[index + 1]
        value = [float(item) for item in text.split(",")] if "," in text else float(text)
        options[rest[index][2:]] = value
    result = run(arguments.scenario, arguments.params, arguments.folder, **options)
    for name, value in result.items():
        if isinstance(value, list):
            print(f"{name} = {' '.join(f'{item:.6e}' for item in value)}")
        else:
            print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
