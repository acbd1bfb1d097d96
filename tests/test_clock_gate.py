"""Clock gate bench measurements"""

import numpy
import pytest

import clock_gate
import signals
from spice import BenchError

VDD = 0.7
PERIOD = 200e-12
HALF = PERIOD / 2
RAMP = 10e-12
STEP = 1e-12


def clock(stop=4e-9, start=0.0, first=50e-12, changes=(), record=6e-9):
    """A clock of PERIOD from 'first', low before 'start' and from 'stop' on, plus extra changes."""
    time_axis = numpy.arange(0.0, record, STEP)
    moments = []
    edge = first
    while edge + HALF < stop:
        if edge >= start:
            moments += [(edge, VDD), (edge + HALF, 0.0)]
        edge += PERIOD
    moments = sorted(moments + list(changes))
    return time_axis, signals.ramps(time_axis, moments, 0.0, RAMP)


def gated(changes=()):
    """A clock closed from 2 to 3 ns on whole pulses, with extra changes inside the closed time."""
    time_axis, early = clock(stop=2e-9)
    _, late = clock(start=3e-9, changes=changes)
    return time_axis, numpy.maximum(early, late)


def test_clean_clock_has_no_runts():
    time_axis, signal = clock()
    assert clock_gate.runt_pulses(time_axis, signal, VDD, HALF) == 0


def test_clean_gate_has_no_runts():
    time_axis, signal = gated()
    assert clock_gate.runt_pulses(time_axis, signal, VDD, HALF) == 0


def test_narrow_high_pulse_counts_one():
    # The last pulse before the close cut to 30 ps
    time_axis, signal = clock(stop=2e-9)
    cut = numpy.where(time_axis > 1.88e-9, 0.0, signal)
    cut = numpy.minimum(cut, numpy.maximum(0.0, signals.ramps(time_axis, [(1.88e-9, 0.0)], VDD, RAMP)))
    assert clock_gate.runt_pulses(time_axis, signal, VDD, HALF) == 0
    assert clock_gate.runt_pulses(time_axis, cut, VDD, HALF) == 1


def test_width_threshold_tells_a_factor_of_two():
    # Pulses 30 ps and 60 ps wide against 40 ps (0.4 of 100 ps)
    for width, expected in ((30e-12, 1), (60e-12, 0)):
        time_axis, signal = gated([(2.5e-9, VDD), (2.5e-9 + width, 0.0)])
        assert clock_gate.runt_pulses(time_axis, signal, VDD, HALF) == expected, width


def test_narrow_low_pulse_counts_one():
    # A 20 ps notch in a long high time
    time_axis = numpy.arange(0.0, 6e-9, STEP)
    signal = signals.ramps(time_axis, [(1e-9, VDD), (2.5e-9, 0.0), (2.52e-9, VDD), (4e-9, 0.0)], 0.0, RAMP)
    assert clock_gate.runt_pulses(time_axis, signal, VDD, HALF) == 1
    wide = signals.ramps(time_axis, [(1e-9, VDD), (2.5e-9, 0.0), (2.6e-9, VDD), (4e-9, 0.0)], 0.0, RAMP)
    assert clock_gate.runt_pulses(time_axis, wide, VDD, HALF) == 0


def test_pulse_short_of_the_rail_counts_one():
    # Wide enough, but reaching only 80% of VDD; 95% passes
    time_axis, signal = gated([(2.5e-9, 0.8 * VDD), (2.6e-9, 0.0)])
    assert clock_gate.runt_pulses(time_axis, signal, VDD, HALF) == 1
    time_axis, signal = gated([(2.5e-9, 0.95 * VDD), (2.6e-9, 0.0)])
    assert clock_gate.runt_pulses(time_axis, signal, VDD, HALF) == 0
    # A bump to 30% that never crosses VDD/2
    time_axis, signal = gated([(2.5e-9, 0.3 * VDD), (2.6e-9, 0.0)])
    assert clock_gate.runt_pulses(time_axis, signal, VDD, HALF) == 1


def test_runts_refuse_garbled_input():
    time_axis, signal = clock()
    with pytest.raises(BenchError):
        clock_gate.runt_pulses(time_axis[::-1], signal, VDD, HALF)
    with pytest.raises(BenchError):
        clock_gate.runt_pulses(time_axis, signal[:-1], VDD, HALF)
    bad = signal.copy()
    bad[100] = numpy.nan
    with pytest.raises(BenchError):
        clock_gate.runt_pulses(time_axis, bad, VDD, HALF)
    with pytest.raises(BenchError):
        clock_gate.runt_pulses(time_axis, signal, VDD, 0.0)


def test_idle_at_a_rail():
    time_axis = numpy.arange(0.0, 5e-9, STEP)
    bump = signals.ramps(time_axis, [(1e-9, 0.05), (1.2e-9, 0.0)], 0.0, RAMP)
    assert clock_gate.idle_figures(time_axis, bump, VDD, 0.5e-9, 4e-9) == (0, pytest.approx(0.05))
    high = signals.ramps(time_axis, [(1e-9, VDD - 0.02)], VDD, RAMP)
    assert clock_gate.idle_figures(time_axis, high, VDD, 0.5e-9, 4e-9) == (0, pytest.approx(0.02))


def test_idle_picks_the_largest_distance_in_either_order():
    time_axis = numpy.arange(0.0, 5e-9, STEP)
    first = signals.ramps(time_axis, [(1e-9, 0.03), (1.5e-9, 0.0), (3e-9, 0.08), (3.5e-9, 0.0)], 0.0, RAMP)
    second = signals.ramps(time_axis, [(1e-9, 0.08), (1.5e-9, 0.0), (3e-9, 0.03), (3.5e-9, 0.0)], 0.0, RAMP)
    for signal in (first, second):
        assert clock_gate.idle_figures(time_axis, signal, VDD, 0.5e-9, 4e-9)[1] == pytest.approx(0.08)


def test_idle_sees_mid_rail_and_edges():
    time_axis = numpy.arange(0.0, 5e-9, STEP)
    middle = numpy.full(time_axis.size, 0.36)
    assert clock_gate.idle_figures(time_axis, middle, VDD, 0.5e-9, 4e-9)[1] == pytest.approx(0.34)
    time_axis, running = clock(stop=3e-9, start=1e-9)
    # Pulses from 1.05 to 2.95 ns: ten rises and ten falls before 4 ns
    assert clock_gate.idle_figures(time_axis, running, VDD, 0.5e-9, 4e-9)[0] == 20


def test_idle_refuses_a_window_outside_the_record():
    time_axis = numpy.arange(0.0, 5e-9, STEP)
    with pytest.raises(BenchError):
        clock_gate.idle_figures(time_axis, numpy.zeros(time_axis.size), VDD, 1e-9, 6e-9)


def divided(count, ratio=16, offset=3, skip=()):
    """VCO rises every PERIOD and clk_div rises 20 ps after every ratio-th, starting at 'offset'."""
    vco = numpy.arange(count) * PERIOD + 1e-9
    marks = [index for index in range(offset, count, ratio)]
    div = numpy.array([vco[index] + 20e-12 for index in marks if index not in skip])
    return vco, div


def test_ideal_divider_has_no_miscounts():
    vco, div = divided(100)
    assert clock_gate.miscounts(vco, div, 16) == 0


def test_extra_and_missing_vco_edges_count():
    vco, div = divided(100)
    extra = numpy.sort(numpy.append(vco, vco[40] + PERIOD / 3))
    assert clock_gate.miscounts(extra, div, 16) == 1
    assert clock_gate.miscounts(numpy.delete(vco, 40), div, 16) == 1


def test_extra_and_missing_divider_edges_count():
    vco, div = divided(100)
    extra = numpy.sort(numpy.append(div, vco[10] + 20e-12))
    assert clock_gate.miscounts(vco, extra, 16) == 16
    vco, div = divided(100, skip=(35,))
    assert clock_gate.miscounts(vco, div, 16) == 16


def test_ratio_mismatch_fails_the_count():
    vco, div = divided(100, ratio=8)
    assert clock_gate.miscounts(vco, div, 16) > 0
    vco, div = divided(100, ratio=16)
    assert clock_gate.miscounts(vco, div, 8) > 0


def test_head_and_tail_are_bounded():
    vco, div = divided(100, offset=15)
    assert clock_gate.miscounts(vco, div, 16) == 0
    assert clock_gate.miscounts(numpy.concatenate((vco[0] - PERIOD * numpy.arange(3, 0, -1), vco)), div, 16) == 3
    assert clock_gate.miscounts(numpy.concatenate((vco, vco[-1] + PERIOD * numpy.arange(1, 21))), div, 16) > 0


def test_miscounts_refuse_garbled_input():
    vco, div = divided(100)
    with pytest.raises(BenchError):
        clock_gate.miscounts(vco[::-1], div, 16)
    with pytest.raises(BenchError):
        clock_gate.miscounts(vco, div[:1], 16)
    with pytest.raises(BenchError):
        clock_gate.miscounts(numpy.append(vco, numpy.nan), div, 16)
    with pytest.raises(BenchError):
        clock_gate.miscounts(vco, div, 0)


def test_start_time_skips_the_settling_edges():
    en = 5e-9
    steady = en + 0.6e-9 + numpy.arange(30) * PERIOD
    assert clock_gate.start_time(steady, en) == pytest.approx(0.6e-9)
    slow = numpy.concatenate(([en + 0.05e-9, en + 0.45e-9], steady + 0.2e-9))
    assert clock_gate.start_time(slow, en) == pytest.approx(0.8e-9)
    with pytest.raises(BenchError):
        clock_gate.start_time(steady[:3], en)


def test_toggle_phases_cover_a_period_in_any_order():
    vco = numpy.arange(500) * PERIOD
    closes, _ = clock_gate.toggle_times(PERIOD, 1e-9 + PERIOD / 32, pairs=17)
    phases, gap = clock_gate.toggle_phases(vco, closes)
    assert phases[0] == pytest.approx(1 / 32)
    assert gap == pytest.approx(1 / 16)
    assert clock_gate.toggle_phases(vco, closes[::-1])[1] == pytest.approx(1 / 16)
    _, gap = clock_gate.toggle_phases(vco, closes[:8])
    assert gap == pytest.approx(9 / 16)
    with pytest.raises(BenchError):
        clock_gate.toggle_phases(vco, [-1e-9, 1e-9])


def test_gate_misses_tell_a_stuck_gate():
    vco = numpy.arange(400) * PERIOD + 37e-12
    closes, opens = clock_gate.toggle_times(PERIOD, 2e-9, pairs=8)
    good = [edge for edge in vco if not any(close + 0.5 * PERIOD < edge < opening + 0.5 * PERIOD
                                            for close, opening in zip(closes, opens))]
    assert clock_gate.gate_misses(good, closes, opens, PERIOD) == 0
    assert clock_gate.gate_misses(vco, closes, opens, PERIOD) == 8
    assert clock_gate.gate_misses([], closes, opens, PERIOD) == 7
    with pytest.raises(BenchError):
        clock_gate.gate_misses(good, opens, closes, PERIOD)


def test_duty_cycle_known_answer():
    rises = numpy.arange(10) * PERIOD
    assert clock_gate.duty_cycle(rises, rises + 0.3 * PERIOD) == pytest.approx(30.0)
    with pytest.raises(BenchError):
        clock_gate.duty_cycle(rises, rises[::2] + 0.3 * PERIOD)


def test_disable_times_step_a_sixteenth_later():
    opens, closes, falls = clock_gate.disable_times(PERIOD, 0.5e-9, cycles=17)
    assert opens == pytest.approx(numpy.full(17, 0.5e-9 + clock_gate.DISABLE_OPEN))
    assert closes - opens == pytest.approx(numpy.full(17, 3 * PERIOD))
    # The first run drops en 2 periods after its close, the last 3
    assert falls[0] - closes[0] == pytest.approx(2 * PERIOD)
    assert falls[-1] - closes[-1] == pytest.approx(3 * PERIOD)
    assert numpy.diff(falls) == pytest.approx(numpy.full(16, PERIOD / 16))
    with pytest.raises(BenchError):
        clock_gate.disable_times(0.0, 0.5e-9)


def burst(period, phase, count=8, start=1e-9):
    """clk_vco rises in a burst of 'count' at a period, the ring stopping after it, and a moment at
    its phase after the last rise."""
    rises = start + numpy.arange(count) * period
    return rises, rises[-1] + phase * period


def test_stop_phase_known_answer_in_the_burst_period():
    for period, phase in ((PERIOD, 0.1), (1.5 * PERIOD, 0.5), (PERIOD, 0.8), (PERIOD, 1.05)):
        rises, moment = burst(period, phase)
        assert clock_gate.stop_phase(rises, moment) == pytest.approx(phase % 1.0), (period, phase)
    # After an earlier burst at another period, only the last periods count
    rises, moment = burst(PERIOD, 0.25, start=4e-9)
    earlier, _ = burst(2 * PERIOD, 0.0)
    assert clock_gate.stop_phase(numpy.concatenate((earlier, rises)), moment) == pytest.approx(0.25)


def test_stop_phase_refuses_garbled_input():
    rises, moment = burst(PERIOD, 0.5)
    # Past the ring's stop, too few rises before it, a missing rise, rises out of order, no number
    for bad_rises, bad_moment in ((rises, moment + PERIOD), (rises, rises[2] + 0.5 * PERIOD),
                                  (numpy.delete(rises, 5), moment), (rises[::-1], moment),
                                  (rises, numpy.nan), (numpy.append(rises, numpy.nan), moment)):
        with pytest.raises(BenchError):
            clock_gate.stop_phase(bad_rises, bad_moment)


def test_largest_gap_around_the_circle_in_both_orders():
    assert clock_gate.largest_gap([0.1, 0.5, 0.8]) == pytest.approx(0.4)
    assert clock_gate.largest_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert clock_gate.largest_gap([0.9, 0.2, 0.1]) == pytest.approx(0.7)
    assert clock_gate.largest_gap((numpy.arange(17) + 0.5) / 16) == pytest.approx(1 / 16)
    assert clock_gate.largest_gap(numpy.arange(8) / 16) == pytest.approx(9 / 16)
    with pytest.raises(BenchError):
        clock_gate.largest_gap([0.5])
    with pytest.raises(BenchError):
        clock_gate.largest_gap([0.1, numpy.nan])


# Disable cycles: clk_out runs from 1 to 2 ns and from 8 to 9 ns, en falls at 2.5 and 9.5 ns
CLOSES = numpy.array([2e-9, 9e-9])
FALLS = numpy.array([2.5e-9, 9.5e-9])


def disabled(changes=()):
    """clk_out of two disable cycles on whole pulses, with extra changes."""
    time_axis, first = clock(start=1e-9, stop=2e-9, record=15e-9)
    _, second = clock(start=8e-9, stop=9e-9, changes=changes, record=15e-9)
    return time_axis, numpy.maximum(first, second)


def test_disable_runts_clean_cycles():
    time_axis, signal = disabled()
    assert clock_gate.disable_runts(time_axis, signal, VDD, HALF, CLOSES, FALLS) == [0, 0]


def test_disable_runts_by_cycle_in_both_orders():
    # A 20 ps pulse 0.1 ns after each en fall
    time_axis, signal = disabled([(2.6e-9, VDD), (2.62e-9, 0.0)])
    assert clock_gate.disable_runts(time_axis, signal, VDD, HALF, CLOSES, FALLS) == [1, 0]
    time_axis, signal = disabled([(9.6e-9, VDD), (9.62e-9, 0.0)])
    assert clock_gate.disable_runts(time_axis, signal, VDD, HALF, CLOSES, FALLS) == [0, 1]


def test_disable_runts_width_and_level():
    # 30 ps against 40 ps counts, 60 ps does not; a wide pulse to 80% of VDD counts
    for changes, expected in (([(9.6e-9, VDD), (9.63e-9, 0.0)], 1), ([(9.6e-9, VDD), (9.66e-9, 0.0)], 0),
                              ([(9.6e-9, 0.8 * VDD), (9.75e-9, 0.0)], 1)):
        time_axis, signal = disabled(changes)
        assert clock_gate.disable_runts(time_axis, signal, VDD, HALF, CLOSES, FALLS) == [0, expected], changes


def test_disable_runts_watch_from_the_close_to_5_ns_after_en():
    # Between the close and en, and 4.5 ns after en, a runt counts; 5.5 ns after en it does not
    for moment, expected in ((9.2e-9, 1), (14.0e-9, 1), (14.8e-9, 0)):
        time_axis, signal = disabled([(moment, VDD), (moment + 20e-12, 0.0)])
        assert clock_gate.disable_runts(time_axis, signal, VDD, HALF, CLOSES, FALLS)[1] == expected, moment


def test_disable_runts_refuse_garbled_input():
    time_axis, signal = disabled()
    with pytest.raises(BenchError):
        clock_gate.disable_runts(time_axis, signal, VDD, HALF, FALLS, CLOSES)
    with pytest.raises(BenchError):
        clock_gate.disable_runts(time_axis, signal, VDD, HALF, CLOSES, FALLS[:1])
    with pytest.raises(BenchError):
        clock_gate.disable_runts(time_axis, signal, VDD, HALF, [2e-9, 6e-9], [2.5e-9, 6.5e-9])
    with pytest.raises(BenchError):
        clock_gate.disable_runts(time_axis, signal, VDD, HALF, CLOSES, [2.5e-9, 10.5e-9])
    with pytest.raises(BenchError):
        clock_gate.disable_runts(time_axis[::-1], signal, VDD, HALF, CLOSES, FALLS)


def test_disable_misses_tell_an_open_or_unclosed_gate():
    opens = numpy.array([1e-9, 8e-9])
    running = numpy.concatenate((1.05e-9 + numpy.arange(5) * PERIOD, 8.05e-9 + numpy.arange(5) * PERIOD))
    assert clock_gate.disable_misses(running, opens, CLOSES, FALLS, PERIOD) == 0
    # A rise within the latency after the close is allowed, 1.5 periods after it is not
    assert clock_gate.disable_misses(numpy.append(running, 2.2e-9), opens, CLOSES, FALLS, PERIOD) == 0
    assert clock_gate.disable_misses(numpy.append(running, 2.3e-9), opens, CLOSES, FALLS, PERIOD) == 1
    assert clock_gate.disable_misses(numpy.append(running, 9.3e-9), opens, CLOSES, FALLS, PERIOD) == 1
    # No pulse while open, in either cycle
    assert clock_gate.disable_misses(running[5:], opens, CLOSES, FALLS, PERIOD) == 1
    assert clock_gate.disable_misses(running[:5], opens, CLOSES, FALLS, PERIOD) == 1
    with pytest.raises(BenchError):
        clock_gate.disable_misses(running, CLOSES, opens, FALLS, PERIOD)
    with pytest.raises(BenchError):
        clock_gate.disable_misses(running, opens, CLOSES, FALLS[:1], PERIOD)
