"""Ring bench measurements"""

import csv
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import ring  # noqa: E402
import plot_tuning  # noqa: E402
from spice import BenchError  # noqa: E402

VDD = 0.7


def clock(frequency, duty=0.5, stop=4e-9, step=1e-12, low=0.0, high=VDD):
    """A clock with straight 10 ps edges."""
    time = numpy.arange(0.0, stop, step)
    phase = (time * frequency) % 1.0
    edge = 10e-12 * frequency
    rising = numpy.clip(phase / edge, 0.0, 1.0)
    falling = numpy.clip((phase - duty) / edge, 0.0, 1.0)
    return time, low + (high - low) * (rising - falling)


def table_from(bands):
    """Tuning rows from {band: [f at each Vc]}."""
    return [(band, vc, f) for band, values in bands.items() for vc, f in zip(ring.CONTROL, values)]


# window frequency
def test_window_frequency_known_clock():
    time, signal = clock(4.05e9)
    assert ring.window_frequency(time, signal, VDD, 1e-9, 3.5e-9) == pytest.approx(4.05e9, rel=1e-3)


def test_window_frequency_counts_only_inside_the_window():
    time, fast = clock(6e9)
    _, slow = clock(3e9)
    signal = numpy.where(time < 2e-9, fast, slow)
    assert ring.window_frequency(time, signal, VDD, 2.2e-9, 4e-9) == pytest.approx(3e9, rel=1e-3)
    assert ring.window_frequency(time, signal, VDD, 0.2e-9, 1.9e-9) == pytest.approx(6e9, rel=1e-3)


def test_window_frequency_rejects_reduced_swing():
    time, signal = clock(4e9, low=0.0, high=0.5)
    with pytest.raises(BenchError):
        ring.window_frequency(time, signal, VDD, 1e-9, 3.5e-9)


def test_window_frequency_rejects_too_few_edges():
    time, signal = clock(1e9)
    with pytest.raises(BenchError):
        ring.window_frequency(time, signal, VDD, 1.2e-9, 2.6e-9)


def test_window_frequency_rejects_empty_window():
    time, signal = clock(4e9)
    with pytest.raises(BenchError):
        ring.window_frequency(time, signal, VDD, 5e-9, 6e-9)


# duty cycle
def test_duty_cycle_known_clock():
    time, signal = clock(4e9, duty=0.4)
    assert ring.duty_cycle(time, signal, VDD, 0.5e-9, 3.5e-9) == pytest.approx(40.0, abs=0.5)
    time, signal = clock(4e9, duty=0.6)
    assert ring.duty_cycle(time, signal, VDD, 0.5e-9, 3.5e-9) == pytest.approx(60.0, abs=0.5)


# rail departure
def test_rail_departure_known_swing_either_side():
    time = numpy.arange(0.0, 4e-9, 1e-12)
    ripple = numpy.sin(2 * numpy.pi * 4e9 * time)
    above = VDD + numpy.where(ripple > 0, 0.08, 0.03) * ripple
    below = VDD + numpy.where(ripple > 0, 0.03, 0.08) * ripple
    for signal in (above, below):
        assert ring.rail_departure(time, signal, VDD, [(1e-9, 2e-9)]) == pytest.approx(0.08, rel=1e-3)


def test_rail_departure_ignores_samples_outside_the_windows():
    time = numpy.arange(0.0, 4e-9, 1e-12)
    signal = numpy.full(time.size, VDD - 0.01)
    signal[(time > 2.2e-9) & (time < 2.3e-9)] = 0.3
    assert ring.rail_departure(time, signal, VDD, [(0.5e-9, 2e-9), (2.5e-9, 3.5e-9)]) == pytest.approx(0.01)
    assert ring.rail_departure(time, signal, VDD, [(0.5e-9, 2e-9), (2.1e-9, 3.5e-9)]) == pytest.approx(VDD - 0.3)


def test_rail_departure_takes_a_window_rounded_past_the_end():
    time = numpy.arange(0.0, 4e-9, 1e-12)
    signal = numpy.full(time.size, VDD + 0.02)
    assert ring.rail_departure(time, signal, VDD, [(3e-9, time[-1] * (1 + 5e-6))]) == pytest.approx(0.02)


@pytest.mark.parametrize("windows", [[], [(3e-9, 5e-9)], [(3e-9, 4.01e-9)], [(2e-9, 2.005e-9)]])
def test_rail_departure_rejects_missing_windows(windows):
    time = numpy.arange(0.0, 4e-9, 1e-12)
    with pytest.raises(BenchError):
        ring.rail_departure(time, numpy.full(time.size, VDD), VDD, windows)


def test_rail_departure_rejects_garbled_samples():
    time = numpy.arange(0.0, 4e-9, 1e-12)
    signal = numpy.full(time.size, VDD)
    signal[100] = numpy.nan
    with pytest.raises(BenchError):
        ring.rail_departure(time, signal, VDD, [(0, 1e-9)])
    with pytest.raises(BenchError):
        ring.rail_departure(time, signal[:-1], VDD, [(0, 1e-9)])


# overlap
def test_overlap_known_case_both_orders():
    first = {0: (3.80, 5.00), 1: (3.00, 3.95)}
    second = {0: (3.00, 3.95), 1: (3.80, 5.00)}
    assert ring.overlap(first) == pytest.approx(100 * (3.95 / 3.80 - 1), rel=1e-9)
    assert ring.overlap(second) == pytest.approx(3.947, abs=1e-3)


def test_overlap_gap_is_negative_both_orders():
    gap = {0: (3.90, 5.00), 1: (3.00, 3.70)}
    assert ring.overlap(gap) == pytest.approx(100 * (3.70 / 3.90 - 1), rel=1e-9)
    assert ring.overlap({1: gap[0], 0: gap[1]}) < 0


def test_overlap_takes_the_least_pair_both_orders():
    bands = {0: (4.0, 5.0), 1: (3.5, 4.2), 2: (3.0, 3.8)}
    expected = min(100 * (4.2 / 4.0 - 1), 100 * (3.8 / 3.5 - 1))
    assert ring.overlap(bands) == pytest.approx(expected)
    assert ring.overlap(dict(zip(bands, reversed(list(bands.values()))))) == pytest.approx(expected)


def test_overlap_rejects_garbled_limits():
    with pytest.raises(BenchError):
        ring.overlap({0: (3.0, 4.0)})
    with pytest.raises(BenchError):
        ring.overlap({0: (4.0, 3.0), 1: (3.5, 4.5)})
    with pytest.raises(BenchError):
        ring.overlap({0: (float("nan"), 3.0), 1: (3.5, 4.5)})


def test_band_limits_and_range():
    table = table_from({0: [5.0, 4.6, 4.3, 4.0, 3.8], 1: [4.4, 4.1, 3.8, 3.6, 3.4]})
    limits = ring.band_limits(table)
    assert limits[0] == (3.8, 5.0)
    assert limits[1] == (3.4, 4.4)
    with pytest.raises(BenchError):
        ring.band_limits([(0, 0.25, 0.0)])


# gain
def test_kvco_known_slope():
    table = table_from({3: [4.75, 4.40, 4.05, 3.70, 3.35]})
    assert ring.kvco(table, 3, 0.35) == pytest.approx(7.0, rel=1e-9)
    assert ring.kvco(table, 3, 0.25) == pytest.approx(7.0, rel=1e-9)


def test_kvco_rejects_rising_slope_and_missing_points():
    with pytest.raises(BenchError):
        ring.kvco(table_from({0: [3.0, 3.2, 3.4, 3.6, 3.8]}), 0, 0.35)
    with pytest.raises(BenchError):
        ring.kvco(table_from({0: [5.0, 4.6, 4.3, 4.0, 3.8]}), 1, 0.35)
    with pytest.raises(BenchError):
        ring.kvco(table_from({0: [5.0, 4.6, 4.3, 4.0, 3.8]}), 0, 0.33)


def test_nearest_picks_closest_row():
    table = table_from({0: [5.0, 4.6, 4.3, 4.0, 3.8], 1: [4.4, 4.1, 3.8, 3.6, 3.4]})
    assert ring.nearest(table, 4.08) == (1, 0.30, 4.1)
    assert ring.nearest(table, 3.97) == (0, 0.40, 4.0)
    with pytest.raises(BenchError):
        ring.nearest([], 4.05)


# drift
def test_drift_known_answer_both_orders():
    cold = table_from({0: [5.0, 4.6, 4.2, 3.8, 3.4], 1: [4.5, 4.1, 3.7, 3.3, 2.9]})
    warm = table_from({0: [5.13, 4.6, 4.2, 3.8, 3.4], 1: [4.5, 4.1, 3.7, 3.3, 2.9]})
    assert ring.drift(cold, warm) == pytest.approx(100 * 0.13 / 5.0 / 65, rel=1e-9)
    warm = table_from({0: [5.0, 4.6, 4.2, 3.8, 3.4], 1: [4.5, 4.1, 3.7, 3.3, 3.0]})
    assert ring.drift(cold, warm) == pytest.approx(100 * 0.1 / 2.9 / 65, rel=1e-9)


def test_drift_takes_the_largest_magnitude_both_orders():
    cold = table_from({0: [5.0, 4.6, 4.2, 3.8, 3.4], 1: [4.5, 4.1, 3.7, 3.3, 2.9]})
    warm = table_from({0: [5.0, 4.6, 4.2, 3.8, 3.3], 1: [4.5, 4.1, 3.7, 3.32, 2.9]})
    assert ring.drift(cold, warm) == pytest.approx(100 * 0.1 / 3.4 / 65, rel=1e-9)
    warm = table_from({0: [5.0, 4.6, 4.2, 3.8, 3.38], 1: [4.5, 4.1, 3.7, 3.5, 2.9]})
    assert ring.drift(cold, warm) == pytest.approx(100 * 0.2 / 3.3 / 65, rel=1e-9)
    assert ring.drift(list(reversed(cold)), list(reversed(warm))) == pytest.approx(100 * 0.2 / 3.3 / 65, rel=1e-9)


def test_drift_uses_common_points_only():
    cold = table_from({0: [5.0, 4.6, 4.2, 3.8, 3.4]})
    warm = [row for row in table_from({0: [5.0, 4.6, 4.2, 3.8, 3.4]}) if row[1] != 0.45] + [(0, 0.5, 1.0)]
    assert ring.drift(cold, warm) == pytest.approx(0.0, abs=1e-12)


def test_drift_rejects_garbled_tables():
    cold = table_from({0: [5.0, 4.6, 4.2, 3.8, 3.4], 1: [4.5, 4.1, 3.7, 3.3, 2.9]})
    with pytest.raises(BenchError):
        ring.drift(cold, table_from({0: [5.0, 4.6, 4.2, 3.8, 3.4]}))
    with pytest.raises(BenchError):
        ring.drift(cold, [])
    with pytest.raises(BenchError):
        ring.drift(cold, table_from({0: [5.0, 4.6, float("nan"), 3.8, 3.4], 1: [4.5, 4.1, 3.7, 3.3, 2.9]}))
    with pytest.raises(BenchError):
        ring.drift(cold, table_from({0: [5.0, 4.6, "fast", 3.8, 3.4], 1: [4.5, 4.1, 3.7, 3.3, 2.9]}))
    with pytest.raises(BenchError):
        ring.drift(cold, [(0, 0.6, 3.0), (1, 0.6, 3.0)])
    with pytest.raises(BenchError):
        ring.drift(cold + [(0, 0.25, 5.1)], cold)


# gain spread
def test_gain_spread_known_answer():
    straight = table_from({0: [5.0, 4.6, 4.2, 3.8, 3.4]})
    assert ring.gain_spread(straight) == pytest.approx(0.0, abs=1e-9)
    bent = table_from({0: [5.0, 4.4, 4.0, 3.7, 3.5]})
    assert ring.gain_spread(bent) == pytest.approx(60.0, rel=1e-9)


def test_gain_spread_takes_the_worst_band_both_orders():
    bands = {0: [5.0, 4.4, 4.0, 3.7, 3.5], 1: [4.5, 4.2, 3.9, 3.4, 3.0]}
    expected = 60.0
    assert ring.gain_spread(table_from(bands)) == pytest.approx(expected, rel=1e-9)
    swapped = {0: bands[1], 1: bands[0]}
    assert ring.gain_spread(table_from(swapped)) == pytest.approx(expected, rel=1e-9)
    assert ring.gain_spread(list(reversed(table_from(bands)))) == pytest.approx(expected, rel=1e-9)


def test_gain_spread_catches_a_low_end_collapse():
    collapsed = table_from({0: [5.0, 4.5, 4.0, 3.5, 3.45]})
    assert ring.gain_spread(collapsed) == pytest.approx(100 * (1 - 1 / 7.75), rel=1e-9)


def test_gain_spread_rejects_garbled_tables():
    with pytest.raises(BenchError):
        ring.gain_spread([])
    with pytest.raises(BenchError):
        ring.gain_spread(table_from({0: [3.0, 3.2, 3.4, 3.6, 3.8]}))
    with pytest.raises(BenchError):
        ring.gain_spread([(0, 0.25, 5.0), (0, 0.45, 4.0)])
    with pytest.raises(BenchError):
        ring.gain_spread(table_from({0: [5.0, 4.6, float("inf"), 3.8, 3.4]}))
    with pytest.raises(BenchError):
        ring.gain_spread([(0, 0.25, 5.0), (0, 0.35)])


# band steps
def test_band_steps_known_answer_both_orders():
    table = table_from({0: [5.0, 4.6, 4.2, 3.8, 3.4], 1: [4.6, 4.3, 3.9, 3.6, 3.2]})
    expected = 100 * (5.0 / 4.6 - 1)
    assert ring.band_steps(table)[0] == pytest.approx(expected, rel=1e-9)
    assert ring.band_steps(list(reversed(table)))[0] == pytest.approx(expected, rel=1e-9)
    with pytest.raises(BenchError):
        ring.band_steps(table_from({0: [5.0, 4.6, 4.2, 3.8, 3.4]}))


# temperature header
def test_header_at_rewrites_the_temperature(tmp_path):
    (tmp_path / "header.spice").write_text("* ss\n.include models.pm\n.temp 125\n.param vdd=0.665\n")
    ring.header_at(tmp_path, 40.0)
    text = (tmp_path / "header.spice").read_text()
    assert ".temp 40\n" in text and ".temp 125" not in text and ".param vdd=0.665" in text


def test_header_at_rejects_a_header_without_one_temperature(tmp_path):
    (tmp_path / "header.spice").write_text("* ss\n.param vdd=0.665\n")
    with pytest.raises(BenchError):
        ring.header_at(tmp_path, 40.0)
    (tmp_path / "header.spice").write_text(".temp 25\n.temp 125\n")
    with pytest.raises(BenchError):
        ring.header_at(tmp_path, 40.0)


# windows
def test_windows_fit_the_steps():
    windows = ring.windows()
    assert len(windows) == len(ring.CONTROL)
    for (start, stop), step in zip(windows[1:], ring.step_times()):
        assert start > step and stop - start >= 1.6e-9


def test_predicted_timing_known_answer():
    plan = ring.predict([5.0, 4.0, 3.2, 2.5, 2.0], 1.0, 1.0)
    assert plan["step"] == pytest.approx(200e-12 / 40)
    lengths = [stop - start for start, stop in plan["windows"]]
    assert lengths == pytest.approx([600e-12, 750e-12, 937.5e-12, 1200e-12, 1500e-12])
    assert plan["windows"][0][0] == pytest.approx(ring.START_UP)
    for (start, _), (_, stop), step in zip(plan["windows"][1:], plan["windows"][:-1], plan["steps"]):
        assert step == pytest.approx(stop) and start == pytest.approx(step + ring.SETTLE)
    assert plan["stop"] == pytest.approx(plan["windows"][-1][1])


def test_predicted_timing_widens_windows_and_shortens_the_step():
    plain = ring.predict([4.0] * 5, 1.0, 1.0)
    wide = ring.predict([4.0] * 5, 1.1, 1.2)
    for (start, stop), (wide_start, wide_stop) in zip(plain["windows"], wide["windows"]):
        assert wide_stop - wide_start == pytest.approx(1.1 * (stop - start))
    assert wide["step"] == pytest.approx(plain["step"] / 1.2)


def test_predicted_step_stays_within_its_limits():
    assert ring.predict([20.0] * 5, 1.0, 1.0)["step"] == ring.MAX_STEP
    assert ring.predict([0.5] * 5, 1.0, 1.0)["step"] == ring.LONGEST_STEP


@pytest.mark.parametrize("frequencies", [[4.0] * 4, [4.0, 4.0, 0.0, 4.0, 4.0], [4.0, float("nan"), 4.0, 4.0, 4.0]])
def test_predict_refuses_garbled_frequencies(frequencies):
    with pytest.raises(BenchError):
        ring.predict(frequencies, 1.0, 1.0)


def test_predicted_window_holds_three_edges_of_the_bound():
    plan = ring.predict([3.0] * 5, 1.05, 1.15)
    time, signal = clock(3.0e9, stop=plan["stop"])
    for start, stop in plan["windows"]:
        edges = ring.measure.crossings(time[(time >= start) & (time <= stop)],
                                       signal[(time >= start) & (time <= stop)], VDD / 2, "rise")
        assert edges.size >= 3


def test_by_band_orders_each_band_by_control():
    rows = table_from({0: [5.0, 4.5, 4.0, 3.5, 3.0], 1: [4.0, 3.6, 3.2, 2.8, 2.4]})
    assert ring.by_band(rows[::-1]) == {0: [5.0, 4.5, 4.0, 3.5, 3.0], 1: [4.0, 3.6, 3.2, 2.8, 2.4]}
    with pytest.raises(BenchError):
        ring.by_band(rows[1:])


def test_whole_period_current_ignores_a_part_period():
    time, signal = clock(2.0e9, stop=4e-9)
    current = -numpy.where(signal > VDD / 2, 3e-3, 1e-3)
    # a 2.2-period window: a plain mean leans to the high half
    value = ring.whole_period_current(time, signal, current, VDD, 0.2e-9, 1.3e-9)
    assert value == pytest.approx(2e-3, rel=0.02)
    with pytest.raises(BenchError):
        ring.whole_period_current(time, signal, current, VDD, 0.2e-9, 0.5e-9)


def test_simulate_runs_slowest_first_and_falls_back(monkeypatch):
    env = {"vdd": VDD}
    plans = []

    def fake_run(env, band, plan, temperature=None):
        plans.append((band, plan))
        frequency = 3.0e9 * 1.05 ** -band
        if band == 1 and plan != ring.timing():
            frequency *= 0.5
        if band == 0 and plan["step"] > ring.MAX_STEP:
            frequency = 1.0 / (30 * plan["step"])
        time, signal = clock(frequency, stop=plan["stop"])
        return {"time": time, "v(clk_vco)": signal, "windows": list(plan["windows"])}

    monkeypatch.setattr(ring, "run_band", fake_run)
    monkeypatch.setattr(ring.spice, "say", lambda message: None)
    waves = ring.simulate(env, 0, 3)
    assert [band for band, _ in plans] == [2, 1, 1, 0, 0]
    assert plans[0][1] == ring.timing(step=ring.FIRST_STEP) and plans[2][1] == ring.timing()
    assert plans[1][1]["step"] > ring.MAX_STEP
    # band 0 at 30 steps a cycle of its predicted step runs again at 3 ps
    assert plans[3][1]["step"] > ring.MAX_STEP and plans[4][1] == ring.timing()
    assert sorted(waves) == [0, 1, 2]


# plot input
def test_plot_reads_table(tmp_path):
    path = tmp_path / "tuning.csv"
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "vc", "f_ghz"])
        for band, vc, f in table_from({0: [5.0, 4.6, 4.3, 4.0, 3.8], 1: [4.4, 4.1, 3.8, 3.6, 3.4]}):
            writer.writerow([band, vc, f])
    curves = plot_tuning.read_table(path)
    assert sorted(curves) == [0, 1]
    assert curves[1][0] == pytest.approx([0.25, 0.30, 0.35, 0.40, 0.45])
    assert curves[1][1][-1] == pytest.approx(3.4)


def test_plot_rejects_garbled_table(tmp_path):
    path = tmp_path / "tuning.csv"
    path.write_text("band,vc,f_ghz\n0,0.25,fast\n")
    with pytest.raises(BenchError):
        plot_tuning.read_table(path)
    path.write_text("band,vc\n0,0.25\n")
    with pytest.raises(BenchError):
        plot_tuning.read_table(path)
    with pytest.raises(BenchError):
        plot_tuning.read_table(tmp_path / "missing.csv")


def test_plot_label_names_the_run(tmp_path):
    (tmp_path / "header.spice").write_text("* ss\n.include models.pm\n.temp 125\n")
    assert plot_tuning.run_label(tmp_path / "tuning.csv") == "ss, 125 °C"
    (tmp_path / "header.spice").write_text(".param vdd=0.665\n")
    with pytest.raises(BenchError):
        plot_tuning.run_label(tmp_path / "tuning.csv")
    with pytest.raises(BenchError):
        plot_tuning.run_label(tmp_path / "other" / "tuning.csv")


def test_run_band_steps_down_on_a_step_too_small(monkeypatch, tmp_path):
    steps = []

    def fake_folder(base, name):
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        (folder / "header.spice").write_text(".temp 25\n")
        return folder

    def fake_run(deck, folder, params=None, **options):
        steps.append(params["max_step"])
        if params["max_step"] > 5e-12:
            (folder / "tuning.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.5e-10\n")
            raise BenchError("timestep too small")
        time, signal = clock(3e9, stop=2e-9)
        numpy.savetxt(folder / f"band{params['first']}.txt", numpy.column_stack([time, signal]),
                      header="time v(clk_vco)", comments="")

    monkeypatch.setattr(ring.spice, "folder", fake_folder)
    monkeypatch.setattr(ring.spice, "run", fake_run)
    monkeypatch.setattr(ring.spice, "filter_start", lambda *args, **options: 0.0)
    monkeypatch.setattr(ring.spice, "say", lambda message: None)
    plan = ring.predict([3.0] * 5, 1.0, 1.0)
    plan["step"] = 7e-12
    wave = ring.run_band({"dir": tmp_path}, 4, plan)
    assert steps == [7e-12, ring.RETRY_STEP]
    assert wave["windows"] == plan["windows"]


def test_run_band_does_not_retry_other_failures(monkeypatch, tmp_path):
    def fake_folder(base, name):
        folder = tmp_path / name
        folder.mkdir(exist_ok=True)
        return folder

    def fake_run(deck, folder, params=None, **options):
        (folder / "tuning.log").write_text("Error: unknown subckt ring_vco\n")
        raise BenchError("unknown subckt")

    monkeypatch.setattr(ring.spice, "folder", fake_folder)
    monkeypatch.setattr(ring.spice, "run", fake_run)
    monkeypatch.setattr(ring.spice, "filter_start", lambda *args, **options: 0.0)
    plan = ring.predict([3.0] * 5, 1.0, 1.0)
    plan["step"] = 7e-12
    with pytest.raises(BenchError):
        ring.run_band({"dir": tmp_path}, 4, plan)
