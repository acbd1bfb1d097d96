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
    shifts = [-100e-12] + list(skews)  # warm-up decision early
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
    found = sampler.decisions(wave, VDD, 3, first=1e-9)  # the case's first counted edge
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
        sampler.offset_search(swapped, sampler.CENTRE_BRACKET, sampler.CENTRE_COUNTS)


# search

def flip_width(bracket, counts):
    """Width of the last flip of a search that stays within its bracket."""
    return (bracket[1] - bracket[0]) / (counts[0] - 1) / numpy.prod([count + 1 for count in counts[1:]])


@pytest.mark.parametrize("offset, bracket, counts", [
    (0.1e-12, sampler.CENTRE_BRACKET, sampler.CENTRE_COUNTS), (-5.2e-12, sampler.CENTRE_BRACKET, sampler.CENTRE_COUNTS),
    (2.7e-12, (-3e-12, 3e-12), sampler.SEED_COUNTS), (-13.2e-12, (-23e-12, -7e-12), sampler.END_COUNTS),
    (0.3e-12, (-1.5e-12, 1.5e-12), sampler.BETWEEN_COUNTS)])
def test_search_known_offset(offset, bracket, counts):
    evaluate, calls = ideal(offset)
    found = sampler.offset_search(evaluate, bracket, counts)
    print(f"offset {offset * 1e12:+.3f} ps found at {found * 1e12:+.4f} ps in {len(calls)} runs")
    assert abs(found - offset) <= flip_width(bracket, counts) / 2 + 1e-18
    assert [len(skews) for skews in calls] == list(counts)
    assert calls[0][0] == pytest.approx(bracket[0]) and calls[0][-1] == pytest.approx(bracket[1])


@pytest.mark.parametrize("offset", [14.3e-12, -15.6e-12])
def test_search_goes_past_either_end_at_the_same_spacing(offset):
    evaluate, calls = ideal(offset)
    found = sampler.offset_search(evaluate, (-4e-12, 4e-12), (3, 3, 3))
    print(f"offset {offset * 1e12:+.2f} ps found at {found * 1e12:+.4f} ps over", [len(skews) for skews in calls])
    assert abs(found - offset) <= flip_width((-4e-12, 4e-12), (3, 3, 3)) / 2 + 1e-18
    assert len(calls) == 3 + 2
    beyond = calls[1] + calls[2]
    assert sorted(beyond) == pytest.approx([8e-12, 12e-12, 16e-12, 20e-12] if offset > 0
                                           else [-20e-12, -16e-12, -12e-12, -8e-12])


def test_search_reports_pin_skews():
    def evaluate(skews):
        return [(skew + 2e-12, skew < 0.0) for skew in skews]
    found = sampler.offset_search(evaluate, sampler.CENTRE_BRACKET, sampler.CENTRE_COUNTS)
    assert found == pytest.approx(2e-12, abs=0.1e-12)


def test_search_skips_undecided_points():
    def evaluate(skews):
        return [(skew, None if abs(skew - 2e-12) < 1e-12 else skew < 2e-12) for skew in skews]
    found = sampler.offset_search(evaluate, sampler.CENTRE_BRACKET, sampler.CENTRE_COUNTS)
    assert found == pytest.approx(2e-12, abs=1e-12)


@pytest.mark.parametrize("offset, message", [(80e-12, "high at the largest"), (-80e-12, "low at the least")])
def test_search_outside_every_extension(offset, message):
    evaluate, calls = ideal(offset)
    with pytest.raises(BenchError, match=message):
        sampler.offset_search(evaluate, (-4e-12, 4e-12), sampler.SEED_COUNTS)
    assert len(calls) == 1 + sampler.EXTENSIONS


@pytest.mark.parametrize("bracket, counts", [((1e-12, 1e-12), (3, 3)), ((-1e-12, 1e-12), (1, 3)),
                                             ((-1e-12, 1e-12), (3, 0)), ((-1e-12, 1e-12), ())])
def test_search_rejects_its_plan(bracket, counts):
    evaluate, _ = ideal(0.0)
    with pytest.raises(BenchError):
        sampler.offset_search(evaluate, bracket, counts)


def test_search_short_answer():
    with pytest.raises(BenchError, match="decisions for"):
        sampler.offset_search(lambda skews: [(skews[0], True)], sampler.CENTRE_BRACKET, sampler.CENTRE_COUNTS)


# brackets from measured codes

def test_end_bracket_on_either_side():
    assert sampler.end_bracket(0, 1e-12) == (pytest.approx(-23e-12), pytest.approx(-7e-12))
    assert sampler.end_bracket(31, 1e-12) == (pytest.approx(8.5e-12), pytest.approx(23.5e-12))


def test_between_bracket_follows_the_line():
    offsets = {0: -14e-12, 16: 2e-12, 31: 12e-12}
    assert sampler.between_bracket(8, offsets) == (pytest.approx(-9e-12), pytest.approx(-3e-12))
    assert sampler.between_bracket(15, offsets) == (pytest.approx(-0.5e-12), pytest.approx(2.5e-12))
    assert sampler.between_bracket(17, offsets) == (pytest.approx((2 + 10 / 15 - 1.5) * 1e-12),
                                                    pytest.approx((2 + 10 / 15 + 1.5) * 1e-12))


def test_between_bracket_needs_neighbours():
    with pytest.raises(BenchError, match="outside"):
        sampler.between_bracket(20, {0: -14e-12, 16: 2e-12})


class Serial:
    """A pool that runs each job in turn."""

    @staticmethod
    def map(function, jobs):
        return [function(job) for job in jobs]


def test_measure_trim_centre_then_ends_then_between():
    """An ideal flop whose offset is 1.2 ps a code from -18 ps at code 0, the step at code 16 doubled."""
    truth = {code: -18e-12 + 1.2e-12 * code + (1.2e-12 if code >= 16 else 0.0) for code in range(32)}
    order = []

    class Fake:
        @staticmethod
        def centre():
            order.append((16, sampler.CENTRE_BRACKET))
            return sampler.offset_search(ideal(truth[16])[0], sampler.CENTRE_BRACKET, sampler.CENTRE_COUNTS)

        @staticmethod
        def offset(seed, code, bracket, counts, prior="early"):
            order.append((code, bracket))
            return sampler.offset_search(ideal(truth[code])[0], bracket, counts)
    found = sampler.measure_trim(Fake(), Serial(), sampler.TRIM_CODES + sampler.FINE_CODES)
    assert [code for code, _ in order] == [16, 0, 31, 8, 24, 15, 17]
    for code, offset in found.items():
        assert offset == pytest.approx(truth[code], abs=0.13e-12)
    assert order[1][1] == (pytest.approx(found[16] - 24e-12), pytest.approx(found[16] - 8e-12))


def test_measure_trim_needs_the_centre():
    with pytest.raises(BenchError, match="centre"):
        sampler.measure_trim(None, Serial(), (0, 31))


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
    early = sampler.offset_search(lambda skews: bench.run(0, 16, skews, "early"), (-4e-12, 2e-12), sampler.CENTRE_COUNTS)
    late = sampler.offset_search(lambda skews: bench.run(0, 16, skews, "late"),
                                 (early + sampler.LATE_BRACKET[0], early + sampler.LATE_BRACKET[1]), sampler.LATE_COUNTS)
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
    late = bench.params(16, [0.0], prior="late")
    early = bench.params(16, [0.0], prior="early")
    assert (late["wsource"], late["dstart"]) == (pytest.approx(VDD), 0.0)
    assert (early["wsource"], early["dstart"]) == (0.0, pytest.approx(VDD))
    assert bench.params(16, [0.0], zero=True)["dstart"] == 0.0
    with pytest.raises(BenchError, match="prior"):
        bench.params(16, [0.0], prior="sideways")


def test_offset_goes_past_an_outside_bracket():
    bench = stub()
    seen = []

    def once(seed, code, skews, prior="early"):
        seen.append(list(skews))
        return [(skew, skew < 40e-12) for skew in skews]
    bench.once = once
    bracket = sampler.end_bracket(31, 1e-12)
    assert bench.offset(0, 31, bracket, sampler.END_COUNTS) == pytest.approx(40e-12, abs=0.13e-12)
    assert max(seen[0]) == pytest.approx(bracket[1])
    assert max(seen[1]) == pytest.approx(2 * bracket[1] - bracket[0])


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
