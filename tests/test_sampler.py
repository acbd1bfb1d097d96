"""Sampling flop bench measurements"""

import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pfd_cp  # noqa: E402
import sampler  # noqa: E402
from spice import BenchError  # noqa: E402

VDD = 0.7
CASES = Path(__file__).resolve().parent / "cases"


def ramp(time_axis, start, rise=20e-12):
    """A 0 to VDD ramp starting at a given time."""
    return numpy.clip((time_axis - start) / rise, 0.0, 1.0) * VDD


def decision_wave(skews, offset, first=sampler.FIRST_EDGE, step=1e-12):
    """Waveforms of an ideal flop whose early is high when the skew is below the offset."""
    time_axis = numpy.arange(0.0, first + len(skews) * sampler.PERIOD, step)
    reference = numpy.zeros_like(time_axis)
    feedback = numpy.zeros_like(time_axis)
    early = numpy.zeros_like(time_axis)
    starts = [sampler.WARM_EDGE] + [first + k * sampler.PERIOD for k in range(len(skews))]
    shifts = [sampler.WARM_SKEW["early"]] + list(skews)
    for start, shift in zip(starts, shifts):
        window = (time_axis >= start - sampler.PERIOD / 4) & (time_axis < start + sampler.PERIOD / 2)
        reference = numpy.where(window, ramp(time_axis, start - 10e-12), reference)
        feedback = numpy.where(window, ramp(time_axis, start + shift - 10e-12), feedback)
        later = time_axis >= start + 50e-12
        early = numpy.where(later, VDD if shift < offset else 0.0, early)
    return {"time": time_axis, "v(ref_d)": reference, "v(clk_div)": feedback, "v(early)": early}


def ideal(offset):
    """An evaluate function for the search: early while the skew is below the offset."""
    calls = []

    def evaluate(skews):
        calls.append(list(skews))
        return [(skew, skew < offset) for skew in skews]
    return evaluate, calls


# decisions

def test_decisions_read_skew_and_sign():
    skews = [-20e-12, -5e-12, 5e-12, 20e-12]
    found = sampler.decisions(decision_wave(skews, 0.0), VDD, len(skews))
    assert [state for _, state in found] == [True, True, False, False]
    assert numpy.allclose([skew for skew, _ in found], skews, atol=0.05e-12)


def test_decisions_follow_the_offset():
    skews = [-3e-12, -1e-12, 1e-12, 3e-12]
    found = sampler.decisions(decision_wave(skews, -2e-12), VDD, len(skews))
    assert [state for _, state in found] == [True, False, False, False]


def test_decisions_missing_signal():
    wave = decision_wave([0.0], 1e-12)
    del wave["v(early)"]
    with pytest.raises(BenchError, match="lacks"):
        sampler.decisions(wave, VDD, 1)


def test_decisions_too_few_edges():
    with pytest.raises(BenchError, match="reference edges"):
        sampler.decisions(decision_wave([0.0, 1e-12], 1e-12), VDD, 3)


def test_decisions_mid_rail_is_undecided():
    wave = decision_wave([0.0], 1e-12)
    wave["v(early)"] = numpy.full_like(wave["time"], VDD / 2)
    with pytest.raises(sampler.Undecided):
        sampler.decisions(wave, VDD, 1)


def test_decisions_garbled_file(tmp_path):
    path = tmp_path / "decisions.dat"
    path.write_text("time v(early)\n0 0.7 0.1\n")
    import spice
    with pytest.raises(BenchError):
        spice.waveforms(path)


def test_decisions_case_file():
    import spice
    wave = spice.waveforms(CASES / "sampler_decisions.dat")
    found = sampler.decisions(wave, VDD, 3)
    assert [state for _, state in found] == [True, True, False]
    assert found[0][0] == pytest.approx(-10e-12, abs=0.2e-12)
    assert found[2][0] == pytest.approx(10e-12, abs=0.2e-12)


# flip

def test_flip_between_neighbours_in_either_order():
    points = [(-2e-12, True), (1e-12, False), (-1e-12, True), (3e-12, False)]
    assert sampler.flip(points) == (-1e-12, 1e-12)
    assert sampler.flip(list(reversed(points))) == (-1e-12, 1e-12)


@pytest.mark.parametrize("points, message", [
    ([(-1e-12, False), (1e-12, False)], "low at the least"),
    ([(-1e-12, True), (1e-12, True)], "high at the largest"),
    ([(-2e-12, True), (-1e-12, False), (0.0, True), (1e-12, False)], "3 times"),
    ([(0.0, True)], "fewer than two"),
])
def test_flip_rejects(points, message):
    with pytest.raises(BenchError, match=message):
        sampler.flip(points)


def test_swapped_inputs_fail_the_search():
    evaluate, _ = ideal(0.0)

    def swapped(skews):
        return [(skew, not state) for skew, state in evaluate(skews)]
    with pytest.raises(BenchError, match="low at the least"):
        sampler.offset_search(swapped)


# search

@pytest.mark.parametrize("offset, bracket", [(3.7e-12, sampler.BRACKET), (-5.2e-12, sampler.BRACKET),
                                             (0.1e-12, sampler.CENTRE_BRACKET), (27e-12, sampler.WIDE_BRACKET)])
def test_search_known_offset(offset, bracket):
    evaluate, calls = ideal(offset)
    found = sampler.offset_search(evaluate, bracket=bracket)
    width = (bracket[1] - bracket[0]) / (sampler.FIRST_COUNT - 1) / (sampler.INNER_COUNT + 1) ** (sampler.ROUNDS - 1)
    assert abs(found - offset) <= width / 2 + 1e-18
    assert len(calls) == sampler.ROUNDS


def test_search_reports_pin_skews():
    def evaluate(skews):
        return [(skew + 2e-12, skew < 0.0) for skew in skews]
    assert sampler.offset_search(evaluate) == pytest.approx(2e-12, abs=0.4e-12)


def test_search_skips_undecided_points():
    def evaluate(skews):
        return [(skew, None if abs(skew - 2e-12) < 1e-12 else skew < 2e-12) for skew in skews]
    assert sampler.offset_search(evaluate) == pytest.approx(2e-12, abs=1e-12)


def test_search_outside_bracket():
    evaluate, _ = ideal(80e-12)
    with pytest.raises(BenchError, match="high at the largest"):
        sampler.offset_search(evaluate)


def test_search_short_answer():
    with pytest.raises(BenchError, match="decisions for"):
        sampler.offset_search(lambda skews: [(skews[0], True)])


# trim

def test_trim_step_known_answer():
    offsets = {0: -15e-12, 8: -7e-12, 16: 1e-12, 24: 9e-12, 31: 16e-12}
    span, step, reversals = sampler.trim_step(offsets)
    assert span == pytest.approx(31e-12)
    assert step == pytest.approx(1e-12)
    assert reversals == 0


def test_trim_reversal_counted_in_either_place():
    first = {0: -15e-12, 8: -16e-12, 16: 1e-12, 31: 16e-12}
    last = {0: -15e-12, 16: 1e-12, 24: 17e-12, 31: 16e-12}
    assert sampler.trim_step(first)[2] == 1
    assert sampler.trim_step(last)[2] == 1


def test_trim_wrong_direction():
    with pytest.raises(BenchError, match="wrong input"):
        sampler.trim_step({0: 15e-12, 31: -16e-12})


def test_trim_missing_code():
    with pytest.raises(BenchError, match="needs codes"):
        sampler.trim_step({0: -15e-12, 16: 0.0})


def test_trim_levels():
    assert sampler.trim_levels(16, VDD) == [0.0, 0.0, 0.0, 0.0, VDD]
    assert sampler.trim_levels(1, VDD) == [VDD, 0.0, 0.0, 0.0, 0.0]
    for code in (-1, 32, 2.5):
        with pytest.raises(BenchError):
            sampler.trim_levels(code, VDD)


# power

def test_supply_power_known_answer():
    time_axis = numpy.linspace(0.0, 10e-9, 1001)
    wave = {"time": time_axis, "i(Vmeter)": numpy.full_like(time_axis, 10e-6)}
    assert sampler.supply_power(wave, VDD, 1e-9) == pytest.approx(7e-6)


def test_supply_power_missing_meter():
    with pytest.raises(BenchError, match="Vmeter"):
        sampler.supply_power({"time": numpy.linspace(0, 1e-9, 3)}, VDD, 0.0)


# mismatch

CELL = """* cell
.subckt sampler_input a y vdd vss
Np y a vdd vdd pmos_rvt nfin=2 l=20n $ inverter
Nn y a vss vss nmos_rvt nfin=8 l=20n
.ends sampler_input
.subckt sampler a z vdd vss
Xinput a y vdd vss sampler_input
Np z y vdd vdd pmos_rvt nfin=2 l=20n $ inverter
Nn z y vss vss nmos_rvt nfin=8 l=20n
.ends sampler
"""


def test_mismatch_on_the_sampler():
    text = pfd_cp.mismatch_netlist(CELL, 3, cells=sampler.MISMATCH_CELLS)
    offsets = [float(line.split("delvtrand=")[1].split()[0]) for line in text.splitlines() if "delvtrand" in line]
    print("offsets of the input cell and the rest:", offsets)
    assert len(offsets) == 4 and len(set(offsets)) == 4
    assert text == pfd_cp.mismatch_netlist(CELL, 3, cells=sampler.MISMATCH_CELLS)
    assert pfd_cp.sigma_vth(8, 20e-9) == pytest.approx(0.0113, rel=0.01)


def test_mismatch_missing_sampler():
    with pytest.raises(BenchError, match="lacks cell sampler"):
        pfd_cp.mismatch_netlist(CELL.replace("sampler", "other"), 3, cells=sampler.MISMATCH_CELLS)


# stalled runs and the prior decision

def stub():
    """A bench without a netlist, for its run logic."""
    bench = object.__new__(sampler.Bench)
    bench.undecided = 0
    bench.stalled = 0
    bench.lock = sampler.threading.Lock()
    return bench


def test_stalled_run_moves_the_skews_and_counts():
    bench = stub()
    seen = []

    def once(seed, code, skews, prior="early"):
        seen.append(list(skews))
        if len(seen) == 1:
            raise sampler.Undecided("balanced")
        return [(skew, True) for skew in skews]
    bench.once = once
    bench.run(0, 16, [0.0, 1e-12, 2e-12])
    assert seen[1] == pytest.approx([0.5e-12, 1.5e-12, 2.5e-12])
    assert bench.stalled == 1


def test_stalled_twice_fails():
    bench = stub()

    def once(seed, code, skews, prior="early"):
        raise sampler.Undecided("balanced")
    bench.once = once
    with pytest.raises(sampler.Undecided):
        bench.run(0, 16, [0.0, 1e-12])


@pytest.mark.parametrize("prior, expected", [("early", [-2e-12, 0.0, 3e-12]), ("late", [3e-12, 0.0, -2e-12])])
def test_run_orders_cycles_by_prior_and_answers_in_order(prior, expected):
    bench = stub()
    seen = []

    def once(seed, code, skews, prior="early"):
        seen.append((list(skews), prior))
        return [(skew + 0.1e-12, skew < 1e-12) for skew in skews]
    bench.once = once
    found = bench.run(0, 16, [0.0, 3e-12, -2e-12], prior)
    assert seen == [(expected, prior)]
    assert found == [(pytest.approx(0.1e-12), True), (pytest.approx(3.1e-12), False), (pytest.approx(-1.9e-12), True)]


def test_hysteresis_found_from_both_priors():
    """A latch that keeps its last decision over 0.3 ps: the late-prior search, run downward,
    flips 0.3 ps lower than the early-prior search, run upward."""
    bench = stub()

    def once(seed, code, skews, prior="early"):
        last = prior == "early"
        out = []
        for skew in skews:
            last = skew < (-0.7e-12 if last else -1.0e-12)
            out.append((skew, last))
        return out
    bench.once = once
    early = sampler.offset_search(lambda skews: bench.run(0, 16, skews, "early"), bracket=(-4e-12, 2e-12))
    late = sampler.offset_search(lambda skews: bench.run(0, 16, skews, "late"), bracket=(-4e-12, 2e-12))
    assert early == pytest.approx(-0.7e-12, abs=0.05e-12)
    assert late == pytest.approx(-1.0e-12, abs=0.05e-12)
    assert sampler.hysteresis(early, late) == pytest.approx(0.3e-12, abs=0.1e-12)
    assert sampler.hysteresis(late, early) == pytest.approx(-0.3e-12, abs=0.1e-12)


def test_hysteresis_rejects_non_finite():
    with pytest.raises(BenchError, match="non-finite"):
        sampler.hysteresis(float("nan"), 0.0)


def test_params_reject_unknown_prior():
    bench = object.__new__(sampler.Bench)
    bench.env = {"vdd": VDD}
    assert float(bench.params(16, [0.0], prior="late")["wskew"]) == pytest.approx(100e-12)
    with pytest.raises(BenchError, match="prior"):
        bench.params(16, [0.0], prior="sideways")


def test_offset_widens_an_outside_bracket():
    bench = stub()
    seen = []

    def once(seed, code, skews, prior="early"):
        seen.append(list(skews))
        return [(skew, skew < 40e-12) for skew in skews]
    bench.once = once
    assert bench.offset(0, 31) == pytest.approx(40e-12, abs=0.7e-12)
    assert max(seen[0]) == pytest.approx(sampler.BRACKET[1])
    assert max(seen[1]) == pytest.approx(sampler.WIDE_BRACKET[1])


def test_undecided_counted_in_once(tmp_path, monkeypatch):
    bench = stub()
    bench.env = {"vdd": VDD}
    bench.deck = sampler.DECK
    bench.base = tmp_path
    bench.names = iter(range(1, 100))
    bench.netlists = {0: None}
    bench.power = 1.0
    wave = decision_wave([0.0, 5e-12], 1e-12)
    wave["v(early)"] = numpy.where(wave["time"] > sampler.FIRST_EDGE + sampler.PERIOD / 2, VDD / 2, wave["v(early)"])
    monkeypatch.setattr(sampler.spice, "folder", lambda base, name: tmp_path)
    monkeypatch.setattr(sampler.spice, "run", lambda deck, folder, params: {"decision_points": 1000})
    monkeypatch.setattr(sampler.spice, "waveforms", lambda path: wave)
    found = bench.once(0, 16, [0.0, 5e-12])
    assert [state for _, state in found] == [True, None]
    assert bench.undecided == 1


# step spread

def test_step_spread_known_answer_in_either_order():
    offsets = {0: -12e-12, 8: -6e-12, 16: 2e-12, 24: 10e-12, 31: 17e-12}
    assert sampler.step_spread(offsets) == (pytest.approx(0.75e-12), pytest.approx(1e-12))
    assert sampler.step_spread(dict(reversed(list(offsets.items())))) == (pytest.approx(0.75e-12), pytest.approx(1e-12))


def test_step_spread_falling_step_is_smallest():
    assert sampler.step_spread({15: 0.0, 16: -0.5e-12, 17: 1e-12})[0] == pytest.approx(-0.5e-12)


@pytest.mark.parametrize("offsets", [{16: 0.0}, {15: 0.0, 16: float("nan")}])
def test_step_spread_rejects(offsets):
    with pytest.raises(BenchError):
        sampler.step_spread(offsets)


# auto-zero

def test_decisions_lenient_reads_undecided_as_none():
    wave = decision_wave([0.0, 5e-12], 1e-12)
    wave["v(early)"] = numpy.where(wave["time"] > sampler.FIRST_EDGE + sampler.PERIOD / 2, VDD / 2, wave["v(early)"])
    found = sampler.decisions(wave, VDD, 2, strict=False)
    assert [state for _, state in found] == [True, None]


def test_majority_counts_undecided_as_late():
    assert sampler.majority([True, True, False])
    assert not sampler.majority([True, False, False])
    assert not sampler.majority([True, None, False])
    assert not sampler.majority([True, None])
    with pytest.raises(BenchError, match="no decisions"):
        sampler.majority([])


@pytest.mark.parametrize("threshold", [0, 1, 7, 16, 17, 30, 31])
def test_settle_code_finds_the_last_late_code(threshold):
    tried = []

    def early_at(code):
        tried.append(code)
        return code > threshold
    assert sampler.settle_code(early_at) == threshold
    assert tried[0] == 16 and len(tried) == sampler.TRIM_BITS


def test_settle_code_swapped_sense_rails():
    assert sampler.settle_code(lambda code: True) == 0
    assert sampler.settle_code(lambda code: False) == 31


def test_params_hold_zero_high_only_when_asked():
    bench = object.__new__(sampler.Bench)
    bench.env = {"vdd": VDD}
    assert bench.params(16, [0.0], zero=True)["zsource"] == 0.0
    assert bench.params(16, [0.0])["zsource"] == VDD
