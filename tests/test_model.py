"""Model tests"""

import math
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import runner  # noqa: E402

SYNTHETIC = ROOT / "tests/cases/model_params_synthetic.txt"

# Table points of band 5 at 0.30 V, and the mean of 40 and 105 C for 72.5 C
RING_25C = 4.559684e9
RING_40C = 4.587207e9
RING_72C = (4.587207e9 + 4.706475e9) / 2

# A 40 fC kick on R1 = 2.7 kOhm, C1 = 60 pF, C2 = 4 pF from 0.35 V: Vc jumps by Q / C2 = 10 mV,
# then relaxes to 0.35 V + Q / (C1 + C2) = 0.350625 V with tau = R1 C1 C2 / (C1 + C2) = 10.125 ns.
KICK = 40e-15
FILTER_8NS = 0.3548792697
FILTER_40NS = 0.3508054014


@pytest.fixture(scope="module")
def folder(model_folder):
    return model_folder


def open_loop(vc):
    """Lines that lock on band 5, turn the pump to code 0 and hold Vc."""
    return runner.start(16, 13107, band=5, icp=18, gain=130, lms=False) + [
        "run 100", f"write {runner.ICP} {(1 << 16) | 32}", "run 2", f"hold {vc}"]


def mean_frequency(run, first, last):
    early, late = run.probes[first], run.probes[last]
    return (late["phase"] - early["phase"]) / (late["time"] - early["time"])


def edited(tmp_path, drop=(), add=()):
    """The synthetic set with some records dropped and some lines added."""
    lines = [line for line in SYNTHETIC.read_text().splitlines() if not line.split()[:1] or line.split()[0] not in drop]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines + list(add)) + "\n")
    return path


def test_vco_gives_table_frequency(folder):
    print("VCO at a held Vc against its table at the corner, 40 C and 72.5 C")
    script = open_loop(0.30) + ["run 10", "probe", "run 200", "probe", "temperature 40", "run 10", "probe",
                                "run 200", "probe", "temperature 72.5", "run 10", "probe", "run 200", "probe",
                                "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, "vco")
    assert run.probes[0]["vc"] == pytest.approx(0.30, abs=1e-12)
    assert mean_frequency(run, 0, 1) == pytest.approx(RING_25C, rel=1e-6)
    assert mean_frequency(run, 2, 3) == pytest.approx(RING_40C, rel=1e-6)
    assert mean_frequency(run, 4, 5) == pytest.approx(RING_72C, rel=1e-6)
    assert run.probes[1]["frequency"] == pytest.approx(RING_25C, rel=1e-6)


def test_filter_exact_solution(folder):
    print("filter after a 40 fC kick against the hand-computed solution")
    script = open_loop(0.35) + [f"kick {KICK}", "probe", "run 2", "probe", "run 8", "probe", "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, "filter")
    start = run.probes[0]
    assert start["vc"] == pytest.approx(0.36, abs=1e-9)
    assert run.probes[1]["time"] - start["time"] == pytest.approx(8e-9, abs=1e-15)
    assert run.probes[1]["vc"] == pytest.approx(FILTER_8NS, abs=1e-9)
    assert run.probes[2]["vc"] == pytest.approx(FILTER_40NS, abs=1e-9)


def test_filter_kick_sign(folder):
    print("a negative kick lowers Vc and speeds the ring")
    script = open_loop(0.35) + ["run 2", "probe", f"kick {-KICK}", "run 2", "probe", "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, "kick_sign")
    assert run.probes[1]["vc"] < run.probes[0]["vc"] - 4e-3
    assert run.probes[1]["frequency"] > run.probes[0]["frequency"]


def test_step_sign_and_recovery(folder):
    print("a 40 ps reference delay gives -40 ps of skew that the loop removes")
    result = runner.run("step", SYNTHETIC, folder, n_int=16, n_frac=13107, band=5, icp=18, gain=130,
                        step_s=40e-12, cycles=40)
    skew = numpy.array(result["skew_s"])
    assert len(skew) == 40
    assert skew[0] == pytest.approx(-40e-12, abs=3e-12)
    assert abs(skew[-1]) < 15e-12
    assert numpy.all(numpy.diff(skew[:10]) > 0)


@pytest.mark.parametrize("stop_cycles", [1, 10, 300])
def test_divider_restarts_after_a_stop(folder, stop_cycles):
    # The count starts again at the VCO edge after the next one, and the 40 ps divider delay follows
    print(f"stop of {stop_cycles} cycles at a held Vc: no rise while stopped, then the VCO edge after the next")
    script = open_loop(0.30) + ["run 10", "stop 1", f"rises 1 {stop_cycles}", "stop 0", "probe", "rises 3 20",
                                "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, f"restart_{stop_cycles}")
    assert [kind for kind, name, _, _ in run.waits[-2:]] == ["timeout", "until"]
    restart = run.probes[0]
    frequency = restart["frequency"]
    assert frequency == pytest.approx(RING_25C, rel=1e-6)
    first = restart["time"] + (math.ceil(restart["phase"]) + 1 - restart["phase"]) / frequency + 40e-12
    assert run.rises[0] == pytest.approx(first, abs=2e-15)
    for early, late in zip(run.rises, run.rises[1:]):
        periods = (late - early) * frequency
        assert round(periods) in (16, 17) and periods == pytest.approx(round(periods), abs=1e-4)


def test_missing_record_fails(folder, tmp_path):
    print("a parameter file without divider_delay")
    with pytest.raises(runner.ModelError, match="divider_delay missing"):
        runner.simulate(folder, edited(tmp_path, drop=("divider_delay",)), ["finish"], "missing")


def test_missing_trim_step_fails(folder, tmp_path):
    print("a parameter file without sampler_trim_step")
    with pytest.raises(runner.ModelError, match="sampler_trim_step missing"):
        runner.simulate(folder, edited(tmp_path, drop=("sampler_trim_step",)), ["finish"], "missing_trim")


# The auto-zero takes the sampler's own offset into ZERO, and OFFSET reads the loop's, here none
@pytest.mark.parametrize("trim_step, expected", [(1e-12, -5), (2e-12, -3)])
def test_trim_step_scales_the_zero(folder, tmp_path, trim_step, expected):
    print(f"a 4.5 ps sampler offset at {trim_step * 1e12:g} ps a trim step: ZERO {16 + expected + 0.5:g}, "
          f"OFFSET 0 at 18.0")
    path = edited(tmp_path, drop=("sampler_offset", "sampler_trim_step"),
                  add=("sampler_offset 4.5e-12", f"sampler_trim_step {trim_step}"))
    script = runner.start(18, 0) + ["run 3000", f"read {runner.OFFSET}", "finish"]
    run = runner.simulate(folder, path, script, f"trim_{expected}")
    run.waited(0)
    fields = runner.offset_fields(run.reads[0][1])
    print(f"OFFSET {run.reads[0][1]:#x}: {fields}")
    assert fields["valid"] and fields["zeroed"]
    assert fields["steps"] == 0
    assert fields["zero"] == 2 * (16 + expected) + 1
    assert fields["trim"] in (16 + expected, 17 + expected)


def test_unknown_record_fails(folder, tmp_path):
    print("a parameter file with an unknown record")
    with pytest.raises(runner.ModelError, match="unknown record pump_offset"):
        runner.simulate(folder, edited(tmp_path, add=("pump_offset 1e-12",)), ["finish"], "unknown")


def test_garbled_record_fails(folder, tmp_path):
    print("a ring record with a field missing")
    with pytest.raises(runner.ModelError, match="ring needs"):
        runner.simulate(folder, edited(tmp_path, add=("ring 40 3 0.27",)), ["finish"], "garbled")


def test_extra_field_fails(folder, tmp_path):
    print("a vdd record with a second field")
    with pytest.raises(runner.ModelError, match="vdd needs one value"):
        runner.simulate(folder, edited(tmp_path, drop=("vdd",), add=("vdd 0.7 0.735",)), ["finish"], "extra")


def test_short_charge_table_fails(folder, tmp_path):
    print("a charge table that stops at 60 ps")
    lines = [line for line in SYNTHETIC.read_text().splitlines() if not line.startswith("pump 105 0.35 100e-12")]
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(runner.ModelError, match="does not cover"):
        runner.simulate(folder, path, ["finish"], "short")


def test_charge_table_in_wrong_unit_fails(folder, tmp_path):
    print("icp_step a thousand times too large")
    path = edited(tmp_path, drop=("icp_step",), add=("icp_step 1.25e-3",))
    with pytest.raises(runner.ModelError, match="times the current"):
        runner.simulate(folder, path, ["finish"], "unit")


def test_missing_file_fails(folder, tmp_path):
    print("no parameter file")
    with pytest.raises(runner.ModelError, match="missing"):
        runner.simulate(folder, tmp_path / "none.txt", ["finish"], "none")


def test_unknown_command_fails(folder):
    print("a script with an unknown command")
    with pytest.raises(runner.ModelError, match="unknown command"):
        runner.simulate(folder, SYNTHETIC, ["jump 3"], "command")


@pytest.mark.parametrize("stop_cycles", [1, 10, 300])
def test_locked_loop_restarts_after_a_stop(folder, stop_cycles):
    print(f"stop of {stop_cycles} cycles in lock: locked falls, and rises again after the restart")
    script = runner.start(16, 13107) + ["run 2000", "stop 1", f"run {stop_cycles}", "stop 0", "until locked 0 2000",
                                        f"until locked 1 {runner.LOCK_LIMIT}", "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, f"locked_restart_{stop_cycles}")
    assert [kind for kind, _, _, _ in run.waits] == ["until"] * 3


def test_garbled_rises_command_fails(folder):
    print("a wait for clk_div rises without its limit")
    with pytest.raises(runner.ModelError, match="garbled command"):
        runner.simulate(folder, SYNTHETIC, ["rises 3", "finish"], "garbled_rises")


def test_word():
    print("frequency words of 4.05, 4.5 and 2.5 GHz")
    assert runner.word(4.05e9) == (16, 13107)
    assert runner.word(4.5e9) == (18, 0)
    assert runner.word(2.5e9) == (10, 0)


def test_settle_time_known_answer():
    print("settling from a made-up frequency record, both directions")
    times = numpy.arange(1000) * 4e-9
    target = 4.5e9
    for sign in (1, -1):
        frequency = target * (1 + sign * 1e-3 * numpy.exp(-times / 200e-9))
        # 1e-3 falls to 1e-4 at 200 ns x ln 10 = 460.5 ns, inside the cycle that ends at 464 ns
        assert runner.settle_time(times, frequency, target, 0.0) == pytest.approx(460e-9, abs=1e-12)
    with pytest.raises(runner.ModelError):
        runner.settle_time(times, numpy.full(1000, target * 1.001), target, 0.0)


def test_locked_time_known_answer():
    print("a HOP written at 1 us, LOCKED falling at 1.01 us and rising at 3.5 us: 2.5 us")
    traces = [(0.5e-6, "locked", 1), (1.01e-6, "locked", 0), (1.2e-6, "clk_gate", 1), (3.5e-6, "locked", 1),
              (5e-6, "locked", 0), (6e-6, "locked", 1)]
    assert runner.locked_time(traces, 1e-6) == pytest.approx(2.5e-6)
    assert runner.locked_time(traces, 4e-6) == pytest.approx(2e-6)


def test_locked_error_known_answer():
    print("a record 2000 ppm fast before 2 us and 50 ppm slow after it: 50 ppm from 2 us, 2000 from 1 us")
    times = numpy.arange(1000) * 4e-9
    target = 4.5e9
    frequency = numpy.where(times < 2e-6, target * 1.002, target * (1 - 50e-6))
    assert runner.locked_error_ppm(times, frequency, target, 2e-6) == pytest.approx(50, abs=1e-6)
    assert runner.locked_error_ppm(times, frequency, target, 1e-6) == pytest.approx(2000, abs=1e-6)
    late = numpy.where(times < 2e-6, target * (1 - 50e-6), target * 1.002)
    assert runner.locked_error_ppm(times, late, target, 1e-6) == pytest.approx(2000, abs=1e-6)


@pytest.mark.parametrize("locked_at, frequency", [(3.5e-6, 4.5e9), (1e-6, float("nan"))])
def test_locked_error_needs_a_record(locked_at, frequency):
    times = numpy.arange(1000) * 4e-9
    with pytest.raises(runner.ModelError):
        runner.locked_error_ppm(times, numpy.full(1000, frequency), 4.5e9, locked_at)


@pytest.mark.parametrize("traces", [
    [(0.5e-6, "locked", 0), (3.5e-6, "locked", 1)],
    [(0.5e-6, "locked", 1)],
    [(0.5e-6, "locked", 1), (1.01e-6, "locked", 0)],
    [(1.01e-6, "locked", 0), (3.5e-6, "locked", 1)],
    [(0.5e-6, "clk_gate", 1), (1.01e-6, "clk_gate", 0), (3.5e-6, "clk_gate", 1)],
])
def test_locked_time_needs_a_high_fall_and_rise(traces):
    with pytest.raises(runner.ModelError):
        runner.locked_time(traces, 1e-6)


def held_integer(vc):
    """Lines that lock at 16.0 on band 5, turn the pump to code 0 and hold Vc."""
    return runner.start(16, 0, band=5, icp=18, gain=130, lms=False) + [
        "run 100", f"write {runner.ICP} {(1 << 16) | 32}", "run 2", f"hold {vc}", "run 10"]


@pytest.mark.parametrize("edges, expected", [(1, [8, 8]), (-1, [32])])
def test_divider_jumps_a_whole_period(folder, edges, expected):
    # Ratio 16 at a held Vc: an inserted edge splits one period into 8 and 8, a removed one joins two into 32
    print(f"edges {edges:+d} at 16.0 with Vc held: periods of 16 VCO cycles but {expected}")
    script = held_integer(0.30) + ["probe", "rises 2 10", f"edges {edges}", "rises 8 20", "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, f"jump_{edges:+d}")
    frequency = run.probes[0]["frequency"]
    assert frequency == pytest.approx(RING_25C, rel=1e-6)
    periods = [(late - early) * frequency for early, late in zip(run.rises, run.rises[1:])]
    assert all(period == pytest.approx(round(period), abs=1e-4) for period in periods)
    periods = [round(period) for period in periods]
    print(f"periods {periods}")
    changed = [index for index, period in enumerate(periods) if period != 16]
    assert [periods[index] for index in changed] == expected
    assert changed == list(range(changed[0], changed[0] + len(expected)))
    # The later edges keep their places
    assert sum(periods[changed[0]:changed[-1] + 1]) == 16 * (2 if edges < 0 else 1)


@pytest.mark.parametrize("edges", [1, -1])
def test_bench_prints_a_slip(folder, edges):
    # The detector then sees a whole period of error and pulls the count back, a slip the other way
    print(f"edges {edges:+d} in lock at 16.2: a slip of {edges:+d} printed first, within two cycles")
    script = runner.start(16, 13107) + ["run 500", "probe", "statistics on", f"edges {edges}", "run 20",
                                        "statistics off", "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, f"slip_print_{edges:+d}")
    run.waited(0)
    print(f"slips {run.slips}")
    assert run.slips and run.slips[0][1] == edges
    assert 0 < run.slips[0][0] - run.probes[0]["time"] <= 2 / runner.REFERENCE_HZ
    assert run.statistics[0]["slips"] == len(run.slips)


def test_garbled_edges_command_fails(folder):
    print("an edges command without its count")
    with pytest.raises(runner.ModelError, match="garbled command"):
        runner.simulate(folder, SYNTHETIC, ["edges", "finish"], "garbled_edges")


def test_largest_spur_known_answer():
    print("a 0.01 rad tone near 50 MHz reads -46.0 dBc, and 0.02 rad reads -40.0 dBc")
    cycles = 65536
    tone_hz = 13107 * runner.REFERENCE_HZ / cycles
    times = numpy.arange(cycles + 1) / runner.REFERENCE_HZ
    ratio = 16.2
    for amplitude, expected in ((0.01, -46.02), (0.02, -40.0)):
        tone = amplitude / (2 * math.pi) * numpy.sin(2 * math.pi * tone_hz * times)
        phase = ratio * runner.REFERENCE_HZ * times + tone
        spur, offset = runner.largest_spur(times, phase, ratio)
        assert spur == pytest.approx(expected, abs=0.05)
        assert offset == pytest.approx(tone_hz, rel=1e-9)
    with pytest.raises(runner.ModelError):
        runner.largest_spur(times[:8], times[:8], ratio)


def test_margin_both_orders():
    print("Vc margin to the window from either end")
    assert runner.margin_mv(0.30, 0.40) == pytest.approx(50.0)
    assert runner.margin_mv(0.26, 0.40) == pytest.approx(10.0)
    assert runner.margin_mv(0.30, 0.44) == pytest.approx(10.0)
    assert runner.margin_mv(0.24, 0.40) == pytest.approx(-10.0)



def reference_step(step_s, cycles, icp=18):
    """The same loop written out in Python for an integer word: 4.0 GHz on band 5 at 25 C.

    Each detector pair puts -Icp x skew on Vc at its later edge, the filter relaxes as
    mean + (Vc - mean) e^(-t / tau) and the ring runs at f(Vc) = a + b Vc, so its phase has the
    closed form that the divider edges are solved from.
    """
    r1, c1, c2 = 2.7e3, 60e-12, 4e-12
    tau, total = r1 * c1 * c2 / (c1 + c2), c1 + c2
    current = icp * 1.25e-6
    centre = 6.4e9 * 0.92 ** 5 * (1 - 0.0004 * 15)
    a, b = centre * (1 + 1.75 * 0.35), -1.75 * centre
    period, ratio = 4e-9, 16
    vc = mean = (ratio / period - a) / b

    def phase(elapsed, vc, mean):
        return (a + b * mean) * elapsed + b * (vc - mean) * tau * (1 - math.exp(-elapsed / tau))

    # Step from one detector reset to the next, with the VCO cycles counted since the last divider edge
    skews, last, counted = [], 0.0, 0.0
    for cycle in range(cycles):
        reference = (cycle + 1) * period + step_s
        low, high = last, last + 2 * period
        for _ in range(200):
            middle = (low + high) / 2
            low, high = (middle, high) if phase(middle - last, vc, mean) < ratio - counted else (low, middle)
        divider = (low + high) / 2
        later = max(divider, reference)
        counted = phase(later - last, vc, mean) - (ratio - counted)
        vc = mean + (vc - mean) * math.exp(-(later - last) / tau)
        charge = -current * (divider - reference)
        vc, mean = vc + charge / c2, mean + charge / total
        skews.append(divider - reference)
        last = later
    return skews


def test_step_against_written_out_loop(folder):
    print("40 ps step at 4.0 GHz against the loop written out in Python")
    result = runner.run("step", SYNTHETIC, folder, n_int=16, n_frac=0, band=5, icp=18, gain=130,
                        step_s=40e-12, cycles=120)
    expected = reference_step(40e-12, 120)
    offset = result["skew_s"][0] - expected[0]
    print(f"first skew off by {offset * 1e12:.3f} ps")
    assert abs(offset) < 0.5e-12
    for cycle, (model, hand) in enumerate(zip(result["skew_s"], expected)):
        assert model - offset == pytest.approx(hand, abs=0.05e-12), f"cycle {cycle}"


def with_temperature_tables(tmp_path, offset_105=0.0, mids=None):
    """The synthetic set with the pump's table at 105 C moved by an offset and vmid set by temperature."""
    lines = []
    for line in SYNTHETIC.read_text().splitlines():
        words = line.split()
        if words[:2] == ["pump", "105"]:
            skew = float(words[3])
            words[4] = f"{-22.5e-6 * (skew - offset_105):.6e}"
        elif words[:1] == ["vmid"] and mids is not None:
            words[2] = f"{mids[float(words[1])]:g}"
        lines.append(" ".join(words))
    path = tmp_path / "temperature_tables.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_pump_follows_the_temperature(folder, tmp_path):
    print("pump offset 0 ps at 40 C and +10 ps at 105 C: the locked skew at 40, 56.25 and 105 C")
    path = with_temperature_tables(tmp_path, offset_105=10e-12)
    script = runner.start(16, 0, temperature=40, lms=False)
    for temperature in (40, 56.25, 105):
        script += [f"temperature {temperature}", "run 5000", "statistics on", "run 200", "statistics off"]
    run = runner.simulate(folder, path, script + ["finish"], "pump_temperature")
    run.waited(0)
    skews = [statistics["largest_skew"] for statistics in run.statistics]
    print("largest locked skew " + ", ".join(f"{skew * 1e12:.3f} ps" for skew in skews))
    assert all(statistics["slips"] == 0 and statistics["band_changes"] == 0 for statistics in run.statistics)
    assert skews[0] == pytest.approx(0.0, abs=0.3e-12)
    assert skews[1] == pytest.approx(2.5e-12, abs=0.3e-12)
    assert skews[2] == pytest.approx(10e-12, abs=0.3e-12)


def test_preset_holds_vmid_of_the_temperature(folder, tmp_path):
    print("vmid 0.33 V at 40 C and 0.37 V at 105 C: Vc under preset at 56.25 C, then at 105 C")
    path = with_temperature_tables(tmp_path, mids={25.0: 0.35, 40.0: 0.33, 105.0: 0.37})
    script = ["temperature 56.25", "reset 4", f"write {runner.CTRL} 0", f"write {runner.FCW} {16 << 16}",
              f"write {runner.CTRL} {runner.EN}", "until preset 1 100", "run 2", "probe", "temperature 105",
              "run 1", "probe", "finish"]
    run = runner.simulate(folder, path, script, "vmid_temperature")
    run.waited(0)
    released = run.first("preset", 0, run.probes[0]["time"])
    assert released is None or released > run.probes[1]["time"]
    assert run.probes[0]["vc"] == pytest.approx(0.34, abs=1e-9)
    assert run.probes[1]["vc"] == pytest.approx(0.37, abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("pump without 105 C", "pump table needs 40 C, 105 C"),
    ("vmid without 40 C", "vmid needs 40 C, 105 C"),
    ("vmid twice at 25 C", "vmid at 25 C given twice"),
    ("pump without its temperature", "pump needs temperature vc skew charge"),
    ("pump at 40 C without 100 ps", "pump table at 40 C, Vc 0.35 V does not cover"),
])
def test_temperature_tables_checked(folder, tmp_path, case, message):
    print(f"a parameter file with {case}")
    lines = SYNTHETIC.read_text().splitlines()
    changed = {
        "pump without 105 C": [line for line in lines if not line.startswith("pump 105 ")],
        "vmid without 40 C": [line for line in lines if line != "vmid 40 0.35"],
        "vmid twice at 25 C": lines + ["vmid 25 0.36"],
        "pump without its temperature": lines + ["pump 0.35 30e-12 -6.75e-16"],
        "pump at 40 C without 100 ps": [line for line in lines if not line.startswith("pump 40 0.35 100e-12")],
    }[case]
    path = tmp_path / "changed.txt"
    path.write_text("\n".join(changed) + "\n")
    with pytest.raises(runner.ModelError, match=message):
        runner.simulate(folder, path, ["finish"], "changed")


# A long pulse from 0.35 V on the synthetic filter: the charge table's -2.25 fC at 100 ps lands at
# the pulse's start, then the sink's flat 22.5 uA runs for the rest of it.
SINK = -22.5e-6
TABLE_END = (100e-12, -2.25e-15)


def held_vc(skew, after):
    """Vc a time after the end of a sink pulse of a given skew that starts from 0.35 V at rest."""
    r1, c1, c2 = 2.7e3, 60e-12, 4e-12
    tau = r1 * c1 * c2 / (c1 + c2)
    span, charge = TABLE_END
    rest = skew - span
    mean = 0.35 + (charge + SINK * rest) / (c1 + c2)
    difference = charge / c2 * math.exp(-skew / tau) + SINK * tau / c2 * (1 - math.exp(-rest / tau))
    return mean + c1 / (c1 + c2) * difference * math.exp(-after / tau)


def long_pulse(folder, path, cycles, name):
    """Lock on band 5 at code 18, hold Vc at 0.35 V, stop the divider for some cycles and let it go."""
    script = runner.start(16, 0, band=5, icp=18, gain=130, lms=False) + [
        "run 100", "hold 0.35", "stop 1", f"run {cycles}", "statistics on", "stop 0", "rises 1 20", "probe",
        "statistics off", "finish"]
    return runner.simulate(folder, path, script, name)


def test_long_pulse_known_answer(folder):
    print("a divider stopped 20 cycles from 0.35 V at rest: 22.5 uA for the pulse, Vc within 1% of its change")
    run = long_pulse(folder, SYNTHETIC, 20, "long_pulse")
    skew = run.statistics[0]["largest_skew"]
    probe = run.probes[0]
    expected = held_vc(skew, probe["time"] - run.rises[0])
    print(f"pulse {skew * 1e9:.3f} ns: Vc {probe['vc']:.6f} V against {expected:.6f} V by hand")
    assert 75e-9 < skew < 85e-9
    assert expected < 0.30
    assert probe["vc"] - 0.35 == pytest.approx(expected - 0.35, rel=0.01)


def falling_source(tmp_path, zero):
    """The synthetic set with the source current falling straight to zero over the 0.15 V below a voltage."""
    lines = []
    for line in SYNTHETIC.read_text().splitlines():
        words = line.split()
        if words[:1] == ["pump_current"]:
            words[3] = f"{22.5e-6 * min(1.0, max(0.0, (zero - float(words[2])) / 0.15)):.6e}"
        lines.append(" ".join(words))
    path = tmp_path / "falling_source.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("zero", [0.5, 0.7])
def test_long_pulse_stays_below_where_the_current_ends(folder, tmp_path, zero):
    print(f"a reference 3 us late with the source falling to zero at {zero} V: Vc nears it and stays below")
    script = runner.start(16, 0, band=5, icp=18, gain=130, lms=False) + [
        "run 100", "statistics on", "shift 3e-6", "run 3", "statistics off", "finish"]
    run = runner.simulate(folder, falling_source(tmp_path, zero), script, f"falling_source_{zero}")
    statistics = run.statistics[0]
    print(f"largest skew {statistics['largest_skew'] * 1e6:.3f} us, Vc up to {statistics['vc_high']:.6f} V")
    assert statistics["largest_skew"] > 2.9e-6
    assert zero - 2e-3 < statistics["vc_high"] < zero


def test_stop_holds_vc_within_the_rails(folder):
    # The sink's flat 22.5 uA takes Vc down to 0.15 V in about 0.6 us, then its last 0.15 V slows it
    print("a divider stopped 300 cycles in lock: Vc nears ground and stays above it, then the loop relocks")
    script = runner.start(16, 13107) + ["run 2000", "statistics on", "stop 1", "run 300", "stop 0", "run 3",
                                        "statistics off", f"until locked 1 {runner.LOCK_LIMIT}", "finish"]
    run = runner.simulate(folder, SYNTHETIC, script, "stop_rails")
    statistics = run.statistics[0]
    print(f"Vc from {statistics['vc_low']:.6f} to {statistics['vc_high']:.6f} V")
    assert 0.0 < statistics["vc_low"] < 0.15
    assert run.waits[-1][0] == "until"


@pytest.mark.parametrize("case, message", [
    ("without the current", "record pump_current missing"),
    ("a current record without its sink", "pump_current needs temperature vc source sink"),
    ("a current table short of VDD", "pump current table at 40 C does not run from 0 V to vdd"),
    ("a current table without 105 C", "pump current table needs 40 C, 105 C"),
    ("the sink in mA", "pump current table at 25 C holds a current that is not a few uA"),
    ("the sink ten times too large", "has 10 times the current of icp_step in its sink"),
    ("the sink with the source's sign", "times the current of icp_step in its sink"),
])
def test_current_tables_checked(folder, tmp_path, case, message):
    print(f"a parameter file with {case}")
    lines = SYNTHETIC.read_text().splitlines()

    def sink(scale):
        out = []
        for line in lines:
            words = line.split()
            if words[:1] == ["pump_current"]:
                words[4] = f"{float(words[4]) * scale:.6e}"
            out.append(" ".join(words))
        return out

    changed = {
        "without the current": [line for line in lines if not line.startswith("pump_current ")],
        "a current record without its sink": lines + ["pump_current 25 0.36 2.25e-05"],
        "a current table short of VDD": [line for line in lines if not line.startswith("pump_current 40 0.7 ")],
        "a current table without 105 C": [line for line in lines if not line.startswith("pump_current 105 ")],
        "the sink in mA": sink(1e3),
        "the sink ten times too large": sink(10.0),
        "the sink with the source's sign": sink(-1.0),
    }[case]
    path = tmp_path / "changed.txt"
    path.write_text("\n".join(changed) + "\n")
    with pytest.raises(runner.ModelError, match=message):
        runner.simulate(folder, path, ["finish"], "changed")
