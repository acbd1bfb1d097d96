"""Logic bench measurements"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NS = 1e-9


def load_bench():
    """benches/logic.py, with the import path put back.

    The bench puts model/ first on the path, and model/loop.py would then hide benches/loop.py
    from the tests collected after this one.
    """
    saved = list(sys.path)
    spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
    module = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(module)
    finally:
        sys.path[:] = saved
    return module


logic = load_bench()
CaseFailure = logic.CaseFailure


def run_of(traces):
    """A run that holds only traces, in time order."""
    return logic.runner.Run(traces=sorted(traces))


def test_level_is_the_last_trace_at_or_before_the_time():
    print("preset high at 0, low at 1 ns, band at 0.5 ns")
    run = run_of([(0.0, "preset", 1), (1 * NS, "preset", 0), (0.5 * NS, "band", 3)])
    assert logic.level_at(run, "preset", 0.5 * NS) == 1
    assert logic.level_at(run, "preset", 1 * NS) == 0
    assert logic.level_at(run, "preset", 9 * NS) == 0
    assert logic.level_at(run, "band", 0.5 * NS) == 3


def test_level_before_any_trace_fails():
    run = run_of([(1 * NS, "preset", 0), (0.0, "band", 8)])
    with pytest.raises(CaseFailure):
        logic.level_at(run, "preset", 0.5 * NS)


def test_nearest_band_of_the_synthetic_set():
    # 6.3616 GHz x 0.92^band at vmid: band 9 gives 3.004 GHz, band 11 2.543 and band 12 2.339
    print("nearest bands of 3.0, 2.5 and 6.4 GHz in the synthetic set")
    assert logic.nearest_band(logic.SYNTHETIC, 3.0e9) == 9
    assert logic.nearest_band(logic.SYNTHETIC, 2.5e9) == 11
    assert logic.nearest_band(logic.SYNTHETIC, 6.4e9) == 0


@pytest.mark.parametrize("drop", ["ring 25 9 0.35", "vmid", "temp"])
def test_nearest_band_needs_every_band_and_record(tmp_path, drop):
    lines = [line for line in logic.SYNTHETIC.read_text().splitlines() if not line.startswith(drop)]
    path = tmp_path / "params.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(CaseFailure):
        logic.nearest_band(path, 3.0e9)


def test_band_changes_with_preset_low_are_found():
    print("preset falls at 10 ns; bands change at 4, 8 and 12 ns after a write at 2 ns")
    traces = [(0.0, "preset", 1), (10 * NS, "preset", 0), (0.0, "band", 8), (4 * NS, "band", 4),
              (8 * NS, "band", 6), (12 * NS, "band", 5)]
    assert logic.closed_band_changes(run_of(traces), 2 * NS) == [12 * NS]
    traces[1] = (14 * NS, "preset", 0)
    assert logic.closed_band_changes(run_of(traces), 2 * NS) == []


def test_band_changes_need_a_change_after_the_write():
    traces = [(0.0, "preset", 1), (0.0, "band", 8), (4 * NS, "band", 4)]
    with pytest.raises(CaseFailure):
        logic.closed_band_changes(run_of(traces), 5 * NS)


def test_gate_lead_in_both_orders():
    print("clk_gate falls at 10 ns and en at 18 ns, then swapped")
    traces = [(0.0, "clk_gate", 1), (0.0, "en", 1), (1 * NS, "en", 0), (2 * NS, "en", 1),
              (10 * NS, "clk_gate", 0), (18 * NS, "en", 0)]
    assert logic.gate_lead_cycles(run_of(traces), 5 * NS) == pytest.approx(2.0)
    swapped = [(time, {"clk_gate": "en", "en": "clk_gate"}[pin], level) for time, pin, level in traces]
    assert logic.gate_lead_cycles(run_of(swapped), 5 * NS) == pytest.approx(-2.0)


@pytest.mark.parametrize("missing", ["clk_gate", "en"])
def test_gate_lead_needs_both_falls(missing):
    traces = [(0.0, "clk_gate", 1), (0.0, "en", 1), (10 * NS, "clk_gate", 0), (18 * NS, "en", 0)]
    traces = [trace for trace in traces if not (trace[1] == missing and trace[2] == 0)]
    with pytest.raises(CaseFailure):
        logic.gate_lead_cycles(run_of(traces), 5 * NS)


def test_monitor_fields_of_a_known_word():
    print("FMON 0x01460040: COUNT 64, W 6, VALID, TOL 1; then LOW and HIGH apart")
    assert logic.monitor_fields(0x01460040) == {"count": 64, "width": 6, "low": 0, "high": 0, "valid": 1,
                                                "tolerance": 1}
    low = logic.monitor_fields(0xFF5300C5)
    assert (low["count"], low["width"], low["low"], low["high"], low["tolerance"]) == (197, 3, 1, 0, 255)
    high = logic.monitor_fields(0x026F0149)
    assert (high["count"], high["width"], high["low"], high["high"], high["tolerance"]) == (329, 15, 0, 1, 2)


@pytest.mark.parametrize("value", [None, -1, 1 << 32, 0x01800040, 0x01760040, "0x01460040"])
def test_monitor_fields_refuse_a_garbled_read(value):
    with pytest.raises(CaseFailure):
        logic.monitor_fields(value)


def test_monitor_word_places_w_and_tol():
    assert logic.monitor_word(6, 1) == 0x01060000
    assert logic.monitor_word(15, 255) == 0xFF0F0000
    for width, tolerance in ((16, 1), (-1, 1), (6, 256)):
        with pytest.raises(CaseFailure):
            logic.monitor_word(width, tolerance)


def test_expected_edges_follow_the_rate_and_window():
    print("4.05 GHz at 16.2 gives 1024 edges in 1024 cycles, 5.2 GHz 328.7 in 256")
    assert logic.expected_edges(4.05e9, 16.2, 10) == pytest.approx(1024.0)
    assert logic.expected_edges(5.2e9, 16.2, 8) == pytest.approx(328.6914, abs=1e-3)
    assert logic.expected_edges(4.05e9, 16.2, 11) == pytest.approx(2048.0)
    for frequency, ratio in ((0.0, 16.2), (4.05e9, 0.0), (float("nan"), 16.2)):
        with pytest.raises(CaseFailure):
            logic.expected_edges(frequency, ratio, 8)


def test_mean_frequency_between_probes_in_order():
    early, late = {"time": 1e-6, "phase": 4050.0}, {"time": 2e-6, "phase": 8100.0}
    assert logic.mean_frequency(early, late) == pytest.approx(4.05e9)
    with pytest.raises(CaseFailure):
        logic.mean_frequency(late, early)


def slip_run(slips, traces):
    """A run that holds slips and traces, each in time order."""
    return logic.runner.Run(slips=sorted(slips), traces=sorted(traces))


def test_sticky_rise_after_a_time():
    print("lol rises at 30 ns; asked after 10 ns, then after it had risen")
    run = slip_run([], [(0.0, "lol", 0), (30 * NS, "lol", 1), (60 * NS, "lol", 0), (90 * NS, "lol", 1)])
    assert logic.sticky_rise(run, "lol", 10 * NS) == pytest.approx(30 * NS)
    assert logic.sticky_rise(run, "lol", 70 * NS) == pytest.approx(90 * NS)
    with pytest.raises(CaseFailure):
        logic.sticky_rise(run, "lol", 40 * NS)
    with pytest.raises(CaseFailure):
        logic.sticky_rise(run, "lol", 95 * NS)
    with pytest.raises(CaseFailure):
        logic.sticky_rise(run, "slip", 10 * NS)


def test_slip_response_known_answer():
    print("a slip of -1 at 100 ns, LOL at 114 ns and SLIP at 118 ns: 3.5 and 4.5 cycles")
    traces = [(114 * NS, "lol", 1), (118 * NS, "slip", 1)]
    time, step, delays = logic.slip_response(slip_run([(100 * NS, -1), (300 * NS, 1)], traces), 50 * NS)
    assert (time, step) == (pytest.approx(100 * NS), -1)
    assert delays["lol"] == pytest.approx(3.5)
    assert delays["slip"] == pytest.approx(4.5)
    print("the bits rising before the slip give negative cycles")
    early = [(90 * NS, "lol", 1), (82 * NS, "slip", 1)]
    _, _, delays = logic.slip_response(slip_run([(100 * NS, 1)], early), 50 * NS)
    assert delays["lol"] == pytest.approx(-2.5)
    assert delays["slip"] == pytest.approx(-4.5)


@pytest.mark.parametrize("slips, traces", [
    ([], [(114 * NS, "lol", 1), (118 * NS, "slip", 1)]),
    ([(20 * NS, 1)], [(114 * NS, "lol", 1), (118 * NS, "slip", 1)]),
    ([(100 * NS, 1)], [(114 * NS, "lol", 1)]),
    ([(100 * NS, 1)], [(118 * NS, "slip", 1)]),
])
def test_slip_response_needs_a_slip_and_both_bits(slips, traces):
    with pytest.raises(CaseFailure):
        logic.slip_response(slip_run(slips, traces), 50 * NS)


def test_gate_after_lol_in_both_orders():
    print("LOL rises at 20 ns and clk_gate falls at 16 ns, then at 28 ns")
    traces = [(0.0, "clk_gate", 1), (20 * NS, "lol", 1), (16 * NS, "clk_gate", 0)]
    assert logic.gate_after_lol(slip_run([], traces), 10 * NS) == pytest.approx(-1.0)
    traces[2] = (28 * NS, "clk_gate", 0)
    assert logic.gate_after_lol(slip_run([], traces), 10 * NS) == pytest.approx(2.0)
    with pytest.raises(CaseFailure):
        logic.gate_after_lol(slip_run([], traces[:2]), 10 * NS)
    with pytest.raises(CaseFailure):
        logic.gate_after_lol(slip_run([], [traces[0], traces[2]]), 10 * NS)


def test_kick_for_an_offset():
    print("20 fC lowers 4 GHz by 2 MHz: +0.5% needs -200 fC, -0.5% needs +200 fC")
    early, late = {"frequency": 4e9}, {"frequency": 4e9 - 2e6}
    assert logic.kick_for(early, late, 20e-15, 0.005) == pytest.approx(-200e-15)
    assert logic.kick_for(early, late, 20e-15, -0.005) == pytest.approx(200e-15)
    assert logic.kick_for(early, {"frequency": 4e9 + 4e6}, 20e-15, 0.005) == pytest.approx(100e-15)
    for test_kick, moved in ((0.0, late), (20e-15, early)):
        with pytest.raises(CaseFailure):
            logic.kick_for(early, moved, test_kick, 0.005)


def test_check_slip_judges_sign_and_window():
    assert logic.check_slip("case", 1, {"lol": 3.5, "slip": 64.0}, 1) == []
    assert len(logic.check_slip("case", -1, {"lol": 3.5, "slip": 3.5}, 1)) == 1
    assert len(logic.check_slip("case", 1, {"lol": 64.5, "slip": 3.5}, 1)) == 1
    assert len(logic.check_slip("case", 1, {"lol": 3.5, "slip": -0.5}, 1)) == 1


def test_rescaled_gain_in_both_orders():
    print("G 150 from 10.0 to 16.2 is 92.59, from 16.2 to 10.0 is 243.00; 200 from 18.0 to 10.0 saturates")
    assert logic.rescaled(150, (10, 0), (16, 13107)) == 93
    assert logic.rescaled(150, (16, 13107), (10, 0)) == 243
    assert logic.rescaled(124, (16, 13107), (10, 0)) == 201
    assert logic.rescaled(200, (18, 0), (10, 0)) == 255
    assert logic.rescaled(124, (16, 13107), (16, 13107)) == 124


def rounding_reads(pump_high=1, pump_low=-1, sampler=0):
    """OFFSET reads of the rounding case, keyed by kind and planted steps."""
    return {("pump", 0.5): pump_high, ("pump", -0.5): pump_low, ("sampler", 1.5): sampler,
            ("sampler", -1.5): -sampler}


@pytest.mark.parametrize("high, low", [(1, -1), (1, 0), (0, -1)])
def test_rounding_within_a_step_passes(high, low):
    print(f"OFFSET {high:+d} at +0.5 steps and {low:+d} at -0.5 steps, the sampler's read 0")
    assert logic.rounding_misses(rounding_reads(high, low)) == []


@pytest.mark.parametrize("high, low", [(2, -1), (1, -2), (-1, 1)])
def test_rounding_read_past_a_step_misses(high, low):
    print(f"OFFSET {high:+d} at +0.5 steps and {low:+d} at -0.5 steps")
    misses = logic.rounding_misses(rounding_reads(high, low))
    assert misses and all("pump" in miss for miss in misses)


@pytest.mark.parametrize("sampler", [2, -2])
def test_sampler_offset_not_taken_out_misses(sampler):
    print(f"planted sampler offsets of +-1.5 steps read {sampler:+d} and {-sampler:+d}, not 0")
    misses = logic.rounding_misses(rounding_reads(sampler=sampler))
    assert len(misses) == 2 and all("sampler" in miss for miss in misses)


def test_expected_steps_of_each_kind():
    assert logic.expected_steps("pump", -1.5) == -1.5
    assert logic.expected_steps("sampler", 1.5) == 0.0
    with pytest.raises(CaseFailure):
        logic.expected_steps("divider", 1.0)


def test_zero_fields_of_a_known_word():
    print("ZEROED and ZERO 21 half steps")
    assert logic.zero_fields((21 << 18) | (1 << 17) | (1 << 16) | 11) == (1, 21)
    assert logic.zero_fields(32 << 18) == (0, 32)


@pytest.mark.parametrize("value", [-1, 1 << 24, None])
def test_zero_fields_refuse_a_garbled_read(value):
    with pytest.raises(CaseFailure):
        logic.zero_fields(value)


def test_high_spans_and_overlap():
    print("zero high 10 to 20 ns, locked high from 30 ns: apart; locked from 15 ns: met")
    run = run_of([(10 * NS, "zero", 1), (20 * NS, "zero", 0), (30 * NS, "locked", 1), (0.0, "locked", 0)])
    zero, locked = logic.high_spans(run, "zero"), logic.high_spans(run, "locked")
    assert zero == [(10 * NS, 20 * NS)] and locked == [(30 * NS, None)]
    assert not logic.overlap(zero, locked) and not logic.overlap(locked, zero)
    met = logic.high_spans(run_of([(15 * NS, "locked", 1), (25 * NS, "locked", 0)]), "locked")
    assert logic.overlap(zero, met) and logic.overlap(met, zero)
    assert logic.high_spans(run, "en") == []


@pytest.mark.parametrize("missing", [("pump", 0.5), ("pump", -0.5)])
def test_rounding_needs_both_reads_of_a_pair(missing):
    print(f"no read at {missing}")
    reads = rounding_reads()
    del reads[missing]
    with pytest.raises(CaseFailure):
        logic.rounding_misses(reads)
