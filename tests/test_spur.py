"""Reference and fractional spur measurements"""

import importlib.util
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import pfd_cp  # noqa: E402
import spur  # noqa: E402
from spice import BenchError  # noqa: E402

FREF = 250e6
PERIOD = 1 / FREF
VDD = 0.665


def samples(cycles, seed=1, per_cycle=300):
    """Uneven sample times over whole cycles, as a simulator leaves them."""
    generator = numpy.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.8, cycles * per_cycle) * PERIOD / per_cycle
    time = numpy.concatenate(([0.0], numpy.cumsum(steps)))
    return time * (cycles * PERIOD / time[-1])


def clock(time):
    """A clock rising at time zero of each cycle, with 20 ps edges."""
    phase = time % PERIOD
    return (numpy.clip(phase / 20e-12, 0, 1) - numpy.clip((phase - PERIOD / 2) / 20e-12, 0, 1)) * VDD


def ripple_wave(amplitude=0.5e-3, slope=-30.0, cycles=16, skew=-0.5e-12, growth=0.0):
    """A bench waveform: sine ripple and drift on Vc, and ref_d and clk_div rising each cycle."""
    time = samples(cycles)
    size = amplitude * (1 + growth * time / time[-1])
    vc = size * numpy.sin(2 * math.pi * FREF * time + 0.3) + slope * time
    reference = clock(time - 0.25 * PERIOD)
    feedback = clock(time - 0.25 * PERIOD - skew)
    return {"time": time, "vc_ripple": vc, "v(ref_d)": reference, "v(clk_div)": feedback}


# first harmonic
def test_first_harmonic_of_a_sine_on_a_ramp():
    time = samples(8)
    for amplitude in (0.5e-3, 1e-3):
        signal = 0.35 + amplitude * numpy.cos(2 * math.pi * FREF * time + 1.1) + 40.0 * time
        found, slope = measure.first_harmonic(time, signal, FREF, 8)
        assert found == pytest.approx(amplitude, rel=0.01)
        assert slope == pytest.approx(40.0, rel=0.01)


def test_first_harmonic_removes_a_drift_as_large_as_the_ripple():
    # At ss the bench saw 0.3 uV of ripple on a drift of -30 V/s, worth 0.04 uV at fref if left in
    time = samples(8)
    signal = 0.35 + 0.3e-6 * numpy.sin(2 * math.pi * FREF * time) - 30.0 * time
    assert measure.first_harmonic(time, signal, FREF, 8)[0] == pytest.approx(0.3e-6, rel=0.01)


def test_first_harmonic_ignores_other_harmonics_and_a_large_level():
    # A window off by half a cycle would leak the 0.35 V level and the second harmonic
    time = samples(10)
    signal = (0.35 - 25.0 * time + 20e-6 * numpy.sin(2 * math.pi * FREF * time)
              + 50e-6 * numpy.sin(4 * math.pi * FREF * time + 0.7))
    found, _ = measure.first_harmonic(time[time <= 9.5 * PERIOD], signal[time <= 9.5 * PERIOD], FREF, 8)
    assert found == pytest.approx(20e-6, rel=0.01)


def test_first_harmonic_takes_the_last_cycles_only():
    time = samples(12)
    amplitude = numpy.where(time < 4 * PERIOD, 2e-3, 0.5e-3)
    signal = amplitude * numpy.sin(2 * math.pi * FREF * time)
    assert measure.first_harmonic(time, signal, FREF, 8)[0] == pytest.approx(0.5e-3, rel=0.01)
    assert measure.first_harmonic(time, signal, FREF, 12)[0] > 0.9e-3


def test_first_harmonic_resolves_a_narrow_pulse():
    # A 40 ps pulse of 10 uV once a cycle: fundamental 2 x area x fref, sin(x)/x aside
    corners = (numpy.arange(8)[:, None] * PERIOD + [1e-9, 1.0001e-9, 1.04e-9, 1.0401e-9]).ravel()
    time = numpy.sort(numpy.concatenate([samples(8, per_cycle=40), corners]))
    signal = numpy.where(((time % PERIOD) > 1.00005e-9) & ((time % PERIOD) < 1.04005e-9), 10e-6, 0.0)
    found, _ = measure.first_harmonic(time, signal, FREF, 8)
    width = 40e-12
    expected = 2 * 10e-6 * width * FREF * abs(math.sin(math.pi * FREF * width) / (math.pi * FREF * width))
    assert found == pytest.approx(expected, rel=0.01)


def test_first_harmonic_rejects_unusable_input():
    time = samples(8)
    signal = 1e-3 * numpy.sin(2 * math.pi * FREF * time)
    with pytest.raises(BenchError):
        measure.first_harmonic(time, signal, FREF, 2.5)
    with pytest.raises(BenchError):
        measure.first_harmonic(time, signal, FREF, 9)
    with pytest.raises(BenchError):
        measure.first_harmonic(time[::60], signal[::60], FREF, 8)
    broken = signal.copy()
    broken[100] = numpy.nan
    with pytest.raises(BenchError):
        measure.first_harmonic(time, broken, FREF, 8)
    with pytest.raises(BenchError):
        measure.first_harmonic(time, signal[:-1], FREF, 8)
    with pytest.raises(BenchError):
        measure.first_harmonic(time[::-1], signal, FREF, 8)


# ripple of a bench waveform
def test_ripple_reads_amplitude_drift_and_skew():
    amplitude, slope, skew = spur.ripple(ripple_wave(), VDD, -0.5e-12)
    assert amplitude == pytest.approx(0.5e-3, rel=0.01)
    assert slope == pytest.approx(-30.0, rel=0.01)
    assert skew == pytest.approx(-0.5e-12, abs=0.05e-12)


def test_ripple_rejects_a_wrong_skew_and_a_growing_ripple():
    with pytest.raises(BenchError):
        spur.ripple(ripple_wave(skew=2e-12), VDD, -0.5e-12)
    with pytest.raises(BenchError):
        spur.ripple(ripple_wave(growth=1.0), VDD, -0.5e-12)


def test_ripple_rejects_a_missing_column():
    for name in ("time", "vc_ripple", "v(ref_d)", "v(clk_div)"):
        wave = ripple_wave()
        del wave[name]
        with pytest.raises(BenchError):
            spur.ripple(wave, VDD, -0.5e-12)


# spur
def test_spur_of_the_budget():
    assert spur.spur_dbc(9e9, 0.5e-3) == pytest.approx(-40.92, abs=0.05)
    assert spur.spur_dbc(9e9, 5e-3) == pytest.approx(-20.92, abs=0.05)
    assert spur.spur_dbc(4.5e9, 0.5e-3) == pytest.approx(-46.94, abs=0.05)


def test_spur_rejects_a_missing_gain_or_ripple():
    for kvco, amplitude in ((0.0, 0.5e-3), (9e9, 0.0), (-9e9, 0.5e-3), (math.nan, 0.5e-3)):
        with pytest.raises(BenchError):
            spur.spur_dbc(kvco, amplitude)


def test_charge_ripple_on_c2_alone_and_with_the_filter():
    charge = 8.7e-18
    assert spur.charge_ripple(charge, (1e15, 1e-9, 4.8e-12)) == pytest.approx(
        charge / (math.pi * 4.8e-12), rel=1e-3)
    assert spur.charge_ripple(-charge, (3240, 72e-12, 4.8e-12)) == pytest.approx(0.576e-6, rel=0.01)


# lock point
def test_steepest_takes_the_largest_gain_in_either_order():
    rows = [{"target_hz": 4.0e9, "kvco": 6.5e9}, {"target_hz": 4.2e9, "kvco": -7.0e9},
            {"target_hz": 4.5e9, "kvco": 6.8e9}]
    assert spur.steepest(rows)["target_hz"] == 4.2e9
    assert spur.steepest(rows[::-1])["target_hz"] == 4.2e9


def test_steepest_rejects_no_rows_or_no_gain():
    with pytest.raises(BenchError):
        spur.steepest([])
    with pytest.raises(BenchError):
        spur.steepest([{"kvco": 6e9}, {"kvco": math.nan}])


# offset at the lock code
def test_code_bench_passes_its_code(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    bench = spur.CodeBench({"netlist": netlist, "dir": tmp_path}, 15)
    params = bench.params(0.35, [0.0], 1e-3, "50p")
    assert [params[f"icp{bit}"] for bit in range(6)] == [1, 1, 1, 1, 0, 0]
    assert params["vc_test"] == 0.35


def test_offset_runs_the_bench_s_deck_twice_at_the_code(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    original = pfd_cp.DECK
    calls = []

    def fake_offset(bench, seed, vc, centre):
        calls.append((bench.deck, bench.code, seed, vc, centre))
        if len(calls) == 2:
            raise BenchError("stopped")
        return -0.5e-12

    monkeypatch.setattr(spur.CodeBench, "offset", fake_offset)
    with pytest.raises(BenchError):
        spur.offset({"netlist": netlist, "dir": tmp_path}, 0.348, 15)
    assert pfd_cp.DECK == original and calls[0][0] == original
    assert [call[1:] for call in calls] == [(15, 0, 0.348, 0.0), (15, 0, 0.348, -0.5e-12)]


# fractional spur of the model
def load(name, path):
    """A module by path: benches/model.py and the model/ folder share the name model."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ROOT = Path(__file__).resolve().parents[1]
runner = load("spur_runner", ROOT / "model" / "runner.py")
model_bench = load("spur_model_bench", ROOT / "benches" / "model.py")
CYCLES = 65536
RATIO = 16.2
EDGES = numpy.arange(CYCLES + 1) / FREF


def phase_of(error):
    """VCO phase in cycles at each reference edge, from a phase error in radians after the first edge."""
    return RATIO * FREF * EDGES + numpy.concatenate(([0.0], error)) / (2 * math.pi)


def tone(amplitude, bin_index):
    """A phase error of a given peak in radians on one bin of the record."""
    return amplitude * numpy.cos(2 * math.pi * bin_index * numpy.arange(CYCLES) / CYCLES + 0.4)


def nyquist(amplitude):
    """A phase error of a given peak in radians at fref/2, alternating each cycle."""
    return amplitude * numpy.where(numpy.arange(CYCLES) % 2 == 0, 1.0, -1.0)


def test_largest_spur_reads_a_tone_on_an_interior_bin():
    print("0.02 rad on bin 16 reads -40.0 dBc at 61.0 kHz, 0.01 rad reads -46.0 dBc")
    for amplitude, expected in ((0.02, -40.0), (0.01, -46.02)):
        spur, offset = runner.largest_spur(EDGES, phase_of(tone(amplitude, 16)), RATIO)
        assert spur == pytest.approx(expected, abs=0.05)
        assert offset == pytest.approx(16 * FREF / CYCLES, rel=1e-9)


def test_largest_spur_reads_a_tone_at_half_the_reference():
    print("0.02 rad at fref/2 reads -40.0 dBc at 125 MHz, not 6 dB high")
    for amplitude, expected in ((0.02, -40.0), (0.01, -46.02)):
        spur, offset = runner.largest_spur(EDGES, phase_of(nyquist(amplitude)), RATIO)
        assert spur == pytest.approx(expected, abs=0.05)
        assert offset == pytest.approx(FREF / 2, rel=1e-9)


def test_largest_spur_takes_the_larger_in_either_order():
    print("an interior tone and a tone at fref/2, each the larger in turn")
    spur, offset = runner.largest_spur(EDGES, phase_of(tone(0.02, 300) + nyquist(0.01)), RATIO)
    assert (spur, offset) == (pytest.approx(-40.0, abs=0.05), pytest.approx(300 * FREF / CYCLES, rel=1e-9))
    spur, offset = runner.largest_spur(EDGES, phase_of(tone(0.01, 300) + nyquist(0.02)), RATIO)
    assert (spur, offset) == (pytest.approx(-40.0, abs=0.05), pytest.approx(FREF / 2, rel=1e-9))


def test_largest_spur_reads_a_step_as_a_tone_on_the_first_bin():
    # A one-code step of G moves the mean phase about 0.025 rad: a square wave over the record
    print("a 0.025 rad step halfway reads 20 log(0.025 / pi) = -42.0 dBc at fref / 65536")
    for height in (0.025, -0.025):
        error = numpy.where(numpy.arange(CYCLES) < CYCLES // 2, 0.0, height)
        spur, offset = runner.largest_spur(EDGES, phase_of(error), RATIO)
        assert spur == pytest.approx(20 * math.log10(0.025 / math.pi), abs=0.05)
        assert offset == pytest.approx(FREF / CYCLES, rel=1e-9)


def test_largest_spur_rejects_a_garbled_record():
    print("short, unequal, non-finite, reversed and toneless records fail")
    phase = phase_of(tone(0.02, 16))
    broken = phase.copy()
    broken[100] = numpy.nan
    for times, values in ((EDGES[:8], phase[:8]), (EDGES, phase[:-1]), (EDGES, broken), (EDGES[::-1], phase),
                          (EDGES, RATIO * FREF * EDGES)):
        with pytest.raises(runner.ModelError):
            runner.largest_spur(times, values, RATIO)


def fake_spur_run(monkeypatch, record, gains=(130, 130, 130), statuses=(1, 1)):
    """frac_spur over a stored record, with the reads that the script would print."""
    scripts = []

    def fake_simulate(folder, params, script, name):
        scripts.append(script)
        reads = [(runner.DTC, gains[0], 0, 0.0), (runner.DTC, gains[1], 0, 0.0),
                 (runner.STATUS, statuses[0], 0, 0.0), (runner.DTC, gains[2], 0, 0.0),
                 (runner.STATUS, statuses[1], 0, 0.0)]
        return runner.Run(reads=reads, waits=[("until", "locked", 1, 1e-6)], probes=[{"true_gain": 129.8}],
                          record=record)

    monkeypatch.setattr(runner, "need_full", lambda params, scenario: None)
    monkeypatch.setattr(runner, "simulate", fake_simulate)
    return scripts


def test_frac_spur_freezes_the_gain_before_the_record(monkeypatch, tmp_path):
    print("LMS_EN cleared before the record, and the stored tone read at -40.0 dBc")
    scripts = fake_spur_run(monkeypatch, ROOT / "tests/cases/spur_record_tone.txt")
    result = runner.frac_spur(tmp_path / "params", tmp_path, target_hz=RATIO * FREF, cycles=64)
    assert result["frac_spur_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert (result["gain"], result["gain_after"], result["cal_fail"]) == (130, 130, 0)
    script = scripts[0]
    freeze = script.index(f"write {runner.CTRL} {runner.EN}")
    assert freeze < script.index("record RECORD")
    assert script[freeze + 2] == f"read {runner.DTC}"
    assert script.index("record off") < len(script) - 1 - script[::-1].index(f"read {runner.DTC}")
    assert model_bench.calibrated_spur(result) == pytest.approx(-40.0, abs=0.05)


def test_frac_spur_refuses_a_gain_that_moved_or_a_calibration_that_failed(monkeypatch, tmp_path):
    record = ROOT / "tests/cases/spur_record_tone.txt"
    for gains, statuses, named in (((129, 129, 130), (1, 1), "G 129 learned and 129 to 130"),
                                   ((130, 130, 129), (1, 1), "130 to 129"),
                                   ((130, 130, 130), (1, 1 | runner.CAL_FAIL), "CAL_FAIL 1"),
                                   ((130, 130, 130), (1 | runner.CAL_FAIL, 1), "CAL_FAIL 1")):
        print(f"G reads {gains}, STATUS {statuses}: refused")
        fake_spur_run(monkeypatch, record, gains, statuses)
        with pytest.raises(runner.ModelError, match=named):
            runner.frac_spur(tmp_path / "params", tmp_path, target_hz=RATIO * FREF, cycles=64)


def test_frac_spur_rejects_a_missing_or_garbled_record(monkeypatch, tmp_path):
    for record in (None, ROOT / "tests/cases/spur_record_garbled.txt"):
        print(f"record {record}: refused")
        fake_spur_run(monkeypatch, record)
        with pytest.raises(runner.ModelError):
            runner.frac_spur(tmp_path / "params", tmp_path, target_hz=RATIO * FREF, cycles=64)


def test_model_bench_fails_a_record_with_cal_fail_or_a_moved_gain():
    print("the bench's fractional spur passes a held calibration only")
    good = {"frac_spur_dbc": -44.0, "gain": 130, "gain_after": 130, "true_gain": 129.8, "cal_fail": 0}
    assert model_bench.calibrated_spur(good) == -44.0
    for change in ({"cal_fail": 1}, {"gain_after": 131}, {"gain": 131}, {"cal_fail": math.nan}):
        with pytest.raises(BenchError):
            model_bench.calibrated_spur({**good, **change})
    for name in ("cal_fail", "gain", "gain_after", "frac_spur_dbc"):
        missing = dict(good)
        del missing[name]
        with pytest.raises(BenchError):
            model_bench.calibrated_spur(missing)


# fractions of the LMS study
def test_record_cycles_span_whole_periods():
    print("F = 1/1024, 1/64 and 0.5 take 4096 cycles, F = 0.2 a whole 65,536-cycle period")
    for fraction, least, expected in ((64, 4096, 4096), (1024, 4096, 4096), (32768, 4096, 4096),
                                      (13107, 4096, 65536), (65472, 4096, 4096), (64, 100, 1024), (64, 1500, 2048)):
        assert runner.record_cycles(fraction, least) == expected


def test_record_cycles_reject_a_word_that_is_not_a_fraction():
    for fraction, least in ((0, 4096), (65536, 4096), (1.5, 4096), (-64, 4096), (64, 0)):
        print(f"F {fraction}, {least} cycles: refused")
        with pytest.raises(runner.ModelError):
            runner.record_cycles(fraction, least)


def fraction_row(fraction, spur, gain, true_gain, cal_fail=0):
    return {"fraction": fraction, "frac_spur_dbc": spur, "gain": gain, "gain_after": gain,
            "true_gain": true_gain, "cal_fail": cal_fail}


def test_worst_spur_takes_the_largest_in_either_order():
    print("-39.1 dBc is the worst of -39.1 and -42.9 in either order")
    rows = [fraction_row(64, -39.1, 130, 131.73), fraction_row(1024, -42.9, 131, 131.61)]
    for ordered in (rows, rows[::-1]):
        value, row = model_bench.worst_spur(ordered)
        assert value == pytest.approx(-39.1) and row["fraction"] == 64


def test_worst_spur_rejects_missing_or_garbled_rows():
    for rows in ([], [{"fraction": 64}], [fraction_row(64, math.nan, 130, 131.0)]):
        print(f"rows {rows}: refused")
        with pytest.raises(BenchError):
            model_bench.worst_spur(rows)


def test_lms_error_takes_the_largest_in_either_order():
    print("G 130 against 131.73 is off 1.73 codes, worse than 131 against 131.61 and 129 against 127.74")
    rows = [fraction_row(64, -39.1, 130, 131.73), fraction_row(1024, -42.9, 131, 131.61),
            fraction_row(32768, -120.0, 129, 127.74)]
    for ordered in (rows, rows[::-1]):
        value, row = model_bench.lms_error(ordered)
        assert value == pytest.approx(1.73) and row["fraction"] == 64
    value, _ = model_bench.lms_error([fraction_row(32768, -120.0, 129, 127.74)])
    assert value == pytest.approx(1.26)


def test_lms_error_fails_a_failed_or_moving_calibration_and_a_missing_figure():
    good = fraction_row(64, -39.1, 130, 131.73)
    for row in ({**good, "cal_fail": 1}, {**good, "gain_after": 129}, {**good, "true_gain": math.nan}):
        print(f"row {row}: refused")
        with pytest.raises(BenchError):
            model_bench.lms_error([fraction_row(1024, -42.9, 131, 131.61), row])
    for name in ("gain", "true_gain", "cal_fail"):
        missing = dict(good)
        del missing[name]
        with pytest.raises(BenchError):
            model_bench.lms_error([missing])
    with pytest.raises(BenchError):
        model_bench.lms_error([])


def fake_floor_run(monkeypatch, record, gains=(131, 131), statuses=(1, 1)):
    """frac_floor over a stored record, with the reads that the script would print."""
    scripts = []

    def fake_simulate(folder, params, script, name):
        scripts.append(script)
        reads = [(runner.DTC, gains[0], 0, 0.0), (runner.STATUS, statuses[0], 0, 0.0),
                 (runner.DTC, gains[1], 0, 0.0), (runner.STATUS, statuses[1], 0, 0.0)]
        return runner.Run(reads=reads, waits=[("until", "locked", 1, 1e-6)], record=record)

    monkeypatch.setattr(runner, "need_full", lambda params, scenario: None)
    monkeypatch.setattr(runner, "simulate", fake_simulate)
    return scripts


def test_frac_floor_loads_the_gain_with_lms_off(monkeypatch, tmp_path):
    print("G 131 loaded after lock with LMS_EN clear, and the stored tone read at -40.0 dBc")
    scripts = fake_floor_run(monkeypatch, ROOT / "tests/cases/spur_record_tone.txt")
    result = runner.frac_floor(tmp_path / "params", tmp_path, target_hz=RATIO * FREF, gain=131, cycles=64)
    assert result["frac_floor_dbc"] == pytest.approx(-40.0, abs=0.05)
    script = scripts[0]
    assert f"write {runner.CTRL} {runner.EN}" in script
    assert not any(line.startswith(f"write {runner.CTRL} ") and int(line.split()[2]) & runner.LMS_EN
                   for line in script)
    assert script.index(f"write {runner.DTC} {(4 << 8) | 131}") < script.index("record RECORD")


def test_frac_floor_refuses_a_wrong_gain_an_unlocked_loop_or_a_missing_record(monkeypatch, tmp_path):
    record = ROOT / "tests/cases/spur_record_tone.txt"
    for gains, statuses, gain, stored in (((130, 131), (1, 1), 131, record), ((131, 131), (1, 0), 131, record),
                                          ((131, 131), (1, 1), None, record), ((131, 131), (1, 1), 0, record),
                                          ((131, 131), (1, 1), 131, None),
                                          ((131, 131), (1, 1), 131, ROOT / "tests/cases/spur_record_garbled.txt")):
        print(f"G reads {gains}, STATUS {statuses}, G {gain} asked, record {stored}: refused")
        fake_floor_run(monkeypatch, stored, gains, statuses)
        with pytest.raises(runner.ModelError):
            runner.frac_floor(tmp_path / "params", tmp_path, target_hz=RATIO * FREF, gain=gain, cycles=64)
