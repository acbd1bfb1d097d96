"""Jitter bench measurements"""

import csv
import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import noise as bench  # noqa: E402
from spice import BenchError  # noqa: E402

PERIOD = 250e-12
VDD = 0.665


def edge_train(kicks, shifts, count=80, start=1e-9):
    """Rising edges of a period, each edge after a kick moved by that kick's shift, all later
    edges by the sum of the shifts before them."""
    edges = start + numpy.arange(count) * PERIOD
    for kick, shift in zip(kicks, shifts):
        edges[edges > kick] += shift
    return edges


# kick shifts

def test_kick_shifts_of_known_kicks():
    print("three kicks five periods apart, 0.3 ps late, 0.5 ps early and 0.1 ps late")
    kicks = 1e-9 + numpy.array([10.25, 15.5, 20.75]) * PERIOD
    shifts = [0.3e-12, -0.5e-12, 0.1e-12]
    found = measure.kick_shifts(edge_train(kicks, shifts), kicks, PERIOD, 3 * PERIOD)
    assert found[:, 1] == pytest.approx(shifts, abs=1e-16)
    # each phase is taken from the line through the edges as the kick before left them
    assert found[:, 0] == pytest.approx([0.25, 0.5 - 0.3e-12 / PERIOD, 0.75 + 0.2e-12 / PERIOD], abs=1e-9)


def test_kick_shifts_need_settled_edges():
    kicks = 1e-9 + numpy.array([10.25, 12.5]) * PERIOD
    with pytest.raises(BenchError):
        measure.kick_shifts(edge_train(kicks, [1e-13, 1e-13]), kicks, PERIOD, 3 * PERIOD)


def test_kick_shifts_fail_on_a_missing_edge():
    kicks = 1e-9 + numpy.array([10.25, 15.5]) * PERIOD
    edges = numpy.delete(edge_train(kicks, [1e-13, 1e-13]), 30)
    with pytest.raises(BenchError):
        measure.kick_shifts(edges, kicks, PERIOD, 3 * PERIOD)


def test_kick_shifts_fail_on_garbled_input():
    with pytest.raises(BenchError):
        measure.kick_shifts([1e-9, math.nan, 1.5e-9], [1.2e-9], PERIOD, 3 * PERIOD)
    with pytest.raises(BenchError):
        measure.kick_shifts([], [1.2e-9], PERIOD, 3 * PERIOD)


def test_slew_of_a_ramp():
    time = numpy.arange(0, 100e-12, 1e-12)
    rise = numpy.clip((time - 20e-12) * 10e9, 0, VDD)
    assert measure.slew(time, rise, VDD / 2, "rise") == pytest.approx([10e9])
    assert measure.slew(time, VDD - rise, VDD / 2, "fall") == pytest.approx([10e9])
    with pytest.raises(BenchError):
        measure.slew(time, rise, VDD / 2, "fall")


# impulse sensitivity

def test_sensitivity_sign_and_scale():
    print("a late edge is a retarded phase: h = -2 pi shift / (T q)")
    plan = [(node, 0.0) for _ in range(4) for node in range(len(bench.NODES))]
    shifts = [(turn / 4, 1e-13 * (1 + node)) for turn in range(4) for node in range(len(bench.NODES))]
    found = bench.sensitivity(plan, numpy.array(shifts), PERIOD, 1e-15)
    assert found[1][:, 1] == pytest.approx(-2 * math.pi * 2e-13 / (PERIOD * 1e-15))
    assert found[0][:, 0] == pytest.approx([0, 0.25, 0.5, 0.75])


def test_sensitivity_between_kicks_wraps_around_the_cycle():
    samples = numpy.array([[0.1, 1.0], [0.5, 2.0], [0.9, 3.0]])
    assert bench.on_phases(samples, numpy.array([0.0, 0.3]))[0] == pytest.approx(2.0)
    assert bench.on_phases(samples, numpy.array([0.3]))[0] == pytest.approx(1.5)


def test_kick_plan_lands_on_its_phases():
    plan = bench.kick_plan(PERIOD, 1e-9)
    assert len(plan) == len(bench.NODES) * bench.PHASES
    centres = numpy.array([start for _, start in plan]) + bench.KICK_RISE + bench.KICK_FLAT / 2
    phases = ((centres - 1e-9) / PERIOD) % 1.0
    for index, (node, _) in enumerate(plan):
        assert node == index % len(bench.NODES)
        apart = abs(phases[index] - (index // len(bench.NODES)) / bench.PHASES)
        assert min(apart, 1 - apart) < 1e-6
    assert numpy.all(numpy.diff(centres) > bench.SETTLE_CYCLES * PERIOD)


def test_kick_sources_carry_the_charge():
    text = bench.kick_sources(bench.kick_plan(PERIOD, 1e-9))
    assert text.count("Ikick_") == len(bench.NODES)
    assert "Ikick_rail 0 xring.rail pwl(" in text
    assert bench.kick_charge() == pytest.approx(1.5e-15)


def test_settled_period():
    edges = 1e-9 + numpy.arange(20) * PERIOD
    period, settled = bench.settled_period(edges, 1e-9 + 15.5 * PERIOD)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert settled.size == bench.PERIOD_EDGES
    drifting = 1e-9 + numpy.cumsum(PERIOD * (1 + 1e-3 * numpy.arange(20)))
    with pytest.raises(BenchError):
        bench.settled_period(drifting, drifting[-1])
    with pytest.raises(BenchError):
        bench.settled_period(edges[:3], 1.0)


def test_swing_charge_is_a_third_of_the_cycle_charge():
    time = numpy.linspace(0, 10 * PERIOD, 1001)
    current = numpy.full(time.shape, -1.8e-3)
    edges = numpy.arange(11) * PERIOD
    assert bench.whole_cycle_charge(time, current, edges) == pytest.approx(1.8e-3 * PERIOD / 3)


# device noise

def noise_wave(devices, total=None):
    """A noise output with per-device totals and flicker in V/sqrt(Hz)."""
    frequency = numpy.logspace(5, 10, 6)
    wave = {"frequency": frequency}
    spectrum = numpy.zeros(frequency.shape)
    for name, (white, flicker_at_1e5) in devices.items():
        flicker = flicker_at_1e5 * 1e5 / frequency
        wave[f"onoise_{name}"] = numpy.sqrt(white + flicker)
        wave[f"onoise_{name}_1overf"] = numpy.sqrt(flicker)
        wave[f"onoise_{name}_id"] = numpy.full(frequency.shape, math.sqrt(white))
        spectrum += white + flicker
    wave["onoise_spectrum"] = numpy.sqrt(spectrum if total is None else total)
    return wave


def test_device_noise_splits_white_and_flicker():
    found = bench.device_noise(noise_wave({"n.xring.np1": (1e-22, 4e-22), "r.xbias.rring": (2e-22, 0.0)}))
    total, flicker = found["n.xring.np1"]
    assert total[0] == pytest.approx(5e-22)
    assert (total - flicker)[3] == pytest.approx(1e-22)
    assert set(found) == {"n.xring.np1", "r.xbias.rring"}


def test_device_noise_must_add_up():
    with pytest.raises(BenchError):
        bench.device_noise(noise_wave({"n.xring.np1": (1e-22, 4e-22)}, total=numpy.full(6, 1e-21)))
    wave = noise_wave({"n.xring.np1": (1e-22, 4e-22)})
    del wave["onoise_n.xring.np1"]
    with pytest.raises(BenchError):
        bench.device_noise(wave)
    with pytest.raises(BenchError):
        bench.device_noise({"frequency": numpy.ones(3)})


def write_wave(path, wave):
    names = list(wave)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(wave[name] for name in names)):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def test_ring_sources_read_each_phase_and_node(tmp_path):
    print("two phases, each in its own folder, every held node, two devices with known white and flicker")
    folders = []
    for phase in range(2):
        folder = tmp_path / f"phase{phase}"
        folder.mkdir()
        folders.append(folder)
        for node, label in enumerate(bench.LABELS):
            scale = (1 + phase) * (1 + node)
            wave = noise_wave({"n.xring.np1": (1e-22 * scale, 4e-22 * scale), "r.xbias.rring": (2e-22, 1e-30)})
            wave = {"frequency": wave["frequency"], **wave}
            write_wave(folder / f"ring_{phase}_{label}.txt", wave)
    devices, low, high, flicker, exponent = bench.ring_sources(folders, 1e9)
    index = devices.index("n.xring.np1")
    assert low[index, 2, 1] == pytest.approx(math.sqrt(1e-22 * 6), rel=1e-6)
    assert high[index, 2, 1] == pytest.approx(math.sqrt(1e-22 * 6), rel=1e-6)
    assert flicker[index, 3, 0] == pytest.approx(math.sqrt(4e-22 * 4), rel=1e-6)
    assert exponent == pytest.approx(1.0, rel=1e-3)
    (folders[1] / "ring_1_rail.txt").unlink()
    with pytest.raises(BenchError):
        bench.ring_sources(folders, 1e9)


RING = """.subckt ring_vco vc ring_p ring_n vdd vss
Nheader rail bias vdd vdd pmos_slvt nfin=10 l=40n $ header
Np1 ring_n ring_p rail vdd pmos_slvt nfin=10 l=40n $ stage
Nn1 foot1 ring_p vss vss nmos_slvt nfin=10 l=40n $ stage
Np2 stage2 ring_n rail vdd pmos_slvt nfin=10 l=40n $ stage
.ends ring_vco
"""


def test_bridging_devices_take_from_the_rail():
    found = bench.bridging(RING)
    assert found == {"n.xring.np1", "n.xring.np2"}
    devices = ["n.xring.nheader", "n.xring.np1"]
    amplitudes = numpy.ones((2, len(bench.LABELS), 3))
    signed = bench.signed(devices, (amplitudes,), found)[0]
    rail = bench.LABELS.index("rail")
    assert numpy.all(signed[1, rail] == -1) and numpy.all(signed[0, rail] == 1)
    assert numpy.all(signed[1, 0] == 1)
    with pytest.raises(BenchError):
        bench.bridging(".subckt other a b\n.ends other\n")


def test_phase_text_sets_every_node_then_analyses_each():
    held = numpy.array([0.1, 0.2, 0.3, 0.7])
    text = bench.phase_text(5, held, ["iref", "xring.foot1"], numpy.array([0.39, 0.165]))
    assert ".nodeset v(iref)=0.390000" in text
    assert ".nodeset v(xring.foot1)=0.165000" in text
    assert "alter vhold_rail dc = 0.700000" in text
    assert "alter vhold_stage2 dc = 0.200000" in text
    assert text.index(".nodeset") < text.index(".control") < text.index("op\n") < text.index("noise v(")
    assert text.count("noise v(meter_") == len(bench.LABELS)
    assert "wrdata ring_5_stage2.txt all" in text
    assert "wrdata op.txt all" in text


def snapshot(count=101):
    """A cut-out cycle: the held nodes swing, iref and the tuning gate sit still, foot1 swings,
    the buffer's nets and a device's internal node are there as the kicked run writes them."""
    time = numpy.linspace(1e-9, 1e-9 + PERIOD, count)
    ramp = (time - time[0]) / PERIOD
    wave = {"time": time, "iref": numpy.full(count, 0.39), "xring.tune_p": 0.46 + 0.005 * ramp,
            "xring.foot1": 0.3 * ramp, "xbuffer.first": 0.3 * ramp, "clk_vco": 0.7 * ramp,
            "n.xring.np1#di": 0.3 * ramp, "vring_supply#branch": numpy.full(count, -1e-3)}
    for name in bench.NODES:
        wave[name] = 0.2 * ramp
    return wave


def test_node_sets_at_the_phases():
    times = 1e-9 + numpy.array([0.0, 0.5, 0.75]) * PERIOD
    names, values, spans = bench.node_sets(snapshot(), times)
    assert names == ["iref", "xring.foot1", "xring.tune_p"]
    assert values[1] == pytest.approx([0.0, 0.15, 0.225])
    assert values[2] == pytest.approx([0.46, 0.4625, 0.46375])
    assert spans == pytest.approx([0.0, 0.3, 0.005])


def test_node_sets_fail_on_a_bad_snapshot():
    times = 1e-9 + numpy.array([0.0, 0.5]) * PERIOD
    with pytest.raises(BenchError):
        bench.node_sets(snapshot(), times + PERIOD)
    wave = snapshot()
    del wave["xring.rail"]
    with pytest.raises(BenchError):
        bench.node_sets(wave, times)
    wave = snapshot()
    del wave["time"]
    with pytest.raises(BenchError):
        bench.node_sets(wave, times)
    held_only = {name: value for name, value in snapshot().items() if name in bench.NODES or name == "time"}
    with pytest.raises(BenchError):
        bench.node_sets(held_only, times)


def test_operating_point_against_the_node_set():
    print("iref and tune_p are quiet, foot1 swings: only the quiet nodes must agree")
    names = ["iref", "xring.foot1", "xring.tune_p"]
    values = numpy.array([0.39, 0.15, 0.46])
    spans = numpy.array([0.0, 0.3, 0.005])
    op = {"iref": numpy.array([0.395]), "xring.foot1": numpy.array([0.4]), "xring.tune_p": numpy.array([0.462])}
    assert bench.operating_point(op, names, values, spans) == pytest.approx(0.005)
    other = dict(op, iref=numpy.array([0.391]), **{"xring.tune_p": numpy.array([0.47])})
    assert bench.operating_point(other, names, values, spans) == pytest.approx(0.01)
    moved = dict(op, iref=numpy.array([0.39 + 1.5 * bench.OP_AGREEMENT]))
    with pytest.raises(BenchError, match="iref"):
        bench.operating_point(moved, names, values, spans)
    below = dict(op, iref=numpy.array([0.39 - 1.5 * bench.OP_AGREEMENT]))
    with pytest.raises(BenchError, match="iref"):
        bench.operating_point(below, names, values, spans)
    partial = {name: value for name, value in op.items() if name != "xring.foot1"}
    with pytest.raises(BenchError, match="xring.foot1"):
        bench.operating_point(partial, names, values, spans)


# pump, R1 and buffer

def test_part_of_each_device():
    assert bench.part_of("r.xfilter.r1") == "r1"
    assert bench.part_of("n.xbuffer.nout") == "buffer"
    assert bench.part_of("n.xpump.nsink_a") == "pump"
    assert bench.part_of("n.xbias.nring_diode") == "pump"


def test_steering_weights_white_by_share_and_flicker_by_its_square():
    print("white 4 into vc, 1 to dump; flicker 9 into vc, none to dump; 1% into vc")
    into = (numpy.array([13.0]), numpy.array([9.0]))
    away = (numpy.array([1.0]), numpy.array([0.0]))
    found = bench.steered(into, away, 0.01)
    assert found[0] == pytest.approx(0.01 * 4 + 0.99 * 1 + (0.01 * 3) ** 2)


def test_pump_spectra_by_part():
    frequency = numpy.array([1e4, 1e5])
    into = {"r.xfilter.r1": (numpy.full(2, 2.0), numpy.zeros(2)),
            "n.xpump.nsink_a": (numpy.full(2, 5.0), numpy.full(2, 4.0)),
            "n.xbuffer.nout": (numpy.full(2, 1.0), numpy.zeros(2))}
    away = {"r.xfilter.r1": (numpy.full(2, 2.0), numpy.zeros(2)),
            "n.xpump.nsink_a": (numpy.full(2, 0.0), numpy.zeros(2)),
            "n.xbuffer.nout": (numpy.full(2, 1.0), numpy.zeros(2))}
    found_frequency, parts = bench.pump_spectra((frequency, into), (frequency, away), 0.5)
    assert parts["r1"] == pytest.approx([2.0, 2.0])
    assert parts["pump"] == pytest.approx([0.5 * 1 + 0.5 ** 2 * 4] * 2)
    assert parts["buffer"] == pytest.approx([1.0, 1.0])
    with pytest.raises(BenchError):
        bench.pump_spectra((frequency, into), (frequency, away), 0.0)
    with pytest.raises(BenchError):
        bench.pump_spectra((frequency, into), (frequency, {"r.xfilter.r1": away["r.xfilter.r1"]}), 0.5)


# DTC

def test_dtc_nodes_and_holds():
    assert bench.dtc_nodes(0) == ("ref_clk_0", "xdtc_0.stage1", "xdtc_0.stage2")
    assert bench.dtc_nodes(6) == ("xdtc_6.stage6", "xdtc_6.stage7", "ref_d_6")
    assert bench.dtc_nodes(7) == ("xdtc_7.stage7", "ref_d_7", "ref_n_7")
    sweep = bench.dtc_holds(None, VDD)
    assert "Bhold_0 ref_clk_0 0 v=v(shared)" in sweep
    assert f"Bhold_1 xdtc_1.stage1 0 v={VDD:.6f}-v(shared)" in sweep
    held = bench.dtc_holds([0.3] * bench.DTC_STAGES, VDD)
    assert "Vhold_7 xdtc_7.stage7 shared 0.300000" in held
    assert "Vcut_0 xdtc_0.stage2 0 0.000000" in held
    assert bench.without_saves(".save v(a)\nR1 a 0 1\n") == "R1 a 0 1\n"


def inverter(sweep, trip):
    return VDD / (1 + numpy.exp((sweep - trip) / 0.02))


def test_trip_points_from_the_shared_sweep():
    print("held inputs that start high follow VDD less the sweep")
    sweep = numpy.linspace(0, VDD, 334)
    wave = {"v-sweep": sweep}
    trips = [0.36 if copy % 2 == 0 else 0.34 for copy in range(bench.DTC_STAGES)]
    for copy, trip in enumerate(trips):
        held = VDD - sweep if bench.natural(copy) else sweep
        wave[f"v({bench.dtc_nodes(copy)[1]})"] = inverter(held, trip)
    assert bench.trip_points(wave, VDD) == pytest.approx(trips, abs=0.5e-3)
    wave[f"v({bench.dtc_nodes(3)[1]})"] = numpy.full(sweep.shape, VDD)
    with pytest.raises(BenchError):
        bench.trip_points(wave, VDD)


def test_edge_times_of_known_ramps():
    time = numpy.arange(0, 1e-9, 0.5e-12)
    wave = {"time": time}
    for stage in range(1, bench.DTC_STAGES + 1):
        ramp = numpy.clip((time - stage * 50e-12) * 5e9, 0, VDD)
        name = "v(ref_d_0)" if stage == bench.DTC_STAGES else f"v(xdtc_0.stage{stage})"
        wave[name] = VDD - ramp if stage % 2 else ramp
    found = bench.edge_times(wave, VDD)
    for slope, window in found:
        assert slope == pytest.approx(5e9, rel=1e-6)
        assert window == pytest.approx(0.4 * VDD / 5e9, rel=1e-3)
    del wave["v(xdtc_0.stage4)"]
    with pytest.raises(BenchError):
        bench.edge_times(wave, VDD)


def test_stage_jitter_of_a_noise_current_on_a_capacitance():
    print("S_i = 1e-23 A^2/Hz on 2 fF behind 1 MOhm, 20 ps window, 10 mV/ps")
    frequency = numpy.logspace(5, 13, 161)
    current, capacitance, resistance = 1e-23, 2e-15, 1e6
    density = current * resistance ** 2 / (1 + (2 * math.pi * frequency * resistance * capacitance) ** 2)
    window, slope = 20e-12, 1e10
    expected = math.sqrt(current * window / 2) / capacitance / slope
    assert bench.stage_jitter(frequency, density, slope, window) == pytest.approx(expected, rel=0.03)


def test_stage_jitter_fails_on_bad_input():
    frequency = numpy.logspace(5, 13, 161)
    density = numpy.full(frequency.shape, 1e-16)
    with pytest.raises(BenchError):
        bench.stage_jitter(frequency, density, 0.0, 20e-12)
    with pytest.raises(BenchError):
        bench.stage_jitter(frequency, density, 1e10, -1.0)
    bad = density.copy()
    bad[4] = math.nan
    with pytest.raises(BenchError):
        bench.stage_jitter(frequency, bad, 1e10, 20e-12)
    with pytest.raises(BenchError):
        bench.stage_jitter(frequency[:40], density[:40], 1e10, 20e-12)


def test_stage_grid_must_span_an_eight_picosecond_window():
    print("an 8 ps window needs noise to 100 / 8 ps = 1.25e13 Hz and more: a grid to 1e13 is refused")
    window, slope = 8e-12, 1e10
    short = numpy.logspace(5, 13, 41)
    wide = numpy.logspace(5, 14, 46)
    with pytest.raises(BenchError, match="does not span"):
        bench.stage_jitter(short, numpy.full(short.shape, 1e-16), slope, window)
    assert bench.stage_jitter(wide, numpy.full(wide.shape, 1e-16), slope, window) > 0
    with pytest.raises(BenchError):
        bench.spans(bench.decade_sweep("dec 5 1e5 1e13"), window)
    bench.spans(bench.decade_sweep(bench.DTC_NOISE), window)


def test_decade_sweep_of_the_noise_analysis():
    found = bench.decade_sweep("dec 5 1e5 1e14")
    assert found.size == 46
    assert found[0] == pytest.approx(1e5) and found[-1] == pytest.approx(1e14)
    assert found[5] == pytest.approx(1e6)
    for text in ("lin 5 1e5 1e14", "dec 5 1e14 1e5", "dec 5 1e5", "dec five 1e5 1e14"):
        with pytest.raises(BenchError):
            bench.decade_sweep(text)


# spectra

def test_spectra_file_holds_l_of_each_part(tmp_path):
    noise = bench.loop_model()[1]
    frequency = numpy.array([1e4, 1e5])
    parts = {"ring": numpy.array([2e-10, 2e-12]), "r1": numpy.array([2e-12, 2e-14])}
    path = tmp_path / "phase_noise.csv"
    bench.write_spectra(path, frequency, parts, parts["ring"] + parts["r1"], noise)
    rows = list(csv.DictReader(path.open()))
    assert list(rows[0]) == ["offset_hz", "ring_dbc_hz", "r1_dbc_hz", "total_dbc_hz"]
    assert float(rows[0]["ring_dbc_hz"]) == pytest.approx(-100.0)
    assert float(rows[1]["r1_dbc_hz"]) == pytest.approx(-140.0)


# flicker study

CARDS = """** kit cards
.model nmos_rvt bsimcmg_va type = 1
+version = 107 bulkmod = 1
************************************************************
*                          noise                           *
************************************************************
.model pmos_rvt bsimcmg_va type = -1
+version = 107 bulkmod = 1
"""


def test_scaled_cards_set_each_flicker_parameter_on_each_card():
    text = bench.scaled_cards(CARDS, 10)
    assert text.count("+noia = 6.25e+40 noib = 3.125e+25 noic = 8.75e+08") == 2
    lines = text.splitlines()
    for model in ("nmos_rvt", "pmos_rvt"):
        index = next(number for number, line in enumerate(lines) if line.startswith(f".model {model}"))
        assert lines[index + 1].startswith("+noia")
        assert lines[index + 2].startswith("+version")
    assert text.startswith("** kit cards\n")
    assert bench.scaled_cards(CARDS, 0.5).count("noia = 3.125e+39") == 2


def test_scaled_cards_refuse_cards_that_set_their_own():
    with pytest.raises(BenchError, match="pmos_rvt"):
        bench.scaled_cards(CARDS + "+NOIA = 1e40\n", 10)
    with pytest.raises(BenchError):
        bench.scaled_cards("** no cards\n", 10)


def test_model_file_of_a_header(tmp_path):
    assert bench.model_file("* ss\n.include /kit/models/7nm_SS.pm\n.temp 125\n") == Path("/kit/models/7nm_SS.pm")
    with pytest.raises(BenchError):
        bench.model_file("* ss\n.temp 125\n")
    with pytest.raises(BenchError):
        bench.model_file(".include a.pm\n.include b.pm\n")


def test_flicker_header_includes_the_scaled_copy(tmp_path):
    cards = tmp_path / "kit" / "7nm_SS.pm"
    cards.parent.mkdir()
    cards.write_text(CARDS)
    header = tmp_path / "header.spice"
    header.write_text(f"* ss\n.include {cards}\n.temp 125\n")
    path = bench.flicker_header({"dir": tmp_path / "run", "header": str(header)}, 10)
    scaled = bench.model_file(path.read_text())
    assert scaled != cards and scaled.parent == tmp_path / "run" / "flicker"
    assert "noia = 6.25e+40" in scaled.read_text()
    assert cards.read_text() == CARDS
    assert ".temp 125" in path.read_text()


def test_flicker_scale_from_the_configuration(monkeypatch):
    monkeypatch.setenv("DUFFEL_FLICKER", "10")
    assert bench.flicker_scale() == 10
    monkeypatch.setenv("DUFFEL_FLICKER", "1")
    assert bench.flicker_scale() == 1
    for text in ("0", "-10", "ten", ""):
        monkeypatch.setenv("DUFFEL_FLICKER", text)
        with pytest.raises(BenchError):
            bench.flicker_scale()
    monkeypatch.delenv("DUFFEL_FLICKER")
    with pytest.raises(BenchError):
        bench.flicker_scale()


def test_models_used_by_a_netlist():
    assert bench.models_used(RING) == ["nmos_slvt", "pmos_slvt"]
    with pytest.raises(BenchError):
        bench.models_used(".subckt empty a\nR1 a 0 1\n.ends\n")


def test_check_devices_load_each_model_from_its_rail():
    text = bench.check_devices(["nmos_rvt", "pmos_slvt"])
    assert "Nnmos_rvt drain_nmos_rvt gate_n 0 0 nmos_rvt" in text
    assert "Rload_nmos_rvt vdd drain_nmos_rvt" in text
    assert "Npmos_slvt drain_pmos_slvt gate_p vdd vdd pmos_slvt" in text
    assert "Rload_pmos_slvt drain_pmos_slvt 0" in text
    assert text.count("noise v(drain_") == 2 and "wrdata flicker_pmos_slvt.txt all" in text
    with pytest.raises(BenchError):
        bench.check_devices(["resistor"])


def test_flicker_ratios_follow_the_scale():
    print("tenfold power passes; a card left as it was, or a pmos default other than assumed, fails")
    plain = {"nmos_rvt": 2e-16, "pmos_rvt": 1e-16}
    ratios = bench.flicker_ratios(plain, {"nmos_rvt": 2e-15, "pmos_rvt": 1.01e-15}, 10)
    assert ratios == pytest.approx({"nmos_rvt": 10, "pmos_rvt": 10.1})
    with pytest.raises(BenchError, match="pmos_rvt"):
        bench.flicker_ratios(plain, {"nmos_rvt": 2e-15, "pmos_rvt": 1e-16}, 10)
    with pytest.raises(BenchError, match="nmos_rvt"):
        bench.flicker_ratios(plain, {"nmos_rvt": 2e-16 * 1.01, "pmos_rvt": 1e-15}, 10)
    with pytest.raises(BenchError):
        bench.flicker_ratios(plain, {"nmos_rvt": 2e-15}, 10)
    with pytest.raises(BenchError):
        bench.flicker_ratios({"nmos_rvt": 0.0}, {"nmos_rvt": 0.0}, 10)


def test_device_flicker_reads_each_check(tmp_path):
    for model, flicker in (("nmos_rvt", 3e-16), ("pmos_rvt", 5e-16)):
        wave = noise_wave({f"n{model}": (1e-18, flicker), f"rload_{model}": (2e-18, 0.0)})
        write_wave(tmp_path / f"flicker_{model}.txt", {"frequency": wave.pop("frequency"), **wave})
    found = bench.device_flicker(tmp_path, ["nmos_rvt", "pmos_rvt"])
    assert found == pytest.approx({"nmos_rvt": 3e-16, "pmos_rvt": 5e-16}, rel=1e-6)
    with pytest.raises(BenchError):
        bench.device_flicker(tmp_path, ["nmos_slvt"])
