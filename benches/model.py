"""Model bench"""

import argparse
import importlib
import importlib.util
import inspect
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, figure, say  # noqa: E402

ROOT = spice.ROOT
DECKS = HERE / "model"
REFERENCE_HZ = 250e6
TARGETS_HZ = tuple(2.5e9 + 25e6 * index for index in range(81))
START_HZ = 4.05e9
WINDOW = (0.25, 0.45)
BANDS = 16
SEARCH_CYCLES = 32
CHECK_CYCLES = 128
PUMP_CODE = 18
LARGEST_CODE = 63
DRIFT_TEMPERATURES = (40.0, 105.0)
# Measure the ring at 40 and 105 C on four bands and scale the corner's table between them: the
# ratio to the corner's table is smooth in band, and the other bands came within 0.09%, 0.06% and
# 0.13% rms (0.24%, 0.21% and 0.32% at most) of their own runs at tt, ss and ff (commit 5ec56b7,
# model bench, schematic), where two runs of one table differ by 0.10%.
DRIFT_BANDS = (0, 5, 10, 15)
CURRENT_SKEWS = (-100e-12, -60e-12, 0.0, 60e-12, 100e-12)
PUMP_SKEWS = tuple(step * 1e-12 for step in range(-20, 21, 5)) + (-100e-12, -60e-12, 60e-12, 100e-12)
PUMP_VC = (0.35,)
# Pump current from 0 V to VDD in 14 equal steps, 50 mV at tt: a pulse longer than the charge
# table runs on it, and Vc approaches a rail along its last step
CURRENT_POINTS = 15
DTC_CODES = tuple(round(index * 255 / 31) for index in range(32))
# Measure the DTC at 40 and 105 C on eight of its codes, one sweep run, and scale the corner's
# table between them likewise, codes 0 and 8 both measured since the ratio bends there at ff:
# within 0.07, 0.11 and 0.25 ps of all 32 at tt, ss and ff (commit 5ec56b7, model bench,
# schematic), where a sweep at 3 ps lies within 0.35 ps of one at 0.5 ps.
DRIFT_DTC_CODES = tuple(DTC_CODES[index] for index in (0, 1, 5, 10, 15, 20, 25, 31))
# Scale the pump current by 3 sigma of iref at the bias cell's row limit of 5%: benches share no
# results, so the row's limit stands in for the measured sigma.
IREF_SIGMA = 0.05
SPREAD_SIGMAS = 3
IREF_SPREAD = (1 - SPREAD_SIGMAS * IREF_SIGMA, 1 + SPREAD_SIGMAS * IREF_SIGMA)
DIVIDER_RATIO = 16
# One period: every clk_div rise after the first clk_vco edge lay within 0.001 ps of the others
# over four periods (commit 5ec56b7, model bench, tt, ss and ff, schematic).
DIVIDER_PERIODS = 1
SAMPLER_CODES = (0, 16, 31)
# Learn G at each 16-bit F after lock at 16 + F: 1/1024, 1/64, 0.2, 0.5 and 1023/1024
# F = 0.2 is the specification's spur run at 4.05 GHz, whose result the study takes as it is.
# Near an integer the update learns once an accumulator period, about 1/16 code a wrap at MU = 4,
# so the other fractions learn three times as long as the specification's run.
LMS_FRACTIONS = (64, 1024, 13107, 32768, 65472)
LMS_INTEGER = 16
SPUR_FRACTION = 13107
SPUR_LEARN_CYCLES = 50000
LMS_LEARN_CYCLES = 150000
# Keep an ideal sampler in the loop bench's step comparison, which runs with LMS off
SAMPLER_OFFSET = 0.0
SAMPLER_TRIM_STEP = 1e-12


def bench_module(name):
    """A block bench of benches/, imported when first needed; one that fails to load fails the bench."""
    try:
        return importlib.import_module(name)
    except Exception as exc:
        raise BenchError(f"benches/{name}.py does not load: {exc}") from exc


def model_module(name):
    """A module of model/ loaded by path, since benches/ holds a loop.py and a model.py of its own."""
    path = ROOT / "model" / f"{name}.py"
    if not path.is_file():
        raise BenchError(f"missing {path}")
    spec = importlib.util.spec_from_file_location(f"model_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# filter values

def filter_values(netlist, rscale, cscale):
    """R1, C1 and C2 of the loop_filter subcircuit, each written as {value*rscale} or {value*cscale}."""
    cells = spice.subcircuits(netlist)
    if "loop_filter" not in cells:
        raise BenchError("netlist lacks loop_filter")
    values = {}
    for line in cells["loop_filter"].splitlines():
        words = line.split()
        if words and words[0].lower() in ("r1", "c1", "c2"):
            name = words[0].lower()
            scale = "rscale" if name[0] == "r" else "cscale"
            match = re.fullmatch(r"\{\s*([^*\s]+)\s*\*\s*" + scale + r"\s*\}", words[3] if len(words) > 3 else "")
            if not match or name in values:
                raise BenchError(f"loop_filter: unreadable or repeated element {line.strip()!r}")
            values[name] = spice.spice_value(match.group(1)) * (rscale if scale == "rscale" else cscale)
    missing = [name for name in ("r1", "c1", "c2") if name not in values]
    if missing:
        raise BenchError("loop_filter lacks " + ", ".join(missing))
    return values["r1"], values["c1"], values["c2"]


# pump law

def law_constants(text):
    """ICP_K and KBAND[0..15] reset values from the register source.

    RESET_KBAND is either one value for every band or a list of sixteen.
    """
    found = re.search(r"\bRESET_ICP_K\s*=\s*(?:\d*'[dD])?(\d+)\s*;", text)
    table = re.search(r"\bRESET_KBAND\b[^=;]*=\s*('\{[^}]*\}|[^;]*);", text)
    if not found or not table:
        raise BenchError("register source lacks RESET_ICP_K or RESET_KBAND")
    entries = [re.sub(r"^\d*'[dD]", "", entry.strip()) for entry in table.group(1).strip("'{}").split(",")]
    if len(entries) == 1:
        entries *= BANDS
    if len(entries) != BANDS or not all(entry.isdigit() for entry in entries):
        raise BenchError(f"RESET_KBAND holds {len(entries)} entries, not one or {BANDS} decimal numbers")
    kband = [int(entry) for entry in entries]
    if int(found.group(1)) <= 0 or min(kband) <= 0:
        raise BenchError("RESET_ICP_K or a RESET_KBAND value is zero")
    return int(found.group(1)), kband


def read_law():
    """Pump law constants from the one RTL source that defines them."""
    sources = [path for path in sorted((ROOT / "rtl").glob("*.sv")) if "RESET_ICP_K" in path.read_text()]
    if len(sources) != 1:
        raise BenchError(f"{len(sources)} RTL sources define RESET_ICP_K, not one")
    say(f"pump law constants from {sources[0].relative_to(ROOT)}")
    return law_constants(sources[0].read_text())


def pump_code(icp_k, integer_word, kband):
    """icp = clamp(round(ICP_K N / KBAND[band]), 1, 63) with N the integer word, halves rounded up."""
    return min(max((2 * icp_k * integer_word + kband) // (2 * kband), 1), LARGEST_CODE)


# tuning table

def curves(table):
    """Vc and frequency in Hz of each band, Vc rising, from rows (band, vc, f_ghz)."""
    out = {}
    for band in range(BANDS):
        rows = sorted((row[1], row[2] * 1e9) for row in table if row[0] == band)
        if len(rows) < 2:
            raise BenchError(f"tuning table: band {band} has {len(rows)} points")
        control, frequency = (numpy.array(column, dtype=float) for column in zip(*rows))
        if not numpy.all(numpy.isfinite(frequency)) or frequency.min() <= 0:
            raise BenchError(f"tuning table: band {band} holds a frequency that is not positive")
        if numpy.any(numpy.diff(control) <= 0) or numpy.any(numpy.diff(frequency) >= 0):
            raise BenchError(f"tuning table: band {band} does not fall as Vc rises")
        out[band] = (control, frequency)
    return out


def segment(control, vc):
    """Index of the table segment that holds vc, the end segments reaching beyond the table."""
    return int(min(max(numpy.searchsorted(control, vc) - 1, 0), control.size - 2))


def frequency_at(curve, vc):
    """Frequency of one band at vc by linear interpolation in Vc."""
    control, frequency = curve
    index = segment(control, vc)
    slope = (frequency[index + 1] - frequency[index]) / (control[index + 1] - control[index])
    return float(frequency[index] + slope * (vc - control[index]))


def slope_at(curve, vc):
    """Magnitude of the tuning slope in Hz/V at vc: each segment's slope holds at its middle,
    linear between middles and constant beyond the outer ones. At a table point this is the
    central difference."""
    control, frequency = curve
    middles = (control[:-1] + control[1:]) / 2
    slopes = numpy.diff(frequency) / numpy.diff(control)
    return float(-numpy.interp(vc, middles, slopes))


def lock_point(curve, target):
    """Vc where one band reaches the target, by linear interpolation in the table (the end
    segments reach beyond it), and the tuning slope's magnitude there in Hz/V."""
    control, frequency = curve
    index = 0
    while index < control.size - 2 and frequency[index + 1] > target:
        index += 1
    slope = (frequency[index + 1] - frequency[index]) / (control[index + 1] - control[index])
    vc = float(control[index] + (target - frequency[index]) / slope)
    return vc, slope_at(curve, vc)


def count(frequency, target, cycles):
    """clk_div edges counted over a number of reference cycles, the divider at the target's ratio."""
    return math.floor(cycles * frequency / target)


def search(table_curves, vmid, target):
    """Band that the search keeps, band 0 fastest, every count at vmid on the tuning table."""
    return search_by(lambda band: frequency_at(table_curves[band], vmid), target)


def search_by(frequency, target):
    """Band that the search keeps, band 0 fastest, from each band's frequency at vmid, which
    frequency(band) gives in Hz when the search first visits the band.

    Start at band 8 and take three successive-approximation steps over 32 cycles, each clearing
    the bit under trial when the ring is slow and setting the next. Count the fourth trial over
    128 cycles, then its neighbour across the target, and keep the neighbour only when its count
    is strictly nearer.
    """
    def error(band, cycles):
        return count(frequency(band), target, cycles) - cycles

    band = 8
    for step in range(3):
        if error(band, SEARCH_CYCLES) < 0:
            band &= ~(8 >> step)
        band |= 4 >> step
    trial = error(band, CHECK_CYCLES)
    if trial >= 0 and band == BANDS - 1:
        return band
    neighbour = band + 1 if trial >= 0 else band - 1
    return neighbour if abs(error(neighbour, CHECK_CYCLES)) < abs(trial) else band


def loop_rows(table, vmid, filter_rc, icp_step, law, targets=TARGETS_HZ, reference=REFERENCE_HZ):
    """Search, lock point, pump code and loop figures for each target."""
    loop = model_module("loop")
    icp_k, kband = law
    r1, c1, c2 = filter_rc
    table_curves = curves(table)
    rows = []
    for target in targets:
        band = search(table_curves, vmid, target)
        vc, kvco = lock_point(table_curves[band], target)
        ratio = target / reference
        code = pump_code(icp_k, int(math.floor(ratio)), kband[band])
        figures = loop.Loop(icp=code * icp_step, r1=r1, c1=c1, c2=c2, kvco=kvco, n=ratio,
                            fref=reference).figures()
        rows.append({"target_hz": target, "band": band, "vc": vc, "kvco": kvco, "code": code, **figures})
    return rows


def loop_summary(rows):
    """Least and largest bandwidth in MHz and least phase margin, each with its row."""
    if not rows:
        raise BenchError("no loop rows")
    low = min(rows, key=lambda row: row["bandwidth_hz"])
    high = max(rows, key=lambda row: row["bandwidth_hz"])
    margin = min(rows, key=lambda row: row["phase_margin_deg"])
    return {"bw_min_mhz": (measure.worst([row["bandwidth_hz"] for row in rows], "min") / 1e6, low),
            "bw_max_mhz": (measure.worst([row["bandwidth_hz"] for row in rows], "max") / 1e6, high),
            "pm_min_deg": (measure.worst([row["phase_margin_deg"] for row in rows], "min"), margin)}


def spread_rows(table, vmid, filter_rc, icp_step, law, spread=IREF_SPREAD, targets=TARGETS_HZ):
    """Loop rows with the pump current scaled by each factor of the reference's spread, keyed by factor.

    The search and the pump code do not see iref, so only the current moves.
    """
    return {scale: loop_rows(table, vmid, filter_rc, icp_step * scale, law, targets) for scale in spread}


def spread_summary(rows_by_scale):
    """Least and largest bandwidth in MHz and least phase margin over every factor of the spread,
    each with its row and factor."""
    if not rows_by_scale:
        raise BenchError("no spread rows")
    tagged = [{**row, "scale": scale} for scale, rows in rows_by_scale.items() for row in rows]
    summary = loop_summary(tagged)
    return {"bw_min_spread_mhz": summary["bw_min_mhz"], "bw_max_spread_mhz": summary["bw_max_mhz"],
            "pm_min_spread_deg": summary["pm_min_deg"]}


def outside_window(rows):
    """Rows whose locked Vc at the corner temperature lies outside the control window."""
    return [row for row in rows if not WINDOW[0] <= row["vc"] <= WINDOW[1]]


def worse_thermal(first, second):
    """The worse of two thermal ramps, figure by figure."""
    names = ("thermal_phase_error_ps", "thermal_cycle_slips", "thermal_band_changes")
    for result in (first, second):
        missing = [name for name in names if name not in result]
        if missing:
            raise BenchError("thermal result lacks " + ", ".join(missing))
    return {name: measure.worst([first[name], second[name]], "max") for name in names}


# measurements

def ring_table(env, temperature=None, reference=None, margin=None, bands=tuple(range(BANDS))):
    """Tuning table rows (band, vc, f_ghz) of the listed bands at one temperature (None for the
    corner's).

    Without a reference one chain of runs over every band, each band timed from the slower one;
    with a table at another temperature, each listed band timed from its own rows there with a
    margin, two runs at once.
    """
    ring = bench_module("ring")
    options = {} if temperature is None else {"temperature": temperature}
    bands = sorted(set(bands))
    if not bands or bands[0] < 0 or bands[-1] >= BANDS:
        raise BenchError(f"ring table: bands {bands} outside 0 to {BANDS - 1}")
    if reference is None:
        if bands != list(range(BANDS)):
            raise BenchError("ring table: a chain without a reference runs every band")
        waves = ring.simulate(env, 0, BANDS, **options)
    else:
        rows = ring.by_band(reference)
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(ring.simulate, env, band, 1, reference=rows, margin=margin, **options)
                    for band in bands]
            waves = {}
            for job in jobs:
                waves.update(job.result())
    table = []
    for band in bands:
        wave = waves.get(band, {})
        if "time" not in wave or "v(clk_vco)" not in wave or "windows" not in wave:
            raise BenchError(f"ring band {band}: waveform lacks time, v(clk_vco) or its windows")
        for control, (start, stop) in zip(ring.CONTROL, wave["windows"]):
            frequency = ring.window_frequency(wave["time"], wave["v(clk_vco)"], env["vdd"], start, stop)
            table.append((band, control, frequency / 1e9))
    label = "corner" if temperature is None else f"{temperature:g} C"
    say(f"ring at {label}: band {bands[0]} {table[0][2]:.3f} to {table[len(ring.CONTROL) - 1][2]:.3f} GHz, "
        f"band {bands[-1]} {table[-len(ring.CONTROL)][2]:.3f} to {table[-1][2]:.3f} GHz")
    return table


def scaled_ring(corner, measured):
    """A tuning table of every band at another temperature from the rows of some bands there:
    each other band at each Vc takes the corner's frequency times the ratio of the two tables,
    interpolated linearly in band between the measured bands. The measured bands must include
    the first and the last, each at every Vc of the corner's table."""
    ours = {(band, vc): frequency for band, vc, frequency in corner}
    theirs = {(band, vc): frequency for band, vc, frequency in measured}
    if len(ours) != len(corner) or len(theirs) != len(measured):
        raise BenchError("scaled ring: a band and Vc given twice")
    bands = sorted({band for band, _ in theirs})
    controls = sorted({vc for _, vc in ours})
    if not bands or bands[0] != 0 or bands[-1] != BANDS - 1:
        raise BenchError(f"scaled ring: measured bands {bands} do not span 0 to {BANDS - 1}")
    missing = [(band, vc) for band in bands for vc in controls if (band, vc) not in theirs or (band, vc) not in ours]
    if missing or set(theirs) - set(ours):
        raise BenchError(f"scaled ring: the tables do not share their points, {missing[:3]}")
    rows = []
    for band, vc, frequency in sorted(corner):
        if (band, vc) in theirs:
            rows.append((band, vc, theirs[band, vc]))
        else:
            ratio = numpy.interp(band, bands, [theirs[known, vc] / ours[known, vc] for known in bands])
            rows.append((band, vc, float(frequency * ratio)))
    return rows


def ring_tables(env):
    """Tuning tables at the corner's temperature and at 40 and 105 C, keyed by temperature, and
    the rows measured at each.

    The corner's table runs as one chain over every band. Each further table, nearest first,
    measures DRIFT_BANDS timed from the nearest table already made and scales the corner's table
    for the other bands.
    """
    ring = bench_module("ring")
    tables = {env["temp"]: ring_table(env)}
    measured = dict(tables)
    remaining = [temperature for temperature in DRIFT_TEMPERATURES if temperature != env["temp"]]
    while remaining:
        temperature = min(remaining, key=lambda wanted: min(abs(wanted - known) for known in tables))
        nearest = min(tables, key=lambda known: abs(known - temperature))
        measured[temperature] = ring_table(env, temperature, tables[nearest],
                                           ring.temperature_margin(temperature - nearest), bands=DRIFT_BANDS)
        tables[temperature] = scaled_ring(tables[env["temp"]], measured[temperature])
        remaining.remove(temperature)
    return tables, measured


def temperature_label(temperature):
    """A temperature for progress lines, None being the corner's own."""
    return "the corner temperature" if temperature is None else f"{temperature:g} C"


def pump_points(env, vc, skews, temperature=None):
    """(skew, charge) of each skew at one Vc, code 18, one transient of the charge deck at one
    temperature (None for the corner's)."""
    pfd_cp = bench_module("pfd_cp")
    name = f"pump_vc{int(round(vc * 1000))}" + ("" if temperature is None else f"_t{temperature:g}")
    bench = pfd_cp.Bench(env, name=name, seeds=(), temperature=temperature)
    _, points = bench.run(0, vc, list(skews), reltol=pfd_cp.GAIN_RELTOL, step=pfd_cp.GAIN_STEP)
    return points


def pump_tables(env):
    """Charge tables {temperature: {vc: points}} at the corner's temperature and at 40 and 105 C,
    the corner's process and supply kept, two transients at once."""
    wanted = [None] + [temperature for temperature in DRIFT_TEMPERATURES if temperature != env["temp"]]
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {(temperature, vc): pool.submit(pump_points, env, vc, PUMP_SKEWS, temperature)
                for temperature in wanted for vc in PUMP_VC}
        tables = {}
        for (temperature, vc), job in jobs.items():
            tables.setdefault(env["temp"] if temperature is None else temperature, {})[vc] = job.result()
    return tables


def pump_currents(env, temperature=None):
    """(Vc, source, sink) at code 18 at CURRENT_POINTS levels from 0 V to VDD, source into Vc and sink
    out of it in A, one DC sweep with Vc held by the deck, at one temperature (None for the
    corner's)."""
    pump = bench_module("pump")
    run = spice.folder(env["dir"], "pump_current" + ("" if temperature is None else f"_t{temperature:g}"))
    if temperature is not None:
        spice.header_at(run, temperature)
    step = env["vdd"] / (CURRENT_POINTS - 1)
    values = spice.run(DECKS / "pump_current.sp", run, params={"vc_step": step, **pump.code_bits(PUMP_CODE, "icp")})
    return current_rows(values, step, temperature)


def current_rows(values, step, temperature=None):
    """(Vc, source, sink) rows of the pump current deck's printed values at levels a step apart."""
    if spice.need(values, "points") != CURRENT_POINTS:
        raise BenchError(f"pump current: the sweep gave {values['points']:g} points, not {CURRENT_POINTS}")
    rows = []
    for index in range(CURRENT_POINTS):
        sink, source, level = spice.need(values, f"sink_current_{index}", f"source_current_{index}",
                                         f"vc_level_{index}")
        if abs(level - index * step) > 1e-6:
            raise BenchError(f"pump current: Vc held at {level:.6f} V, not {index * step:.6f} V")
        rows.append((level, source, sink))
    middle = rows[CURRENT_POINTS // 2]
    say(f"pump current at code {PUMP_CODE}, {temperature_label(temperature)}: source {middle[1] * 1e6:.2f} uA, "
        f"sink {middle[2] * 1e6:.2f} uA at {middle[0]:.3f} V; source {rows[-1][1] * 1e9:+.2f} nA at VDD, "
        f"sink {rows[0][2] * 1e9:+.2f} nA at 0 V")
    return rows


def at_temperatures(env, measure):
    """measure(env, temperature) keyed by temperature: at the corner's own (no temperature given)
    and at 40 and 105 C."""
    out = {env["temp"]: measure(env)}
    for temperature in DRIFT_TEMPERATURES:
        if temperature not in out:
            out[temperature] = measure(env, temperature)
    return out


def current_tables(env):
    """Pump current tables {temperature: rows} at the corner's temperature and at 40 and 105 C."""
    return at_temperatures(env, pump_currents)


def pump_step(points, temperature=None):
    """Pump current per code step from the slopes beyond 40 ps of skew at code 18."""
    pfd_cp = bench_module("pfd_cp")
    current, source, sink = pfd_cp.pump_current(points, 0.0)
    say(f"pump at code {PUMP_CODE}, {temperature_label(temperature)}: source {source * 1e6:.2f} uA, "
        f"sink {sink * 1e6:.2f} uA")
    return current / PUMP_CODE


def balance(points):
    """Skew at which the charge table crosses zero, the pump's static offset, by the runner's own search."""
    runner = model_module("runner")
    try:
        return runner.pump_balance(points)
    except runner.ModelError as exc:
        raise BenchError(f"charge table: {exc}") from exc


def vmid(env, temperature=None):
    """The bias cell's vmid from an operating point at one temperature (None for the corner's)."""
    run = spice.folder(env["dir"], "vmid" + ("" if temperature is None else f"_t{temperature:g}"))
    if temperature is not None:
        spice.header_at(run, temperature)
    values = spice.run(DECKS / "vmid.sp", run)
    value = spice.need(values, "vmid_v")
    if not 0.2 * env["vdd"] < value < 0.8 * env["vdd"]:
        raise BenchError(f"vmid {value:.3f} V at {temperature_label(temperature)} is far from mid-supply")
    say(f"vmid {value:.4f} V at {temperature_label(temperature)}")
    return value


def vmids(env):
    """vmid at the corner's temperature and at 40 and 105 C, keyed by temperature."""
    return at_temperatures(env, vmid)


def divider_delay(env):
    """clk_vco rise to clk_div rise at 4.05 GHz, ratio 16, from a short run of the divider deck."""
    divider = bench_module("divider")
    cells = Path(env["netlist"]).read_text()
    wave = divider.run_one(env, cells, "divider", START_HZ, [DIVIDER_RATIO] * DIVIDER_PERIODS)
    level = 0.5 * env["vdd"]
    vco = measure.crossings(wave["time"], wave["v(clk_vco)"], level, "rise")
    div = measure.crossings(wave["time"], wave["v(clk_div)"], level, "rise")
    # Drop the rise at power-up, before any clk_vco edge
    div = div[div > vco[0]] if vco.size else div[:0]
    if div.size < 2:
        raise BenchError(f"divider: {div.size} clk_div rises after the first clk_vco edge")
    delays = [edge - vco[vco < edge][-1] for edge in div]
    say(f"divider delay {numpy.mean(delays) * 1e12:.1f} ps")
    return float(numpy.mean(delays))


def dtc_rows(env, temperature, codes=DTC_CODES):
    """DTC delay of each listed code at one temperature (None for the corner's), rows (code, delay_s)."""
    dtc = bench_module("dtc")
    rows = dtc.table(env, env["dir"] / "dtc", temperature=temperature, codes=codes)
    if [code for code, _ in rows] != sorted(codes):
        raise BenchError("DTC table does not hold every listed code")
    label = "corner" if temperature is None else f"{temperature:g} C"
    say(f"DTC at {label}: {rows[0][1] * 1e12:.1f} to {rows[-1][1] * 1e12:.1f} ps")
    return [(int(code), float(delay)) for code, delay in rows]


def scaled_dtc(corner, measured):
    """A DTC table of every code of the corner's table at another temperature from the rows of
    some codes there: each other code takes the corner's delay times the ratio of the two tables,
    interpolated linearly in code. The measured codes must include the corner's first and last."""
    ours, theirs = dict(corner), dict(measured)
    if len(ours) != len(corner) or len(theirs) != len(measured):
        raise BenchError("scaled DTC: a code given twice")
    codes = sorted(theirs)
    if not codes or set(codes) - set(ours) or codes[0] != min(ours) or codes[-1] != max(ours):
        raise BenchError(f"scaled DTC: measured codes {codes} are not codes of the corner's table spanning it")
    ratio = [theirs[code] / ours[code] for code in codes]
    return [(code, theirs[code] if code in theirs else float(delay * numpy.interp(code, codes, ratio)))
            for code, delay in sorted(corner)]


def sampler_figures(env):
    """The sampling flop's nominal offset at the centre code and its trim step, by the sampler
    bench's own search at codes 0, 16 and 31."""
    sampler = bench_module("sampler")
    bench = sampler.Bench(env, seeds=())
    with ThreadPoolExecutor(max_workers=2) as pool:
        offsets = sampler.measure_trim(bench, pool, SAMPLER_CODES)
    _, step, _ = sampler.trim_step(offsets)
    offset = offsets[sampler.CENTRE_CODE]
    say(f"sampler: offset {offset * 1e12:+.2f} ps at code {sampler.CENTRE_CODE}, trim step {step * 1e12:.3f} ps")
    return offset, step


def offset_row(path, folder):
    """OFFSET's worst error in trim steps against detector offsets planted in the pump tables, with the
    sampler's offset and trim step of the parameter file; its CPU minutes printed."""
    start = spice.cpu_minutes()
    result = run_model("offset_error", path, folder)
    for planted, steps, error, skew in zip(result["planted_ps"], result["offset_steps"],
                                           result["offset_errors_steps"], result["mean_skew_ps"]):
        say(f"offset planted {planted:+.1f} ps: OFFSET {steps:+.0f} steps, error {error:+.3f} steps "
            f"({error * result['trim_step_ps']:+.3f} ps), mean detector skew {skew:+.2f} ps")
    worst = need(result, "offset_error_steps")
    say(f"offset row: worst error {worst:.3f} steps, {need(result, 'offset_error_ps'):.3f} ps, at a trim step of "
        f"{result['trim_step_ps']:.3f} ps, in {spice.cpu_minutes() - start:.2f} CPU minutes")
    figure("offset_error_steps", worst)


# model

def write_parameters(path, env, tables, pump, currents, step, dtc_tables, filter_rc, mids, delay, sampling):
    """The model's parameter file; pump, currents and mids keyed by temperature like the ring and DTC
    tables, sampling the sampler's (offset, trim step)."""
    params = model_module("params")
    records = {
        "vdd": [(env["vdd"],)], "temp": [(env["temp"],)], "fref": [(REFERENCE_HZ,)],
        "ring": [(temperature, band, vc, f_ghz * 1e9) for temperature, table in tables.items()
                 for band, vc, f_ghz in table],
        "pump": [(temperature, vc, skew, charge) for temperature, table in pump.items()
                 for vc, points in table.items() for skew, charge in points],
        "pump_current": [(temperature, vc, source, sink) for temperature, rows in currents.items()
                         for vc, source, sink in rows],
        "icp_step": [(step,)],
        "dtc": [(temperature, code, delay) for temperature, rows in dtc_tables.items() for code, delay in rows],
        "filter": [filter_rc], "vmid": [(temperature, value) for temperature, value in mids.items()],
        "sampler_offset": [(sampling[0],)],
        "sampler_trim_step": [(sampling[1],)], "divider_delay": [(delay,)],
    }
    scaled = ", ".join(f"{temperature:g}" for temperature in sorted(tables) if temperature != env["temp"])
    comments = [f"corner {env['corner']}, measured by benches/model.py",
                f"ring at {scaled} C: bands {', '.join(str(band) for band in DRIFT_BANDS)} measured, the others scaled "
                "from the corner's table; DTC likewise at codes " + ", ".join(str(code) for code in DRIFT_DTC_CODES)]
    try:
        params.write(path, records, comments=comments)
    except params.ParameterError as exc:
        raise BenchError(f"parameter file: {exc}") from exc


def run_model(scenario, path, folder, **options):
    """One scenario of the model runner; any failure is a bench failure."""
    runner = model_module("runner")
    shown = {name: f"{len(value)} values" if isinstance(value, list) else value for name, value in options.items()}
    say(f"model: {scenario} {shown or ''}")
    try:
        return runner.run(scenario, path, folder, **options)
    except Exception as exc:
        raise BenchError(f"model {scenario}: {exc}") from exc


def need(result, name):
    """One finite figure of a model result."""
    if name not in result or not isinstance(result[name], (int, float)) or not math.isfinite(result[name]):
        raise BenchError(f"model result lacks a finite {name}")
    return float(result[name])


def calibrated_spur(result):
    """The fractional spur of a record whose calibration held, else a bench failure."""
    spur = need(result, "frac_spur_dbc")
    cal_fail, gain, gain_after = (need(result, name) for name in ("cal_fail", "gain", "gain_after"))
    if cal_fail != 0 or gain_after != gain:
        raise BenchError(f"frac_spur: CAL_FAIL {cal_fail:g}, G {gain:g} to {gain_after:g} through the record "
                         f"against a true gain of {result.get('true_gain', math.nan):.2f}, spur {spur:.1f} dBc")
    return spur


def fraction_label(fraction):
    """A 16-bit F as N + F/65536 for progress lines."""
    return f"{LMS_INTEGER} + {fraction}/65536"


def worst_spur(rows, name="frac_spur_dbc"):
    """The largest spur of a set of fraction rows, and its row."""
    if not rows or any(name not in row for row in rows):
        raise BenchError(f"fraction rows lack {name}")
    value = measure.worst([row[name] for row in rows], "max")
    return value, next(row for row in rows if row[name] == value)


def lms_error(rows):
    """The worst |G - measured steps per VCO period| of a set of fraction rows, and its row; a row
    with CAL_FAIL set or a G that moved through its record fails."""
    if not rows:
        raise BenchError("no fraction rows")
    errors = []
    for row in rows:
        calibrated_spur(row)
        errors.append(abs(need(row, "gain") - need(row, "true_gain")))
    value = measure.worst(errors, "max")
    return value, rows[errors.index(value)]


def fraction_study(path, folder, spur_result):
    """Spur and LMS convergence at each fraction, then the floor with G fixed at the measured steps
    per VCO period; prints the worst of each and fails on any refused record."""
    runner = model_module("runner")
    started = spice.cpu_minutes()
    rows, floors, refused = [], [], []
    for fraction in LMS_FRACTIONS:
        target = (LMS_INTEGER + fraction / 65536) * REFERENCE_HZ
        cycles = runner.record_cycles(fraction)
        try:
            if fraction == SPUR_FRACTION:
                result = spur_result
            else:
                result = run_model("frac_spur", path, folder, target_hz=target, converge=LMS_LEARN_CYCLES,
                                   cycles=cycles)
            rows.append({**result, "fraction": fraction})
            say(f"{fraction_label(fraction)}: G {result['gain']:g} against {result['true_gain']:.2f}, "
                f"CAL_FAIL {result['cal_fail']:g}, spur {result['frac_spur_dbc']:.1f} dBc")
            fixed = int(round(result["true_gain"]))
            floor = run_model("frac_floor", path, folder, target_hz=target, gain=fixed, cycles=cycles)
            floors.append({**floor, "fraction": fraction})
            say(f"{fraction_label(fraction)}: G fixed at {fixed}, spur {floor['frac_floor_dbc']:.1f} dBc")
        except BenchError as exc:
            refused.append(f"{fraction_label(fraction)}: {exc}")
            say(f"{fraction_label(fraction)}: {exc}")

    # Print what ran, then fail on what did not
    if rows:
        value, row = worst_spur(rows)
        say(f"worst fractional spur {value:.2f} dBc at {fraction_label(row['fraction'])}")
        figure("frac_spur_worst_dbc", value)
        value, row = lms_error(rows)
        say(f"worst LMS error {value:.2f} codes at {fraction_label(row['fraction'])}")
        figure("lms_error_codes", value)
    if floors:
        value, row = worst_spur(floors, "frac_floor_dbc")
        say(f"floor with G fixed: worst {value:.2f} dBc at {fraction_label(row['fraction'])}")
        figure("frac_spur_floor_dbc", value)
    figure("fractions_cpu_minutes", spice.cpu_minutes() - started)
    if refused:
        raise BenchError("fraction study: " + "; ".join(refused))


# bench

def print_loop(rows):
    """Print the loop figures over every searched band."""
    for band in sorted({row["band"] for row in rows}):
        mine = [row for row in rows if row["band"] == band]
        say(f"band {band:2d}: {mine[0]['target_hz'] / 1e9:.3f} to {mine[-1]['target_hz'] / 1e9:.3f} GHz, "
            f"codes {min(row['code'] for row in mine)} to {max(row['code'] for row in mine)}, "
            f"Kvco {min(row['kvco'] for row in mine) / 1e9:.2f} to {max(row['kvco'] for row in mine) / 1e9:.2f} GHz/V, "
            f"bandwidth {min(row['bandwidth_hz'] for row in mine) / 1e6:.2f} to "
            f"{max(row['bandwidth_hz'] for row in mine) / 1e6:.2f} MHz, "
            f"margin {min(row['phase_margin_deg'] for row in mine):.1f} deg")
    for row in outside_window(rows):
        say(f"{row['target_hz'] / 1e9:.3f} GHz locks band {row['band']} at Vc {row['vc']:.3f} V, "
            "outside the window: its slope is the end segment's")
    summary = loop_summary(rows)
    for name, (value, row) in summary.items():
        say(f"{name}: {value:.3f} at {row['target_hz'] / 1e9:.3f} GHz, band {row['band']}, code {row['code']}")
        figure(name, value)


def print_spread(rows_by_scale):
    """Print the loop figures over every searched band at each end of the reference's spread."""
    for scale, rows in rows_by_scale.items():
        summary = loop_summary(rows)
        say(f"iref x {scale:.2f}: bandwidth {summary['bw_min_mhz'][0]:.3f} to {summary['bw_max_mhz'][0]:.3f} MHz, "
            f"margin {summary['pm_min_deg'][0]:.1f} deg")
    for name, (value, row) in spread_summary(rows_by_scale).items():
        say(f"{name}: {value:.3f} at iref x {row['scale']:.2f}, {row['target_hz'] / 1e9:.3f} GHz, "
            f"band {row['band']}, code {row['code']}")
        figure(name, value)


def gains(env, base):
    """Bandwidth and phase margin from the ring at the corner temperature and the pump current."""
    law = read_law()
    say(f"pump law: ICP_K {law[0]}, KBAND {law[1]}")

    # Measure the gains
    filter_rc = filter_values(Path(env["netlist"]).read_text(), env["rscale"], env["cscale"])
    say(f"filter: R1 {filter_rc[0]:.4g} ohm, C1 {filter_rc[1]:.4g} F, C2 {filter_rc[2]:.4g} F")
    mid = vmid(env)
    step = pump_step(pump_points(env, 0.35, CURRENT_SKEWS))
    table = ring_table(env)

    # Check the loop over the searched bands
    print_loop(loop_rows(table, mid, filter_rc, step, law))

    # Check the loop at iref +- 3 sigma
    print_spread(spread_rows(table, mid, filter_rc, step, law))


def check_interfaces():
    """Fail before any run when a block bench lacks a function that the full mode calls."""
    divider = bench_module("divider")
    dtc = bench_module("dtc")
    ring = bench_module("ring")
    sampler = bench_module("sampler")
    wanted = [(sampler, "Bench"), (sampler, "measure_trim"), (sampler, "trim_step"), (ring, "simulate"), (ring, "drift"), (ring, "gain_spread"), (ring, "windows"), (ring, "by_band"),
              (ring, "temperature_margin"), (ring, "window_frequency"), (dtc, "table"), (divider, "run_one")]
    missing = [f"{module.__name__}.{name}" for module, name in wanted if not hasattr(module, name)]
    if missing:
        raise BenchError("missing " + ", ".join(missing))
    parameters = inspect.signature(ring.simulate).parameters
    if "temperature" not in parameters or "reference" not in parameters:
        raise BenchError("ring.simulate takes no temperature or no reference")
    model_module("runner")


def full(env, base):
    """Every block at its corner, the parameter file, the loop figures and the model's scenarios."""
    check_interfaces()
    ring = bench_module("ring")
    law = read_law()
    say(f"pump law: ICP_K {law[0]}, KBAND {law[1]}")

    # Measure the blocks
    filter_rc = filter_values(Path(env["netlist"]).read_text(), env["rscale"], env["cscale"])
    say(f"filter: R1 {filter_rc[0]:.4g} ohm, C1 {filter_rc[1]:.4g} F, C2 {filter_rc[2]:.4g} F")
    mids = vmids(env)
    mid = mids[env["temp"]]
    pump = pump_tables(env)
    steps = {temperature: pump_step(pump[temperature][PUMP_VC[0]], temperature) for temperature in sorted(pump)}
    for temperature, each in steps.items():
        say(f"at {temperature:g} C: pump {each * PUMP_CODE * 1e6:.2f} uA at code {PUMP_CODE}, offset "
            f"{balance(pump[temperature][PUMP_VC[0]]) * 1e12:+.2f} ps at Vc {PUMP_VC[0]} V, vmid {mids[temperature]:.4f} V")
    step = steps[env["temp"]]
    currents = current_tables(env)
    delay = divider_delay(env)
    sampling = sampler_figures(env)
    dtc_tables = {env["temp"]: dtc_rows(env, None)}
    for temperature in DRIFT_TEMPERATURES:
        if temperature not in dtc_tables:
            dtc_tables[temperature] = scaled_dtc(dtc_tables[env["temp"]], dtc_rows(env, temperature, DRIFT_DTC_CODES))
    tables, measured = ring_tables(env)

    # Check the loop over the searched bands
    print_loop(loop_rows(tables[env["temp"]], mid, filter_rc, step, law))

    # Take drift and gain spread from measured rows alone
    figure("ring_drift_pct_per_c", ring.drift(measured[40.0], measured[105.0]))
    figure("kvco_spread_pct", measure.worst((ring.gain_spread(table) for table in measured.values()), "max"))

    # Write the parameters
    path = base / "parameters.txt"
    write_parameters(path, env, tables, pump, currents, step, dtc_tables, filter_rc, mids, delay, sampling)
    say(f"parameters written to {path}")

    # Run the model
    folder = base / "runs"
    window = run_model("lock_window", path, folder, targets=list(TARGETS_HZ))
    figure("vc_margin_mv", need(window, "vc_margin_mv"))
    worst_target = need(window, "worst_target_hz")
    hopped = run_model("hop", path, folder)
    figure("hop_settle_us", need(hopped, "hop_settle_us"))
    figure("hop_locked_us", need(hopped, "hop_locked_us"))
    figure("hop_locked_ppm", need(hopped, "hop_locked_ppm"))
    offset_row(path, folder)
    targets = sorted({START_HZ, worst_target})
    ramps = [run_model("thermal", path, folder, target_hz=target) for target in targets]
    for name, value in worse_thermal(ramps[0], ramps[-1]).items():
        figure(name, value)
    spur = run_model("frac_spur", path, folder, converge=SPUR_LEARN_CYCLES,
                     cycles=model_module("runner").record_cycles(SPUR_FRACTION))
    figure("frac_spur_dbc", calibrated_spur(spur))
    fraction_study(path, folder, spur)


def main():
    parser = argparse.ArgumentParser(description="Model bench")
    parser.add_argument("--gains", action="store_true", help="measure the gains and print the loop figures only")
    arguments = parser.parse_args()

    def body():
        env = spice.corner()
        env["dir"] = env["dir"] / ("model_gain" if arguments.gains else "model")
        env["dir"].mkdir(parents=True, exist_ok=True)
        say(f"corner {env['corner']}, {'gains' if arguments.gains else 'full'} mode")
        (gains if arguments.gains else full)(env, env["dir"])
        figure("cpu_minutes", spice.cpu_minutes())

    spice.main(body)


if __name__ == "__main__":
    main()
