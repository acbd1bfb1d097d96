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
ICP_CODE = 18
DIVIDER_LATENCY = 1            # the ratio set after clk_div rise k fixes the period after rise k + 1
PHASE_STEP = 40e-12            # reference edges move earlier, so clk_div comes late
STEP_EDGE = 1                  # first reference edge moved by the step
STOP_TIME = 200e-9
LAST_CYCLES = 32
DRIFT_HALF = 16
ANSWER_CYCLES = 8
RESET_RELEASE = 0.05e-9
FIRST_FALL = 0.1e-9
FIRST_EDGE = 1.5e-9           # from the settled state to the first clk_div edge
EDGE = 20e-12
SETTLE_TIME = "10n"
PRESET_TRIMS = 2
SETTLE_CYCLES = 5000
CODE_MATCH = 0.9
CODE_SLACK = 1
PATTERN_START = 2
PRESET_TOLERANCE = 20e-6

# Keep the step at 4 ps, 60 a VCO period: at 5 ps the whole deck stopped with "timestep too
# small", and the kit's devices do not shorten the step at edges. A run that still stops is
# repeated once at a shorter step. Against 2.5 ps, a 4 ps step moved clk_div edges by 4.9 ps
# over 20 ns of the tt loop, a ring error of 2.8e-4 that the preset trim takes up. Start ff at
# 2 ps: its deck stopped within 1.6 ns at 4 and 3 ps, with Gear too, and 125 ns into the run at
# 2.5 ps.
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


def ring_points(run, env, parents, band, record):
    """(Vc, frequency) of the band at the window's ends and at every Vc the search ran, sorted."""
    points = dict(record)
    for vc in core.WINDOW:
        points[vc] = core.oscillator_frequency(run, env, parents, band, vc)
        say(f"band {band}: {points[vc] / 1e9:.4f} GHz at Vc {vc:.3f} V")
    return sorted(points.items())


def model_parameters(run, env, band, points, delay):
    """The model's parameter file of step scope: the band's ring, the pump, the DTC, the filter,
    vmid and the divider delay, all at the corner temperature."""
    params = model_bench.model_module("params")
    pump = model_bench.pump_points(env, model_bench.PUMP_VC[0], model_bench.PUMP_SKEWS)
    netlist = Path(env["netlist"]).read_text()
    records = {
        "vdd": [(env["vdd"],)], "temp": [(env["temp"],)], "fref": [(REFERENCE_HZ,)],
        "ring": [(env["temp"], band, vc, frequency) for vc, frequency in points],
        "pump": [(model_bench.PUMP_VC[0], skew, charge) for skew, charge in pump],
        "icp_step": [(model_bench.pump_step(pump),)],
        "dtc": [(env["temp"], code, delay) for code, delay in model_bench.dtc_rows(env, None)],
        "filter": [model_bench.filter_values(netlist, env["rscale"], env["cscale"])],
        "vmid": [(model_bench.vmid(env),)],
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


def model_error(run, path, band, gain, skew, codes):
    """Largest difference of the model's step response from the transistors', in percent of the
    step; both responses start at the edge before the step.

    The model settles for SETTLE_CYCLES plus 0 to 4 cycles before its step, and the bench keeps
    the start whose DTC codes follow the transistors' codes cycle for cycle, so that the
    fractional pattern falls on the same cycles in both. The transistors' modulator leaves its
    reset code on the edges before PATTERN_START, which the match skips.
    """
    runner = model_bench.model_module("runner")
    agreement = model_bench.model_module("agreement")
    cycles = skew.size - STEP_EDGE
    transistor = skew[STEP_EDGE - 1:]
    wanted = codes[STEP_EDGE - 1:]
    best = None
    try:
        for extra in range(5):
            result = runner.run("step", path, run / "model", n_int=INTEGER_WORD, n_frac=FRACTION_WORD,
                                band=band, icp=ICP_CODE, gain=gain, step_s=-PHASE_STEP, cycles=cycles,
                                settle=SETTLE_CYCLES + extra)
            matched = code_match(result["code"][PATTERN_START:wanted.size], wanted[PATTERN_START:])
            say(f"model settled {SETTLE_CYCLES + extra} cycles: DTC codes match on {matched * 100:.0f}% of the cycles")
            if best is None or matched > best[0]:
                best = (matched, result)
        matched, result = best
        if matched < CODE_MATCH:
            raise BenchError(f"no model start matches the transistors' DTC codes (best {matched * 100:.0f}%)")
        response = [result["skew_before_s"]] + list(result["skew_s"])
        error = agreement.model_error_pct(transistor, response, PHASE_STEP)
    except BenchError:
        raise
    except Exception as exc:
        raise BenchError(f"model step: {exc}") from exc
    numpy.savetxt(run / "model_step.csv", numpy.column_stack([transistor, response[:cycles + 1]]),
                  delimiter=",", header="transistor_skew_s,model_skew_s", comments="")
    return error


def options():
    parser = argparse.ArgumentParser(description="closed loop on transistors")
    parser.add_argument("--icp", type=int, default=ICP_CODE, help="pump code")
    parser.add_argument("--preset-ppm", type=float, default=0.0,
                        help="preset the ring this far above the target, in ppm")
    parser.add_argument("--fraction", type=int, default=FRACTION_WORD,
                        help="fraction word given to the modulator")
    return parser.parse_args()


def body():
    args = options()
    env = spice.corner()
    behavioural = core.environment_stand_ins()
    run, parents = core.core_folder(env, "loop", behavioural)
    if behavioural:
        say(f"stand-ins: {', '.join(behavioural)}")

    # Find the band and the lock point
    band, at_vmid = core.find_band(run, env, parents, TARGET_HZ)
    searched = []
    vc_lock, kvco, _ = core.lock_point(run, env, parents, band, TARGET_HZ, core.VMID, at_vmid, searched)

    # Measure the pump and the DTC step
    icp = core.pump_current(run, env, parents, vc_lock, ICP_CODE)
    step, intrinsic = core.dtc_step(run, env, parents)
    gain = core.gain_code(TARGET_HZ, step)
    say(f"band {band}, Kvco {kvco / 1e9:.2f} GHz/V at Vc {vc_lock:.4f} V, Icp {icp * 1e6:.2f} uA, "
        f"DTC step {step * 1e12:.3f} ps, G {gain}")
    compile_logic(run, gain, args.fraction)

    # Settle the core at the preset
    vc_preset = vc_lock + args.preset_ppm * 1e-6 * TARGET_HZ / kvco
    core.write_preset(run, vc_preset, kick="ring_vco" not in behavioural)
    params = {"reset_release": RESET_RELEASE, **core.bits("icp", args.icp, 6),
              **core.bits("band", band, 4), **core.bits("div", INTEGER_WORD, 5)}
    core.settled_state(run, env, parents, params, SETTLE_TIME, vc_preset, FIRST_EDGE)

    # Align the reference with the divider
    # With the pump off the divider's edges do not depend on the reference. The settled state
    # puts the first one FIRST_EDGE after the start, and a run with the reference near each
    # finds each edge's DTC delay in the same order of events as the closed loop.
    quiet = {**params, **core.bits("icp", 0, 6)}
    first = FIRST_EDGE - intrinsic - 0.5 * gain * step - EDGE / 2
    rises = first + PERIOD * numpy.arange(STEP_EDGE + 1)
    aim_hz = TARGET_HZ * (1 + args.preset_ppm * 1e-6)

    # Trim the preset to the deck's own ring
    # The oscillator runs hold Vc from a source with the ring alone, and the whole deck's ring
    # ran about 4e-4 away from them at the same Vc. Left in, that error is a frequency step on
    # top of the phase step, so the preset follows the free-running ring of this deck.
    for trim in range(PRESET_TRIMS + 1):
        wave, edges = loop_run(run, env, parents, quiet, rises, rises[-1] + PERIOD / 2, steps(env))
        free_hz = measure.frequency(wave["time"], wave["v(xdut.clk_vco)"], 0.5 * env["vdd"], start=FIRST_EDGE)
        error = free_hz / aim_hz - 1
        say(f"free-running ring at Vc {vc_preset:.5f} V: {free_hz / 1e9:.6f} GHz, {error * 1e6:+.0f} ppm from the aim")
        if abs(error) <= PRESET_TOLERANCE:
            break
        if trim == PRESET_TRIMS:
            raise BenchError(f"the free-running ring stays {error * 1e6:+.0f} ppm from the aim after {PRESET_TRIMS} trims")
        vc_preset += (aim_hz - free_hz) / kvco
        core.write_state_vc(run, vc_preset)
    free_skew = measure.skew(edges["ref_d"][:STEP_EDGE + 1], edges["clk_div"], PERIOD / 2)
    say(f"free-running skews {', '.join(f'{value * 1e12:.1f}' for value in free_skew)} ps")

    # Run the loop with the phase step
    # Place each edge before the step on its divider edge: the first divider edge comes from
    # the divider's settled state, not from a modulated period.
    count = int(STOP_TIME / PERIOD) + 2
    rises = first + free_skew[STEP_EDGE] + PERIOD * numpy.arange(count)
    rises[:STEP_EDGE] += free_skew[:STEP_EDGE] - free_skew[STEP_EDGE]
    rises[STEP_EDGE:] -= PHASE_STEP
    wave, edges = loop_run(run, env, parents, params, rises, STOP_TIME, steps(env))
    reference, feedback = edges["ref_d"], edges["clk_div"]
    if reference.size < LAST_CYCLES + STEP_EDGE + 8:
        raise BenchError(f"only {reference.size} reference edges found")
    skew = measure.skew(reference, feedback, PERIOD / 2)
    first_skew = skew[STEP_EDGE]
    step_error = abs(first_skew - PHASE_STEP)
    cscale = env["cscale"]
    expected_dip = icp * first_skew / (4e-12 * cscale)
    answer = answer_cycles(reference[STEP_EDGE:], wave["time"], wave["v(xdut.vc)"], expected_dip)
    say(f"skews before the step {', '.join(f'{value * 1e12:.1f}' for value in skew[:STEP_EDGE])} ps; "
        f"first after it {first_skew * 1e12:.1f} ps; Vc answers in cycle {answer}")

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
    if args.icp == ICP_CODE and args.fraction == FRACTION_WORD and args.preset_ppm == 0 and not behavioural:
        delay = measure.divider_delay(edges["clk_vco"], feedback, 1 / TARGET_HZ)
        say(f"divider delay in the loop {delay * 1e12:.1f} ps")
        path = model_parameters(run, env, band, ring_points(run, env, parents, band, searched), delay)
        codes = codes_at(wave, rises[:reference.size], env["vdd"])
        model_error_pct = model_error(run, path, band, gain, skew, codes)
        say(f"model against transistors over {skew.size - STEP_EDGE} cycles: {model_error_pct:.1f}% of the step")
    else:
        model_error_pct = None
        say("no model comparison: the run differs from the model's step case")

    # Keep the traces
    numpy.savetxt(run / "skew.csv", numpy.column_stack([reference, skew]),
                  delimiter=",", header="time_s,skew_s", comments="")
    keep = slice(None, None, max(1, wave["time"].size // 4000))
    numpy.savetxt(run / "vc.csv", numpy.column_stack([wave["time"][keep], wave["v(xdut.vc)"][keep]]),
                  delimiter=",", header="time_s,vc_v", comments="")
    (run / "step.txt").write_text(f"step_edge {STEP_EDGE}\nphase_step_s {PHASE_STEP:g}\n"
                                  f"band {band}\nicp_code {args.icp}\nfraction_word {args.fraction}\n")

    # Report
    prefix = "stand_in_" if behavioural else ""
    spice.figure(prefix + "lock_error_ps", lock_error * 1e12)
    spice.figure(prefix + "count_error", count_error)
    spice.figure(prefix + "skew_drift_ps", drift * 1e12)
    spice.figure(prefix + "step_error_ps", step_error * 1e12)
    spice.figure(prefix + "vc_answer_cycles", answer)
    if model_error_pct is not None:
        spice.figure("model_error_pct", model_error_pct)
    spice.figure("first_skew_ps", first_skew * 1e12)
    spice.figure("band", band)
    spice.figure("kvco_ghz_per_v", kvco / 1e9)
    spice.figure("vc_lock_v", vc_lock)
    spice.figure("vc_preset_v", vc_preset)
    spice.figure("icp_ua", icp * 1e6)
    spice.figure("dtc_step_ps", step * 1e12)
    spice.figure("dtc_gain_code", gain)
    spice.figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
