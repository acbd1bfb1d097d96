"""Closed loop on transistors"""

import argparse
import subprocess
from pathlib import Path

import numpy

import core
import measure
import model as model_bench
import spice
from spice import BenchError, say

HERE = Path(__file__).resolve().parent / "loop"

TARGET_HZ = 4.05e9
REFERENCE_HZ = core.REFERENCE_HZ
PERIOD = 1 / REFERENCE_HZ
INTEGER_WORD = 16
FRACTION_WORD = 13107          # 0.2 of 2^16
FRACTION_ONE = 1 << 16
DIVIDER_LATENCY = 1            # the ratio set after clk_div rise k fixes the period after rise k + 1
PHASE_STEP = 40e-12            # reference edges move earlier, so clk_div comes late
STEP_EDGE = 1                  # first reference edge moved by the step
ANCHOR_EDGE = DIVIDER_LATENCY + 1  # first edge whose code is not left by reset; the grid runs from it
STOP_TIME = 200e-9
LAST_CYCLES = 32
DRIFT_HALF = 16
ANSWER_CYCLES = 8
RESET_RELEASE = 0.05e-9
FIRST_FALL = 0.1e-9
FIRST_EDGE = 1.5e-9           # from the settled state to the first clk_div edge
EDGE = 20e-12
# Settle 8.5 ns, past the clk_div edge after the settled instant: that edge came at 3.97, 7.94
# and 3.67 ns at tt, ss and ff, and the 10 ns runs found no instant after it (commit 2a51a67,
# loop bench, schematic).
SETTLE_TIME = "8.5n"
PRESET_TRIMS = 3               # after a short run and up to two long ones; the last long run must meet the aim
DUMP_TOLERANCE = 2e-3
COARSE_STOP = 12e-9            # first pump-off run, for the first trim and the edges' skews
TRIM_STOP = 32e-9              # pump-off run: three whole 10 ns windows from the first clk_div edge
TRIM_FROM = 15e-9              # the trim's frequency, after the ring and its bias have settled
TRIM_EDGES = 8                 # reference edges through the pump-off run, so the detector runs as locked
START_WINDOW = 10e-9
REFINE_MARGIN = 1e-9           # placing run: past the anchor edge's clk_div partner
PLACE_TOLERANCE = 0.5e-12      # largest move of an edge from the pump-off run without a placing run
BALANCE_STATES = 40            # modulator states over which the locked pump charge sums to zero
SETTLE_CYCLES = 5000
CODE_MATCH = 0.9
CODE_SLACK = 1
PATTERN_START = 2
ROUNDING_STEP = 50             # patterns of five cycles: moves the model's codes about a tenth of a code
ROUNDING_TURNS = 12            # covers a whole code at G above 110
PRESET_TOLERANCE = 10e-6       # half the start row's 20 ppm, for the spread between windows
GAIN_SPAN = 25e-3              # oscillator runs within this of the lock point set the referral gain
GAIN_REACH = 5e-3              # least Vc range of those runs

# Keep the step at 4 ps, 60 a VCO period: at 5 ps the whole deck stopped with "timestep too
# small", and the kit's devices do not shorten the step at edges. A run that still stops is
# repeated once at a shorter step. Against 2.5 ps, a 4 ps step moved clk_div edges by 4.9 ps
# over 20 ns of the tt loop, a ring error of 2.8e-4 that the preset trim takes up. Start ff at
# 2 ps: its deck stopped within 1.6 ns at 4 and 3 ps, with Gear too, and 125 ns into the run at
# 2.5 ps. Each stop is a Newton iterate on NaN that no shorter step recovers from, as ngspice
# restarts the step from that iterate (failure note "Loop at ff stopping at a 2.5 ps step").
# With the whole sampler in the core, all seven 4 ps runs at tt stopped within 1.2 CPU minutes
# and the 2 ps runs at ff stopped (commit 5ec56b7); the decks carry its input cell instead. With
# that cell the ff deck still stopped 1.1 ns in at 4 ps and 6.0 ns in at 3 ps (commit 2a51a67).
STEPS = {"tt": ["4p", "2.5p"], "ss": ["4p", "2.5p"], "ff": ["2p", "1.5p"]}


def steps(env):
    """Transient steps of a corner, the shorter pair for a corner not named above."""
    return STEPS.get(env["corner"], ["2p", "1.5p"])


def compile_logic(run, gain, fraction_word):
    """Compile the modulator for Icarus."""
    command = ["iverilog", "-g2012", "-o", "modulator", "-s", "modulator_cosim",
               f"-Pmodulator_cosim.INTEGER_WORD={INTEGER_WORD}",
               f"-Pmodulator_cosim.FRACTION_WORD={fraction_word}",
               f"-Pmodulator_cosim.GAIN={gain}",
               str(spice.ROOT / "rtl/modulator.sv"), str(HERE / "modulator_cosim.sv")]
    result = subprocess.run(command, cwd=run, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")


def write_reference(run, vdd, rises):
    """Reference source, high at the start as in the settling run, falling once, then rising at
    the given times."""
    points = [(0.0, vdd), (FIRST_FALL, vdd), (FIRST_FALL + EDGE, 0.0)]
    for rise in rises:
        if rise < points[-1][0] + 0.1e-9:
            raise BenchError(f"reference edge at {rise * 1e9:.3f} ns comes too early")
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + PERIOD / 2, vdd),
                   (rise + PERIOD / 2 + EDGE, 0.0)]
    text = " ".join(f"{time:.6e} {level:.6g}" for time, level in points)
    (run / "reference.spice").write_text(f"* reference\nVref ref_source 0 pwl({text})\n")


def intended_ratios(first, count, fraction_word=FRACTION_WORD):
    """Divide ratio of periods first..first+count-1, counted from the first clk_div rise after
    reset, as the accumulator of the intended word sets them."""
    carry = measure.carries(fraction_word, first + count)
    ratios = []
    for period in range(first, first + count):
        source = period - DIVIDER_LATENCY
        ratios.append(INTEGER_WORD + (carry[source] if source >= 0 else 0))
    return numpy.array(ratios)


def partner(edge, divider):
    """Index of the clk_div edge nearest a reference edge."""
    index = int(numpy.argmin(numpy.abs(divider - edge)))
    if abs(divider[index] - edge) > PERIOD / 2:
        raise BenchError(f"no clk_div edge near {edge * 1e9:.3f} ns")
    return index


def answer_cycles(edges, time, vc, expected_dip):
    """Reference cycles from the step until Vc dips by half the charge of the step on C2."""
    for cycle in range(min(ANSWER_CYCLES, edges.size - 1)):
        before = numpy.interp(edges[cycle] - 20e-12, time, vc)
        inside = (time >= edges[cycle]) & (time < edges[cycle + 1])
        if inside.sum() < 2:
            raise BenchError("Vc trace too sparse to see the pump answer")
        if before - vc[inside].min() >= 0.5 * expected_dip:
            return cycle + 1
    return ANSWER_CYCLES + 1


def use_state(run, text, vc):
    """Write a settled state as the next run's initial state, with Vc at the preset."""
    (run / "state.spice").write_text(text)
    core.write_state_vc(run, vc)


def loop_run(run, env, parents, params, rises, stop_time, steps):
    """One transient of the whole loop; returns the waveforms and the rising edges."""
    write_reference(run, env["vdd"], rises)
    spice.run_with_retry(HERE / "loop.sp", run, {**params, "stop_time": f"{stop_time:g}"},
                         steps, parents)
    wave = spice.waveforms(run / "loop.dat")
    level = 0.5 * env["vdd"]
    edges = {name: measure.crossings(wave["time"], wave[f"v({node})"], level, "rise")
             for name, node in (("ref_d", "ref_d"), ("clk_div", "clk_div"), ("clk_vco", "xdut.clk_vco"))}
    return wave, edges


def ip_band(frequency, target_hz=TARGET_HZ):
    """Band that the logic's search keeps, from each band's frequency at vmid, which
    frequency(band) measures when the search first visits the band."""
    band = model_bench.search_by(frequency, target_hz)
    if not 0 <= band < model_bench.BANDS:
        raise BenchError(f"the band search ended on band {band}")
    return band


def law_code(band, law, integer_word=INTEGER_WORD):
    """Pump code that the logic's law sets for a band: ICP_K N / KBAND[band], rounded and clamped."""
    icp_k, kband = law
    if not 0 <= band < len(kband):
        raise BenchError(f"no KBAND entry for band {band}")
    return model_bench.pump_code(icp_k, integer_word, kband[band])


def lateness_code(residue, gain):
    """DTC code of a residue, as rtl/modulator.sv scales one less the residue by the gain."""
    return (((FRACTION_ONE - residue) * gain + (FRACTION_ONE >> 1)) >> 16) & 0xFF


def increasing(values, what):
    """A finite 1-D array of times in rising order."""
    values = numpy.asarray(values, dtype=float)
    if values.ndim != 1 or not numpy.all(numpy.isfinite(values)) or numpy.any(numpy.diff(values) <= 0):
        raise BenchError(f"{what}: need finite times in rising order")
    return values


def steady_residue(count, fraction_word, latency=DIVIDER_LATENCY):
    """Residue of the steady pattern after a count of clk_div rises, in (0, 2^16]."""
    return ((count - latency) * fraction_word - 1) % FRACTION_ONE + 1


def modulator_states(divider, falls, rises, fraction_word, gain, reset=RESET_RELEASE, latency=DIVIDER_LATENCY):
    """DTC code on the lines at each reference rise, and each edge's steady residue and code.

    The modulator adds the word on each clk_div rise after reset and registers a code on each
    ref_d fall from the residue of `latency` rises back; reset leaves the code at 0 and the
    residue at 0 while that history fills. The steady residue continues the accumulator's
    pattern back over those edges, ((m - latency) F) mod 2^16 for m rises before the fall, with
    an exact zero taken as a whole period: the pattern of 13107 reaches zero from below, as the
    model's long-settled accumulator does.
    """
    divider = increasing(divider, "clk_div rises")
    falls = increasing(falls, "ref_d falls")
    rises = increasing(rises, "reference rises")
    if not 0 < fraction_word < FRACTION_ONE or not 1 <= gain <= 255:
        raise BenchError(f"fraction word {fraction_word} or gain {gain} out of range")
    divider, falls = divider[divider > reset], falls[falls > reset]
    codes, residues, steady = [], [], []
    for rise in rises:
        before = falls[falls < rise]
        count = int(numpy.sum(divider < before[-1])) if before.size else 0
        residue = steady_residue(count, fraction_word, latency)
        if not before.size:
            codes.append(0)
        else:
            codes.append(lateness_code(residue % FRACTION_ONE if count >= latency else 0, gain))
        residues.append(residue)
        steady.append(lateness_code(residue, gain))
    return numpy.array(codes), numpy.array(residues), numpy.array(steady)


def dtc_table(rows):
    """Codes and delays of a DTC table of rows (code, delay), codes rising from 0 to 255."""
    try:
        table = numpy.array(sorted((float(code), float(delay)) for code, delay in rows))
    except (TypeError, ValueError) as exc:
        raise BenchError(f"DTC table: unreadable rows ({exc})") from exc
    if table.ndim != 2 or table.shape[0] < 2 or not numpy.all(numpy.isfinite(table)):
        raise BenchError("DTC table: fewer than two finite rows")
    if table[0, 0] != 0 or table[-1, 0] != 255 or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise BenchError("DTC table: codes must rise from 0 to 255 without repeats")
    return table[:, 0], table[:, 1]


def table_step(rows):
    """Mean DTC step from a table's delays at codes 0 and 255, and the delay at code 0."""
    _, delays = dtc_table(rows)
    return (delays[-1] - delays[0]) / 255, float(delays[0])


def dtc_residuals(residues, codes, rows, period):
    """Each edge's DTC residual: the lateness that its residue asks for, one less residue/2^16 of
    a VCO period, less the table's delay at its code above the delay at code 0.

    In a locked loop each detector skew is a common offset plus this residual, the table read by
    linear interpolation as the model reads it.
    """
    table_codes, delays = dtc_table(rows)
    residues, codes = numpy.asarray(residues, dtype=float), numpy.asarray(codes, dtype=float)
    if residues.shape != codes.shape or residues.ndim != 1 or residues.size == 0:
        raise BenchError("dtc_residuals: need one code for each residue")
    if numpy.any(residues < 0) or numpy.any(residues > FRACTION_ONE) or numpy.any(codes < 0) or numpy.any(codes > 255):
        raise BenchError("dtc_residuals: residue or code out of range")
    return (1 - residues / FRACTION_ONE) * period - (numpy.interp(codes, table_codes, delays) - delays[0])


def pump_charge(points, skews):
    """Charge of the pump table at each skew, linear between its points and along its outer
    segments beyond them, as the model's pump reads it."""
    table = numpy.array(sorted(points), dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 2 or not numpy.all(numpy.isfinite(table)):
        raise BenchError("pump table: fewer than two finite (skew, charge) points")
    skew, charge = table[:, 0], table[:, 1]
    if numpy.any(numpy.diff(skew) <= 0):
        raise BenchError("pump table: repeated skew")
    skews = numpy.asarray(skews, dtype=float)
    index = numpy.clip(numpy.searchsorted(skew, skews) - 1, 0, skew.size - 2)
    slope = (charge[index + 1] - charge[index]) / (skew[index + 1] - skew[index])
    return charge[index] + slope * (skews - skew[index])


def locked_offset(points, residuals):
    """Common skew offset of the locked loop: the pump's charges at the offset plus each residual
    sum to zero. With no residual this is the pump's balance point."""
    residuals = numpy.asarray(residuals, dtype=float)
    if residuals.ndim != 1 or residuals.size == 0 or not numpy.all(numpy.isfinite(residuals)):
        raise BenchError("locked_offset: need finite residuals")
    skews = numpy.array(sorted(point[0] for point in points), dtype=float)

    def total(offset):
        return float(numpy.sum(pump_charge(points, offset + residuals)))

    low, high = skews[0] - residuals.max(), skews[-1] - residuals.min()
    if total(low) * total(high) >= 0:
        raise BenchError("locked_offset: the pump table's charge does not change sign over its skews")
    for _ in range(100):
        middle = 0.5 * (low + high)
        if total(middle) * total(low) > 0:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def place_edges(trial, free, targets, count, step=0.0, step_edge=STEP_EDGE, anchor=ANCHOR_EDGE, period=PERIOD):
    """Reference rises that put each edge's skew on its target, from a run at trial rises that
    gave the free skews.

    Each edge before the anchor moves by its own error, which takes up the code that reset left
    on it; the anchor moves likewise and every later edge follows it a reference period apart, as
    a real reference does. Edges from the step edge on move earlier by the step.
    """
    trial, free, targets = (numpy.asarray(values, dtype=float) for values in (trial, free, targets))
    if not (trial.shape == free.shape == targets.shape) or trial.ndim != 1 or trial.size <= anchor:
        raise BenchError(f"place_edges: need trial rises, free skews and targets for edges 0 to {anchor}")
    if not all(numpy.all(numpy.isfinite(values)) for values in (trial, free, targets)) or count <= anchor:
        raise BenchError("place_edges: non-finite edges or too few edges to place")
    rises = trial[anchor] + free[anchor] - targets[anchor] + period * (numpy.arange(count) - anchor)
    rises[:anchor] = trial[:anchor] + free[:anchor] - targets[:anchor]
    rises[step_edge:] -= step
    return rises


def window_frequencies(edges, start, stop, window=START_WINDOW):
    """(first edge, last edge, frequency) of each whole window from start to stop, the frequency
    from a straight line fitted to the times of the clock's rising edges in the window.

    Fit every edge rather than take the first and last: each edge time carries about 0.2 ps of
    interpolation error and cycle-to-cycle load from the divider, which is 40 ppm over 5 ns.
    """
    edges = increasing(edges, "clock edges")
    if not stop - start >= window > 0:
        raise BenchError(f"no whole {window * 1e9:g} ns window from {start * 1e9:g} to {stop * 1e9:g} ns")
    out = []
    begin = start
    while begin + window <= stop + 1e-15:
        inside = edges[(edges >= begin) & (edges <= begin + window)]
        if inside.size < 3:
            raise BenchError(f"fewer than three clock edges from {begin * 1e9:.1f} ns")
        period = numpy.polyfit(numpy.arange(inside.size), inside - inside[0], 1)[0]
        out.append((inside[0], inside[-1], 1 / period))
        begin += window
    return out


def mean_level(time, signal, begin, end):
    """Time average of a sampled signal from begin to end."""
    time, signal = numpy.asarray(time, dtype=float), numpy.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.ndim != 1 or not numpy.all(numpy.isfinite(signal)):
        raise BenchError("mean_level: need one finite sample for each time")
    if not time[0] <= begin < end <= time[-1]:
        raise BenchError(f"mean_level: {begin * 1e9:g} to {end * 1e9:g} ns lies outside the run")
    grid = numpy.concatenate(([begin], time[(time > begin) & (time < end)], [end]))
    return float(numpy.trapezoid(numpy.interp(grid, time, signal), grid) / (end - begin))


def local_gain(points, vc, span=GAIN_SPAN, reach=GAIN_REACH):
    """Slope of a straight line fitted to the (Vc, frequency) oscillator runs within span of vc.

    Fit every run near the lock point rather than take the search's last secant: its two runs
    lay about 0.1 mV apart and gave -9.29 GHz/V at tt, against -7.9 from runs 9 mV apart and
    about -8.1 from a 50 uV step of Vc in the whole deck, and the referral through it moved the
    start's windows by up to 17 ppm.
    """
    points = [(float(v), float(f)) for v, f in points]
    if not all(numpy.isfinite(v) and numpy.isfinite(f) for v, f in points):
        raise BenchError("local_gain: non-finite oscillator run")
    near = [(v, f) for v, f in points if abs(v - vc) <= span]
    voltages = numpy.array([v for v, _ in near])
    if voltages.size < 2 or voltages.max() - voltages.min() < reach:
        raise BenchError(f"local_gain: the oscillator runs within {span * 1e3:g} mV of {vc:.4f} V span less "
                         f"than {reach * 1e3:g} mV")
    return float(numpy.polyfit(voltages, [f for _, f in near], 1)[0])


def at_preset(frequency, mean_vc, preset, kvco):
    """Frequency referred to the preset Vc through the gain, from the run's mean Vc."""
    return frequency - kvco * (mean_vc - preset)


def vc_lateness(time, vc, preset, kvco, frequency, at):
    """How late the ring's edges come at the given times because Vc stood away from the preset
    since the start of the run: the phase that the gain turned Vc's departure into, in seconds."""
    time, vc = numpy.asarray(time, dtype=float), numpy.asarray(vc, dtype=float)
    if time.shape != vc.shape or time.ndim != 1 or time.size < 2 or not numpy.all(numpy.isfinite(vc)):
        raise BenchError("vc_lateness: need one finite Vc sample for each time")
    at = numpy.asarray(at, dtype=float)
    if numpy.any(at < time[0]) or numpy.any(at > time[-1]):
        raise BenchError("vc_lateness: a time outside the run")
    departure = vc - preset
    area = numpy.concatenate(([0.0], numpy.cumsum(0.5 * (departure[1:] + departure[:-1]) * numpy.diff(time))))
    return -kvco * numpy.interp(at, time, area) / frequency


def vc_departure(time, vc, start, preset):
    """Largest distance of Vc from the preset from start on."""
    time, vc = numpy.asarray(time, dtype=float), numpy.asarray(vc, dtype=float)
    if time.shape != vc.shape or time.ndim != 1 or not numpy.all(numpy.isfinite(vc)):
        raise BenchError("vc_departure: need one finite Vc sample for each time")
    later = time >= start
    if later.sum() < 2:
        raise BenchError(f"vc_departure: no Vc samples after {start * 1e9:g} ns")
    return float(numpy.max(numpy.abs(vc[later] - preset)))


def ring_points(run, env, parents, band, record):
    """(Vc, frequency) of the band at the window's ends and at every Vc the search ran, sorted."""
    points = dict(record)
    for vc in core.WINDOW:
        points[vc] = core.oscillator_frequency(run, env, parents, band, vc)
        say(f"band {band}: {points[vc] / 1e9:.4f} GHz at Vc {vc:.3f} V")
    return sorted(points.items())


def model_parameters(run, env, band, points, delay, pump, currents, dtc_rows, mid):
    """The model's parameter file of step scope: the band's ring, the pump's charge and current, the
    DTC, the filter, vmid and the divider delay, all at the corner temperature."""
    params = model_bench.model_module("params")
    netlist = Path(env["netlist"]).read_text()
    records = {
        "vdd": [(env["vdd"],)], "temp": [(env["temp"],)], "fref": [(REFERENCE_HZ,)],
        "ring": [(env["temp"], band, vc, frequency) for vc, frequency in points],
        "pump": [(env["temp"], model_bench.PUMP_VC[0], skew, charge) for skew, charge in pump],
        "pump_current": [(env["temp"], vc, source, sink) for vc, source, sink in currents],
        "icp_step": [(model_bench.pump_step(pump),)],
        "dtc": [(env["temp"], code, delay) for code, delay in dtc_rows],
        "filter": [model_bench.filter_values(netlist, env["rscale"], env["cscale"])],
        "vmid": [(env["temp"], mid)],
        "sampler_offset": [(model_bench.SAMPLER_OFFSET,)],
        "sampler_trim_step": [(model_bench.SAMPLER_TRIM_STEP,)],
        "divider_delay": [(delay,)],
    }
    path = run / "parameters.txt"
    try:
        params.write(path, records, scope="step",
                     comments=[f"corner {env['corner']}, band {band} at the corner temperature, measured by benches/loop.py"])
    except params.ParameterError as exc:
        raise BenchError(f"parameter file: {exc}") from exc
    return path


def codes_at(wave, times, vdd):
    """DTC code on the code lines at each given time."""
    codes = numpy.zeros(len(times), dtype=int)
    for bit in range(8):
        name = f"v(dtc_code{bit})"
        if name not in wave:
            raise BenchError(f"the loop run lacks {name}")
        codes += (numpy.interp(times, wave["time"], wave[name]) > 0.5 * vdd).astype(int) << bit
    return codes


def code_match(model, transistor):
    """Share of cycles on which two DTC code sequences differ by their median difference, within
    CODE_SLACK.

    The model's codes may stand a fixed amount from the transistors', rounded either way, which
    moves every reference edge alike and leaves the step response as it is.
    """
    model, transistor = numpy.asarray(model, dtype=int), numpy.asarray(transistor, dtype=int)
    if model.size == 0 or model.shape != transistor.shape:
        raise BenchError(f"code_match: {model.size} model codes against {transistor.size}")
    difference = model - transistor
    return float(numpy.mean(numpy.abs(difference - numpy.median(difference)) <= CODE_SLACK))


def same_rounding(model, transistor):
    """Whether two DTC code sequences stand one fixed number of codes apart on every cycle, so
    that each code is rounded the same way in both."""
    model, transistor = numpy.asarray(model, dtype=int), numpy.asarray(transistor, dtype=int)
    if model.size == 0 or model.shape != transistor.shape:
        raise BenchError(f"same_rounding: {model.size} model codes against {transistor.size}")
    difference = model - transistor
    return bool(numpy.all(difference == difference[0]))


def model_error(run, path, band, code, gain, skew, codes):
    """Largest difference of the model's step response from the transistors', in percent of the
    step, and the model's response; both responses start at the edge before the step.

    The model settles for SETTLE_CYCLES plus 0 to 4 cycles before its step, and the bench keeps
    the start whose DTC codes follow the transistors' codes cycle for cycle, so that the
    fractional pattern falls on the same cycles in both. The transistors' modulator leaves its
    reset code on the edges before PATTERN_START, which the match skips. Five cycles move the
    model's accumulator by one step below the transistors', and its codes round the other way
    on some cycles of the pattern, which moves their DTC residuals by up to a DTC step; so the
    bench settles the model longer, ROUNDING_STEP patterns at a time, until its codes stand a
    fixed number apart from the transistors' on every cycle.
    """
    runner = model_bench.model_module("runner")
    agreement = model_bench.model_module("agreement")
    cycles = skew.size - STEP_EDGE
    transistor = skew[STEP_EDGE - 1:]
    wanted = codes[STEP_EDGE - 1:]

    def step(settle):
        return runner.run("step", path, run / "model", n_int=INTEGER_WORD, n_frac=FRACTION_WORD,
                          band=band, icp=code, gain=gain, step_s=-PHASE_STEP, cycles=cycles, settle=settle)

    best = None
    try:
        for extra in range(5):
            result = step(SETTLE_CYCLES + extra)
            matched = code_match(result["code"][PATTERN_START:wanted.size], wanted[PATTERN_START:])
            say(f"model settled {SETTLE_CYCLES + extra} cycles: DTC codes match on {matched * 100:.0f}% of the cycles")
            if best is None or matched > best[0]:
                best = (matched, result, SETTLE_CYCLES + extra)
        matched, result, settle = best
        if matched < CODE_MATCH:
            raise BenchError(f"no model start matches the transistors' DTC codes (best {matched * 100:.0f}%)")
        for turn in range(ROUNDING_TURNS + 1):
            if same_rounding(result["code"][PATTERN_START:wanted.size], wanted[PATTERN_START:]):
                break
            if turn == ROUNDING_TURNS:
                raise BenchError(f"the model's codes round differently from the transistors' after "
                                 f"{settle} cycles of settling")
            settle += 5 * ROUNDING_STEP
            result = step(settle)
        say(f"model settled {settle} cycles: DTC codes {result['code'][PATTERN_START] - wanted[PATTERN_START]:+d} "
            "from the transistors' on every cycle")
        response = [result["skew_before_s"]] + list(result["skew_s"])
        error = agreement.model_error_pct(transistor, response, PHASE_STEP)
    except BenchError:
        raise
    except Exception as exc:
        raise BenchError(f"model step: {exc}") from exc
    numpy.savetxt(run / "model_step.csv", numpy.column_stack([transistor, response[:cycles + 1]]),
                  delimiter=",", header="transistor_skew_s,model_skew_s", comments="")
    return error, numpy.array(response)


def options():
    parser = argparse.ArgumentParser(description="closed loop on transistors")
    parser.add_argument("--icp", type=int, default=None, help="pump code (default: the logic's law for the band)")
    parser.add_argument("--preset-ppm", type=float, default=0.0,
                        help="preset the ring this far above the target, in ppm")
    parser.add_argument("--fraction", type=int, default=FRACTION_WORD,
                        help="fraction word given to the modulator")
    return parser.parse_args()


def grid_targets(wave, edges, rises, env, gain, fraction_word, tables):
    """Each edge's skew on the locked grid, the locked offset plus its DTC residual, from the
    pump and DTC tables; zero at every edge when the blocks are stand-ins and tables is None."""
    level = 0.5 * env["vdd"]
    falls = measure.crossings(wave["time"], wave["v(ref_d)"], level, "fall")
    lines, residues, steady = modulator_states(edges["clk_div"], falls, rises, fraction_word, gain)
    read = codes_at(wave, rises, env["vdd"])
    if not numpy.array_equal(read, lines):
        raise BenchError(f"the code lines read {list(read)}, the modulator's states give {list(lines)}")
    if tables is None:
        return numpy.zeros(rises.size)
    pump, dtc_rows = tables
    residuals = dtc_residuals(residues, steady, dtc_rows, 1 / TARGET_HZ)
    pattern = [steady_residue(count, fraction_word) for count in range(BALANCE_STATES)]
    offset = locked_offset(pump, dtc_residuals(pattern, [lateness_code(value, gain) for value in pattern],
                                              dtc_rows, 1 / TARGET_HZ))
    say(f"locked offset {offset * 1e12:.3f} ps; steady codes {', '.join(str(code) for code in steady)}; "
        f"residuals {', '.join(f'{value * 1e12:.2f}' for value in residuals)} ps")
    return offset + residuals


def body():
    args = options()
    env = spice.corner()
    behavioural = core.environment_stand_ins()
    # Carry the sampler's input cell, not the whole sampler: its latch, deciding near balance in
    # the locked loop, took the kit's devices to NaN at every step the deck allows (failure note
    # "Loop at ff stopping at a 2.5 ps step"), and these decks read no decision.
    run, parents = core.core_folder(env, "loop", behavioural, sampler_input_only=True)
    if behavioural:
        say(f"stand-ins: {', '.join(behavioural)}")
    pumped = not {"charge_pump", "cp_buffer", "bias"} & set(behavioural)

    # Find the band by the logic's search at vmid
    law = model_bench.read_law()
    mid = model_bench.vmid(env)
    measured = {}

    def at_vmid(band):
        if band not in measured:
            measured[band] = core.oscillator_frequency(run, env, parents, band, mid)
            say(f"band {band}: {measured[band] / 1e9:.4f} GHz at vmid {mid:.4f} V")
        return measured[band]

    band = ip_band(at_vmid)
    code = law_code(band, law) if args.icp is None else args.icp
    say(f"band {band} from the search at vmid, pump code {code}{' from the law' if args.icp is None else ''}")
    searched = []
    vc_lock, _, _ = core.lock_point(run, env, parents, band, TARGET_HZ, mid, measured[band], searched)
    kvco = local_gain(searched, vc_lock)

    # Measure the pump and the DTC
    # Take the DTC step from the model's table where there is one, which holds codes 0 and 255
    icp = core.pump_current(run, env, parents, vc_lock, code)
    tables = None
    if not behavioural:
        tables = (model_bench.pump_points(env, model_bench.PUMP_VC[0], model_bench.PUMP_SKEWS),
                  model_bench.dtc_rows(env, None))
        step, intrinsic = table_step(tables[1])
    else:
        step, intrinsic = core.dtc_step(run, env, parents)
    gain = core.gain_code(TARGET_HZ, step)
    say(f"band {band}, Kvco {kvco / 1e9:.2f} GHz/V at Vc {vc_lock:.4f} V, Icp {icp * 1e6:.2f} uA at code {code}, "
        f"DTC step {step * 1e12:.3f} ps, G {gain}")
    compile_logic(run, gain, args.fraction)

    # Settle the core at the preset with the pump off
    # Start the bias cell, the pump and its buffer from their operating point with the dump node
    # at Vc: from zero the buffer took about 25 ns to bring the dump node up to Vc, and every
    # steering event before that moved charge into Vc. Keep the pump off while the core settles:
    # at ss the detector's first pulse lasted until the first clk_div edge and moved Vc by 12 mV.
    vc_preset = vc_lock + args.preset_ppm * 1e-6 * TARGET_HZ / kvco
    params = {"reset_release": RESET_RELEASE, **core.bits("icp", code, 6),
              **core.bits("band", band, 4), **core.bits("div", INTEGER_WORD, 5)}
    quiet = {**params, **core.bits("icp", 0, 6)}
    settled = core.pump_state(run, env, parents, vc_preset, 0) if pumped else None
    core.write_preset(run, vc_preset, kick="ring_vco" not in behavioural, settled=settled, sampler_vdd=env["vdd"])
    core.settled_state(run, env, parents, quiet if pumped else params, SETTLE_TIME, vc_preset, FIRST_EDGE,
                       dump_tolerance=DUMP_TOLERANCE if pumped else None)
    states = {"quiet": (run / "state.spice").read_text()}

    # Trim the preset to the deck's own ring
    # The oscillator runs hold Vc from a source with the ring alone, and the whole deck's ring
    # ran up to 4e-4 away from them at the same Vc. Left in, that error is a frequency step on
    # top of the phase step, so the preset follows the free-running ring of this deck, with the
    # pump off and the reference running, measured after the ring and its bias have settled.
    # Refer each frequency to the preset through the run's mean Vc, and each clk_div edge through
    # the phase that Vc's departure added: the steering switches move about 40 aC into Vc at each
    # detector event even with the pump off.
    first = FIRST_EDGE - intrinsic - 0.5 * gain * step - EDGE / 2
    rises = first + PERIOD * numpy.arange(TRIM_EDGES)
    aim_hz = TARGET_HZ * (1 + args.preset_ppm * 1e-6)
    for trim in range(PRESET_TRIMS + 1):
        # Take the first trim from a short run, which brings the ring within about 30 ppm
        short = trim == 0
        stop, measured = (COARSE_STOP, FIRST_EDGE) if short else (TRIM_STOP, TRIM_FROM)
        use_state(run, states["quiet"], vc_preset)
        wave, edges = loop_run(run, env, parents, quiet, rises, stop, steps(env))
        (begin, end, raw_hz), = window_frequencies(edges["clk_vco"], measured, wave["time"][-1],
                                                   wave["time"][-1] - measured)
        mean_vc = mean_level(wave["time"], wave["v(xdut.vc)"], begin, end)
        free_hz = at_preset(raw_hz, mean_vc, vc_preset, kvco)
        error = free_hz / aim_hz - 1
        say(f"free-running ring at Vc {vc_preset:.5f} V from {measured * 1e9:g} ns: {free_hz / 1e9:.6f} GHz, "
            f"{error * 1e6:+.1f} ppm from the aim ({(raw_hz / aim_hz - 1) * 1e6:+.1f} ppm at the run's mean Vc, "
            f"{(mean_vc - vc_preset) * 1e6:+.1f} uV off)")
        trial = rises[rises < wave["time"][-1] - PERIOD / 2]
        if edges["ref_d"].size != trial.size or trial.size <= ANCHOR_EDGE:
            raise BenchError(f"the pump-off run has {edges['ref_d'].size} ref_d rises, not {trial.size}")
        free = measure.skew(edges["ref_d"], edges["clk_div"], PERIOD / 2)
        free -= vc_lateness(wave["time"], wave["v(xdut.vc)"], vc_preset, kvco, aim_hz, edges["ref_d"])
        targets = grid_targets(wave, edges, trial, env, gain, args.fraction, tables)
        say(f"free-running skews less their grid {', '.join(f'{value * 1e12:.2f}' for value in free - targets)} ps")
        rises = place_edges(trial, free, targets, TRIM_EDGES)
        if abs(error) <= PRESET_TOLERANCE and not short:
            break
        if trim == PRESET_TRIMS:
            raise BenchError(f"the free-running ring stays {error * 1e6:+.0f} ppm from the aim after {PRESET_TRIMS} trims")
        if abs(error) > PRESET_TOLERANCE:
            vc_preset += (aim_hz - free_hz) / kvco

    # Check the start
    # From the first clk_div edge on, with the pump off, Vc must hold at the preset and the ring
    # must keep its frequency at the preset in every window, or the step response carries a
    # frequency error.
    first_edge = edges["clk_div"][edges["clk_div"] > RESET_RELEASE][0]
    windows = []
    for begin, end, raw_hz in window_frequencies(edges["clk_vco"], first_edge, wave["time"][-1]):
        mean_vc = mean_level(wave["time"], wave["v(xdut.vc)"], begin, end)
        windows.append((at_preset(raw_hz, mean_vc, vc_preset, kvco) / aim_hz - 1, raw_hz / aim_hz - 1))
    start_error = measure.worst((abs(referred) for referred, _ in windows), "max") * 1e6
    start_vc = vc_departure(wave["time"], wave["v(xdut.vc)"], first_edge, vc_preset)
    say(f"start: ring {', '.join(f'{referred * 1e6:+.1f}' for referred, _ in windows)} ppm at the preset in 10 ns "
        f"windows from {first_edge * 1e9:.2f} ns ({', '.join(f'{raw * 1e6:+.1f}' for _, raw in windows)} ppm as run), "
        f"Vc within {start_vc * 1e6:.2f} uV of the preset")

    # Turn the pump on in a copy of the state
    # Take the pump, its buffer and the code lines from their operating point at the loop's code
    # and the trimmed preset; the ring, divider and detector keep the state that the pump-off
    # runs timed.
    states["loop"] = states["quiet"]
    if pumped:
        on = core.pump_state(run, env, parents, vc_preset, code)
        states["loop"] = core.with_nodes(states["quiet"], {name: value for name, value in on.items()
                                                          if name.startswith(core.PUMP_NODES)})

    # Place the edges on the locked grid
    # Each edge's skew is the locked offset plus its DTC residual, as the model places its edges.
    # Edges 0 and 1 carry codes that reset left, so each is placed on its own skew, and the grid
    # runs a reference period apart from edge 2. The clk_div edges moved by up to 0.27 ps when
    # the reference edges before them moved by 1 to 4 ps, so where the last pump-off run put
    # them further than PLACE_TOLERANCE from their grid, a short pump-off run measures the edges
    # up to the anchor once more where the closed-loop run puts them, step included.
    moves = numpy.abs(free - targets)[:ANCHOR_EDGE + 1]
    if moves.max() > PLACE_TOLERANCE:
        rises = place_edges(trial, free, targets, ANCHOR_EDGE + 1, PHASE_STEP)
        use_state(run, states["quiet"], vc_preset)
        wave, edges = loop_run(run, env, parents, quiet, rises, rises[-1] + REFINE_MARGIN, steps(env))
        if edges["ref_d"].size != ANCHOR_EDGE + 1:
            raise BenchError(f"the placing run has {edges['ref_d'].size} ref_d rises, not {ANCHOR_EDGE + 1}")
        trial = rises + numpy.where(numpy.arange(rises.size) >= STEP_EDGE, PHASE_STEP, 0.0)
        free = measure.skew(edges["ref_d"], edges["clk_div"], PERIOD / 2) - (trial - rises)
        free -= vc_lateness(wave["time"], wave["v(xdut.vc)"], vc_preset, kvco, aim_hz, edges["ref_d"])
        targets = grid_targets(wave, edges, rises, env, gain, args.fraction, tables)
        say(f"placed skews less their grid {', '.join(f'{value * 1e12:.2f}' for value in free - targets)} ps")
    else:
        say(f"edges up to the anchor within {moves.max() * 1e12:.2f} ps of their grid: no placing run")

    # Run the loop with the phase step
    count = int(STOP_TIME / PERIOD) + 2
    rises = place_edges(trial, free, targets, count, PHASE_STEP)
    use_state(run, states["loop"], vc_preset)
    wave, edges = loop_run(run, env, parents, params, rises, STOP_TIME, steps(env))
    reference, feedback = edges["ref_d"], edges["clk_div"]
    if reference.size < LAST_CYCLES + STEP_EDGE + 8:
        raise BenchError(f"only {reference.size} reference edges found")
    skew = measure.skew(reference, feedback, PERIOD / 2)
    first_skew = skew[STEP_EDGE] - targets[STEP_EDGE]
    step_error = abs(first_skew - PHASE_STEP)
    cscale = env["cscale"]
    expected_dip = icp * first_skew / (4e-12 * cscale)
    answer = answer_cycles(reference[STEP_EDGE:], wave["time"], wave["v(xdut.vc)"], expected_dip)
    say(f"skews before the step {', '.join(f'{value * 1e12:.2f}' for value in skew[:STEP_EDGE])} ps "
        f"(grid {', '.join(f'{value * 1e12:.2f}' for value in targets[:STEP_EDGE])}); first after it "
        f"{skew[STEP_EDGE] * 1e12:.2f} ps (grid {(targets[STEP_EDGE] + PHASE_STEP) * 1e12:.2f}); Vc answers in cycle {answer}")

    # Measure the lock window
    lock_error = measure.lock_error(reference, feedback, LAST_CYCLES, PERIOD / 2)
    drift = measure.skew_drift(skew[-LAST_CYCLES:], DRIFT_HALF)
    divider = feedback[feedback > RESET_RELEASE]
    start = partner(reference[-LAST_CYCLES - 1], divider)
    if partner(reference[-1], divider) != start + LAST_CYCLES:
        raise BenchError("the lock window's clk_div edges are not one for each reference edge")
    ratios = intended_ratios(start, LAST_CYCLES)
    count_error, total = measure.count_error(edges["clk_vco"], divider[start:start + LAST_CYCLES + 1],
                                             ratios)
    say(f"last {LAST_CYCLES} cycles: largest skew {lock_error * 1e12:.2f} ps, drift {drift * 1e12:.2f} ps, "
        f"{total} VCO edges against {int(ratios.sum())}, {count_error} miscounted in single periods")

    # Compare with the model
    delay = measure.divider_delay(edges["clk_vco"], feedback, 1 / TARGET_HZ)
    say(f"divider delay in the loop {delay * 1e12:.1f} ps")
    compared = code == law_code(band, law) and args.fraction == FRACTION_WORD and args.preset_ppm == 0
    if compared and not behavioural:
        pump, dtc_rows = tables
        path = model_parameters(run, env, band, ring_points(run, env, parents, band, searched), delay,
                                pump, model_bench.pump_currents(env), dtc_rows, mid)
        codes = codes_at(wave, rises[:reference.size], env["vdd"])
        model_error_pct, response = model_error(run, path, band, code, gain, skew, codes)
        agreement = model_bench.model_module("agreement")
        try:
            start_skew = agreement.first_step_difference(skew[STEP_EDGE - 1:], response)
        except agreement.AgreementError as exc:
            raise BenchError(f"model start: {exc}") from exc
        say(f"model against transistors over {skew.size - STEP_EDGE} cycles: {model_error_pct:.1f}% of the step; "
            f"model skews {response[0] * 1e12:.2f} and {response[1] * 1e12:.2f} ps, transistors "
            f"{skew[STEP_EDGE - 1] * 1e12:.2f} and {skew[STEP_EDGE] * 1e12:.2f} ps: {start_skew * 1e12:.2f} ps apart at cycle 1")
    else:
        model_error_pct = start_skew = None
        say("no model comparison: the run differs from the model's step case")

    # Keep the traces
    numpy.savetxt(run / "skew.csv", numpy.column_stack([reference, skew]),
                  delimiter=",", header="time_s,skew_s", comments="")
    keep = slice(None, None, max(1, wave["time"].size // 4000))
    numpy.savetxt(run / "vc.csv", numpy.column_stack([wave["time"][keep], wave["v(xdut.vc)"][keep]]),
                  delimiter=",", header="time_s,vc_v", comments="")
    (run / "step.txt").write_text(f"step_edge {STEP_EDGE}\nphase_step_s {PHASE_STEP:g}\n"
                                  f"band {band}\nicp_code {code}\nfraction_word {args.fraction}\n")

    # Report
    prefix = "stand_in_" if behavioural else ""
    spice.figure(prefix + "lock_error_ps", lock_error * 1e12)
    spice.figure(prefix + "count_error", count_error)
    spice.figure(prefix + "skew_drift_ps", drift * 1e12)
    spice.figure(prefix + "step_error_ps", step_error * 1e12)
    spice.figure(prefix + "vc_answer_cycles", answer)
    spice.figure(prefix + "start_error_ppm", start_error)
    spice.figure(prefix + "start_vc_error_uv", start_vc * 1e6)
    if model_error_pct is not None:
        spice.figure("model_error_pct", model_error_pct)
        spice.figure("start_skew_error_ps", start_skew * 1e12)
    spice.figure("first_skew_ps", first_skew * 1e12)
    spice.figure("band", band)
    spice.figure("icp_code", code)
    spice.figure("vmid_v", mid)
    spice.figure("kvco_ghz_per_v", kvco / 1e9)
    spice.figure("vc_lock_v", vc_lock)
    spice.figure("vc_preset_v", vc_preset)
    spice.figure("icp_ua", icp * 1e6)
    spice.figure("dtc_step_ps", step * 1e12)
    spice.figure("dtc_gain_code", gain)
    spice.figure("divider_delay_ps", delay * 1e12)
    spice.figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
