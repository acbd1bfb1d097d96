"""PFD and pump bench measurements"""

import math
import sys
from pathlib import Path

import numpy
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pfd_cp  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

VDD = 0.7
ICP = 22.5e-6


def edge(time_axis, start, rise=20e-12):
    """A 0 to VDD ramp starting at a given time."""
    return numpy.clip((time_axis - start) / rise, 0.0, 1.0) * VDD


def cycles_wave(skews, charges, first=pfd_cp.FIRST_EDGE, warm=True):
    """A waveform set whose cycle k has input skew skews[k] and carries charges[k] in one pulse."""
    time_axis = numpy.arange(0.0, first + len(skews) * pfd_cp.PERIOD, 1e-12)
    reference = numpy.zeros_like(time_axis)
    feedback = numpy.zeros_like(time_axis)
    current = numpy.zeros_like(time_axis)
    starts = ([pfd_cp.WARM_EDGE] if warm else []) + [first + k * pfd_cp.PERIOD for k in range(len(skews))]
    shifts = ([0.0] if warm else []) + list(skews)
    for start, shift in zip(starts, shifts):
        window = (time_axis >= start - pfd_cp.PERIOD / 4) & (time_axis < start + pfd_cp.PERIOD / 2)
        reference = numpy.where(window, edge(time_axis, start - 10e-12), reference)
        feedback = numpy.where(window, edge(time_axis, start + shift - 10e-12), feedback)
    for k, charge in enumerate(charges):
        centre = first + k * pfd_cp.PERIOD + 50e-12
        pulse = (time_axis >= centre) & (time_axis < centre + 100e-12)
        current[pulse] = charge / 100e-12
    return {"time": time_axis, "i(Vmeter)": current, "v(ref_d)": reference, "v(clk_div)": feedback}


# mismatch netlist
CELLS = """* cells
.subckt pfd a y vdd vss
Np y a vdd vdd pmos_rvt nfin=2 l=20n $ inverter
Nn y a vss vss nmos_rvt nfin=32 l=40n
.ends pfd
.subckt charge_pump a y vdd vss
Nsink y a vss vss nmos_rvt nfin=4
+ l=40n $ continued
.ends charge_pump
.subckt cp_buffer a y vdd vss
Nb y a vss vss nmos_rvt nfin=8 l=40n
.ends cp_buffer
.subckt bias en iref vdd vss
Nref iref iref vss vss nmos_rvt nfin=512 l=80n
.ends bias
.subckt loop_filter a y vdd vss
Nf y a vss vss nmos_rvt nfin=8 l=20n
.ends loop_filter
"""


def offsets(text):
    return [float(line.split("delvtrand=")[1].split()[0]) for line in text.splitlines() if "delvtrand=" in line]


def test_sigma_matches_the_stated_rule():
    assert pfd_cp.sigma_vth(32, 40e-9) == pytest.approx(4.0e-3, rel=0.01)
    assert pfd_cp.sigma_vth(1, 20e-9) == pytest.approx(32.0e-3, rel=0.01)


def test_sigma_rejects_zero_size():
    with pytest.raises(BenchError):
        pfd_cp.sigma_vth(0, 20e-9)


def test_spice_value_reads_suffixes_and_rejects_garbage():
    assert spice.spice_value("40n") == pytest.approx(40e-9)
    assert spice.spice_value("2e-8") == pytest.approx(2e-8)
    with pytest.raises(BenchError):
        spice.spice_value("forty")


def test_mismatch_touches_only_the_listed_cells_and_keeps_comments():
    text = pfd_cp.mismatch_netlist(CELLS, 3)
    assert len(offsets(text)) == 5
    filter_line = [line for line in text.splitlines() if line.startswith("Nf")][0]
    assert "delvtrand" not in filter_line
    assert "$ inverter" in text and "$ continued" in text


def test_mismatch_is_fixed_per_seed_and_differs_between_seeds():
    assert pfd_cp.mismatch_netlist(CELLS, 3) == pfd_cp.mismatch_netlist(CELLS, 3)
    assert offsets(pfd_cp.mismatch_netlist(CELLS, 3)) != offsets(pfd_cp.mismatch_netlist(CELLS, 4))


def test_mismatch_spread_follows_device_size():
    small = "\n".join(f"Ns{k} d g s b nmos_rvt nfin=1 l=20n" for k in range(400))
    large = "\n".join(f"Nl{k} d g s b nmos_rvt nfin=32 l=40n" for k in range(400))
    text = f".subckt pfd a vdd vss\n{small}\n{large}\n.ends pfd\n"
    values = numpy.array(offsets(pfd_cp.mismatch_netlist(text, 7, cells=("pfd",))))
    assert numpy.std(values[:400]) == pytest.approx(32e-3, rel=0.15)
    assert numpy.std(values[400:]) == pytest.approx(4e-3, rel=0.15)


def test_mismatch_rejects_a_missing_cell_or_size():
    with pytest.raises(BenchError):
        pfd_cp.mismatch_netlist(CELLS.replace("cp_buffer", "other"), 1)
    with pytest.raises(BenchError):
        pfd_cp.mismatch_netlist(CELLS.replace("subckt bias", "subckt other"), 1)
    with pytest.raises(BenchError):
        pfd_cp.mismatch_netlist(CELLS.replace("nfin=2 l=20n", "nfin=2"), 1)


def test_per_cell_draw_gives_each_cell_its_own_generator():
    text = pfd_cp.mismatch_netlist(CELLS, 1000, per_cell=True)
    firsts = {}
    current = None
    for line in text.splitlines():
        if line.startswith(".subckt"):
            current = line.split()[1]
        elif "delvtrand=" in line and current not in firsts:
            firsts[current] = float(line.split("delvtrand=")[1].split()[0])
    sizes = {"pfd": (2, 20e-9), "charge_pump": (4, 40e-9), "cp_buffer": (8, 40e-9), "bias": (512, 80e-9)}
    for k, cell in enumerate(pfd_cp.MISMATCH_CELLS):
        expected = numpy.random.default_rng(1000 + k).normal() * pfd_cp.sigma_vth(*sizes[cell])
        assert firsts[cell] == pytest.approx(expected, rel=1e-6)


def test_per_cell_draw_keeps_a_cell_s_draw_when_another_cell_grows():
    grown = CELLS.replace("Nn y a vss vss nmos_rvt nfin=32 l=40n",
                          "Nn y a vss vss nmos_rvt nfin=32 l=40n\nNn2 y a vss vss nmos_rvt nfin=32 l=40n")
    first = offsets(pfd_cp.mismatch_netlist(CELLS, 1000, per_cell=True))
    second = offsets(pfd_cp.mismatch_netlist(grown, 1000, per_cell=True))
    assert second[3:] == first[2:]
    assert offsets(pfd_cp.mismatch_netlist(grown, 1000))[3:] != first[2:]


# held skews
def test_held_repeats_each_trial_skew():
    assert pfd_cp.held([-6e-12, 6e-12], 3) == [-6e-12] * 3 + [6e-12] * 3
    assert pfd_cp.held([1e-12], 1) == [1e-12]
    with pytest.raises(BenchError):
        pfd_cp.held([1e-12], 0)


def test_settled_takes_the_mean_of_the_last_cycles_of_each_trial():
    points = [(-6e-12, 9e-17), (-6e-12, 3e-17), (-6e-12, 2e-17), (-6e-12, 4e-17),
              (6e-12, -1e-17), (6e-12, -5e-17), (6e-12, -6e-17), (6e-12, -4e-17)]
    out = pfd_cp.settled(points, 4, 3)
    assert out[0] == pytest.approx((-6e-12, 3e-17))
    assert out[1] == pytest.approx((6e-12, -5e-17))
    last = pfd_cp.settled(points, 4, 1)
    assert last[0] == pytest.approx((-6e-12, 4e-17)) and last[1] == pytest.approx((6e-12, -4e-17))


def test_settled_rejects_broken_holds():
    points = [(0.0, 1e-17)] * 4
    with pytest.raises(BenchError):
        pfd_cp.settled(points[:3], 2, 1)
    with pytest.raises(BenchError):
        pfd_cp.settled(points, 2, 3)
    with pytest.raises(BenchError):
        pfd_cp.settled([], 2, 1)
    with pytest.raises(BenchError):
        pfd_cp.settled([(0.0, 1e-17), (1e-12, 1e-17)], 2, 2)


# pump code and fixed case
def test_params_carry_the_bench_s_code(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    default = pfd_cp.Bench({"netlist": netlist, "dir": tmp_path}, seeds=()).params(0.35, [0.0], 3e-3, "100p")
    case = pfd_cp.Bench({"netlist": netlist, "dir": tmp_path}, seeds=(), code=15).params(0.35, [0.0], 3e-3, "100p")
    assert [default[f"icp{bit}"] for bit in range(6)] == [0, 1, 0, 0, 1, 0]
    assert [case[f"icp{bit}"] for bit in range(6)] == [1, 1, 1, 1, 0, 0]


def test_charge_deck_reads_every_code_bit():
    lines = [line for line in (spice.ROOT / pfd_cp.DECK).read_text().splitlines() if line.lower().startswith("vicp")]
    assert lines == [f"Vicp{bit} icp{bit} 0 {{icp{bit}*vdd}}" for bit in range(6)]


def test_case_bench_draws_its_own_cells_at_its_case(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    bench = pfd_cp.case_bench({"netlist": netlist, "dir": tmp_path}, pfd_cp.CASES["ss"])
    assert (bench.temperature, bench.passives, bench.code, bench.hold, bench.tail) == (-40.0, {}, 15, 4, 3)
    assert bench.netlists["case"] == pfd_cp.mismatch_netlist(CELLS, 1000, per_cell=True)
    assert bench.reltol == pfd_cp.GAIN_RELTOL


def test_passives_case_takes_the_bench_s_seed_2_at_its_passives(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    bench = pfd_cp.case_bench({"netlist": netlist, "dir": tmp_path}, pfd_cp.CASES["ff"])
    assert (bench.temperature, bench.passives, bench.code, bench.hold, bench.tail) == (
        None, {"rscale": 1.2, "cscale": 1.2}, 13, 4, 3)
    assert bench.netlists["case"] == pfd_cp.mismatch_netlist(CELLS, 2)
    assert bench.netlists["case"] != pfd_cp.mismatch_netlist(CELLS, 2, per_cell=True)


def test_case_folder_header_carries_the_case_s_temperature_and_passives(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ff\n.include models\n.temp -40\n.param vdd=0.735\n.param rscale=0.8\n.param cscale=0.8\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELLS)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(spice, "OSDI", header)
    env = {"netlist": netlist, "dir": tmp_path / "runs"}
    folder = pfd_cp.case_bench(env, pfd_cp.CASES["ff"]).folder("run")
    lines = (folder / "header.spice").read_text().splitlines()
    assert lines[2:] == [".temp -40", ".param vdd=0.735", ".param rscale=1.2", ".param cscale=1.2"]
    folder = pfd_cp.case_bench(env, pfd_cp.CASES["ss"]).folder("run")
    lines = (folder / "header.spice").read_text().splitlines()
    assert lines[2:] == [".temp -40", ".param vdd=0.735", ".param rscale=0.8", ".param cscale=0.8"]


def test_header_with_rewrites_only_the_named_parameters(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 25\n.param vdd=0.7\n.PARAM rscale = 1.0\n.param cscale=1.0\n")
    spice.header_with(tmp_path, {"rscale": 1.2})
    assert (tmp_path / "header.spice").read_text().splitlines() == [
        ".temp 25", ".param vdd=0.7", ".param rscale=1.2", ".param cscale=1.0"]


def test_header_with_rejects_a_missing_or_repeated_parameter(tmp_path):
    (tmp_path / "header.spice").write_text(".temp 25\n.param rscale=1.0\n.param rscale=1.0\n")
    with pytest.raises(BenchError):
        spice.header_with(tmp_path, {"cscale": 1.2})
    with pytest.raises(BenchError):
        spice.header_with(tmp_path, {"rscale": 1.2})


# charge per cycle
def test_cycle_charges_reads_skew_and_charge_of_each_cycle():
    wave = cycles_wave([-5e-12, 7e-12], [0.3e-15, -0.2e-15])
    points = pfd_cp.cycle_charges(wave, VDD, range(2))
    assert points[0][0] == pytest.approx(-5e-12, abs=0.05e-12)
    assert points[1][0] == pytest.approx(7e-12, abs=0.05e-12)
    assert points[0][1] == pytest.approx(0.3e-15, rel=0.02)
    assert points[1][1] == pytest.approx(-0.2e-15, rel=0.02)


def test_cycle_charges_skips_the_warm_up_edges():
    wave = cycles_wave([3e-12], [0.1e-15])
    wave["i(Vmeter)"][wave["time"] < 0.3e-9] = 1e-3
    skew, charge = pfd_cp.cycle_charges(wave, VDD, [0])[0]
    assert skew == pytest.approx(3e-12, abs=0.05e-12)
    assert charge == pytest.approx(0.1e-15, rel=0.02)


def test_cycle_charges_rejects_missing_cycles_and_vectors():
    wave = cycles_wave([0.0], [0.0])
    with pytest.raises(BenchError):
        pfd_cp.cycle_charges(wave, VDD, range(2))
    del wave["i(Vmeter)"]
    with pytest.raises(BenchError):
        pfd_cp.cycle_charges(wave, VDD, range(1))


# offset search
def line_pump(offset, current=ICP):
    """Charge of an ideal pump: up (positive skew) pulls charge out of the filter."""
    return lambda skews: [(skew, -current * (skew - offset)) for skew in skews]


def test_secant_zero_of_a_line():
    assert pfd_cp.secant_zero((-6e-12, 0.2e-15), (6e-12, -0.1e-15)) == pytest.approx(2e-12)


def test_secant_rejects_a_swapped_pump_and_a_flat_line():
    with pytest.raises(BenchError):
        pfd_cp.secant_zero((-6e-12, -0.2e-15), (6e-12, 0.1e-15))
    with pytest.raises(BenchError):
        pfd_cp.secant_zero((-6e-12, 0.1e-15), (6e-12, 0.1e-15))


@pytest.mark.parametrize("offset", [3.7e-12, -8.2e-12, 21e-12])
def test_offset_search_finds_the_zero_in_both_directions(offset):
    runs = []

    def evaluate(skews):
        runs.append(skews)
        return line_pump(offset)(skews)

    assert pfd_cp.offset_search(evaluate, 0.0) == pytest.approx(offset, abs=1e-15)
    assert len(runs) == (1 if abs(offset) < pfd_cp.HALF_BRACKET else 2)


def test_offset_search_gives_up_without_a_sign_change():
    with pytest.raises(BenchError):
        pfd_cp.offset_search(lambda skews: [(skew, 1e-16) for skew in skews], 0.0)


def test_bracketed_zero_needs_a_sign_change():
    assert pfd_cp.bracketed_zero([(-1e-12, 1e-17), (1e-12, 2e-17)]) is None
    assert pfd_cp.bracketed_zero([(1e-12, -1e-17), (-1e-12, 1e-17)]) == pytest.approx(0.0, abs=1e-18)


# gain error and pump current
def test_gain_error_of_an_ideal_pump_is_zero():
    points = line_pump(2e-12)([2e-12 + k * 5e-12 for k in range(-4, 5)])
    assert pfd_cp.incremental_gain_error(points, ICP) == pytest.approx(0.0, abs=1e-9)


def test_gain_error_sees_a_dead_zone():
    def dead(skew):
        return 0.0 if abs(skew) < 5e-12 else -ICP * (skew - math.copysign(5e-12, skew))

    points = [(skew, dead(skew)) for skew in numpy.arange(-20e-12, 21e-12, 5e-12)]
    assert pfd_cp.incremental_gain_error(points, ICP) == pytest.approx(100.0, rel=0.01)


def test_gain_error_takes_the_worst_step_in_either_order():
    skews = [k * 5e-12 for k in range(-2, 3)]
    slopes = [ICP * 1.05, ICP, ICP, ICP * 0.8]
    charges = [0.0]
    for slope in slopes:
        charges.append(charges[-1] - slope * 5e-12)
    points = list(zip(skews, charges))
    assert pfd_cp.incremental_gain_error(points, ICP) == pytest.approx(20.0, rel=1e-6)
    assert pfd_cp.incremental_gain_error(points[::-1], ICP) == pytest.approx(20.0, rel=1e-6)


def test_gain_error_rejects_bad_input():
    with pytest.raises(BenchError):
        pfd_cp.incremental_gain_error([(0.0, 0.0)], ICP)
    with pytest.raises(BenchError):
        pfd_cp.incremental_gain_error([(0.0, 0.0), (1e-12, -1e-17)], 0.0)


def test_pump_current_is_the_mean_of_source_and_sink():
    skews = [-100e-12, -60e-12, 60e-12, 100e-12]
    points = [(s, -(20e-6 if s < 0 else 24e-6) * s) for s in skews]
    current, source, sink = pfd_cp.pump_current(points, 0.0)
    assert source == pytest.approx(20e-6) and sink == pytest.approx(24e-6)
    assert current == pytest.approx(22e-6)


def test_pump_current_rejects_a_swapped_pump_and_too_few_points():
    skews = [-100e-12, -60e-12, 60e-12, 100e-12]
    with pytest.raises(BenchError):
        pfd_cp.pump_current([(s, ICP * s) for s in skews], 0.0)
    with pytest.raises(BenchError):
        pfd_cp.pump_current([(s, -ICP * s) for s in skews[1:]], 0.0)


# reset width
def pulse(time_axis, start, stop):
    return numpy.where((time_axis >= start) & (time_axis < stop), VDD, 0.0)


def test_reset_width_is_the_overlap_of_the_two_pulses():
    time_axis = numpy.arange(0.0, 3e-9, 0.5e-12)
    up = pulse(time_axis, 1.010e-9, 1.040e-9)
    down = pulse(time_axis, 1.015e-9, 1.041e-9)
    wave = {"time": time_axis, "v(up)": up, "v(upb)": VDD - up, "v(dn)": down, "v(dnb)": VDD - down}
    assert pfd_cp.reset_width(wave, 1.0e-9) == pytest.approx(25e-12, abs=1e-12)
    swapped = dict(wave, **{"v(up)": down, "v(upb)": VDD - down, "v(dn)": up, "v(dnb)": VDD - up})
    assert pfd_cp.reset_width(swapped, 1.0e-9) == pytest.approx(25e-12, abs=1e-12)


def test_reset_width_rejects_a_missing_pulse():
    time_axis = numpy.arange(0.0, 3e-9, 0.5e-12)
    up = pulse(time_axis, 1.010e-9, 1.040e-9)
    wave = {"time": time_axis, "v(up)": up, "v(upb)": VDD - up,
            "v(dn)": numpy.zeros_like(time_axis), "v(dnb)": numpy.full_like(time_axis, VDD)}
    with pytest.raises(BenchError):
        pfd_cp.reset_width(wave, 1.0e-9)
    del wave["v(dnb)"]
    with pytest.raises(BenchError):
        pfd_cp.reset_width(wave, 1.0e-9)


def test_cycle_charges_rejects_a_missing_feedback_edge():
    wave = cycles_wave([0.0, 0.0], [0.0, 0.0])
    late = wave["time"] > pfd_cp.FIRST_EDGE + pfd_cp.PERIOD - 0.5e-9
    wave["v(clk_div)"] = numpy.where(late, 0.0, wave["v(clk_div)"])
    with pytest.raises(BenchError):
        pfd_cp.cycle_charges(wave, VDD, range(2))


def test_nearest_sample_snaps_to_a_simulated_point():
    time_axis = numpy.array([0.0, 1e-12, 3e-12, 7e-12])
    assert pfd_cp.nearest_sample(time_axis, 2.2e-12) == 3e-12
    assert pfd_cp.nearest_sample(time_axis, 1.9e-12) == 1e-12


def test_cycle_charges_ignores_alternating_solver_ringing():
    wave = cycles_wave([0.0, 0.0], [0.2e-15, 0.2e-15])
    ringing = numpy.where(numpy.arange(wave["time"].size) % 2 == 0, 5e-6, -5e-6)
    wave["i(Vmeter)"] = wave["i(Vmeter)"] + ringing
    for skew, charge in pfd_cp.cycle_charges(wave, VDD, range(2)):
        assert charge == pytest.approx(0.2e-15, abs=0.01e-15)


# slope step
def test_bracket_slope_is_the_slope_across_the_sign_change():
    points = [(-6e-12, 0.2e-15), (6e-12, -0.1e-15), (20e-12, -0.5e-15)]
    assert pfd_cp.bracket_slope(points) == pytest.approx(-0.3e-15 / 12e-12)
    assert pfd_cp.bracket_slope(points[::-1]) == pytest.approx(-0.3e-15 / 12e-12)
    assert pfd_cp.bracket_slope([(-6e-12, 0.2e-15), (6e-12, 0.1e-15)]) is None


@pytest.mark.parametrize("offset", [-1.5e-12, 1.5e-12])
def test_slope_zero_of_a_line_lands_on_the_offset_from_either_side(offset):
    point = line_pump(offset)([0.0])[0]
    assert pfd_cp.slope_zero(point, -ICP) == pytest.approx(offset, abs=1e-16)
    assert pfd_cp.slope_zero(point, -2 * ICP) == pytest.approx(offset / 2, abs=1e-16)


def test_slope_zero_rejects_a_rising_or_missing_slope():
    for slope in (ICP, 0.0, None, math.nan):
        with pytest.raises(BenchError):
            pfd_cp.slope_zero((0.0, 1e-17), slope)


class LinePumpBench(pfd_cp.Bench):
    """A bench whose runs return an ideal pump's charges, with a different offset at each Vc."""

    def __init__(self, zeros):
        self.slopes = {}
        self.zeros = zeros
        self.runs = []

    def run(self, seed, vc, skews, reltol=None, step=None):
        self.runs.append(len(skews))
        return None, line_pump(self.zeros[vc])(skews)


def test_offset_follows_near_points_in_one_cycle_and_brackets_far_ones():
    bench = LinePumpBench({0.25: 1e-12, 0.30: 2e-12, 0.35: 9e-12})
    assert bench.offset(0, 0.25, 0.0) == pytest.approx(1e-12, abs=1e-16)
    assert bench.offset(0, 0.30, 1e-12) == pytest.approx(2e-12, abs=1e-16)
    assert bench.runs == [2, 1]
    assert bench.offset(0, 0.35, 2e-12) == pytest.approx(9e-12, abs=1e-16)
    assert bench.runs == [2, 1, 1, 2]


# operating point
def test_operating_deck_replaces_the_transient_with_an_operating_point():
    text = "title\nR1 a 0 1k\n.tran 1p 1n\n.control\nrun\n.endc\n.end\n"
    deck = pfd_cp.operating_deck(text)
    assert deck.startswith("title\nR1 a 0 1k\n")
    assert ".tran" not in deck and "\nop\nprint all\n" in deck
    with pytest.raises(BenchError):
        pfd_cp.operating_deck("title\nR1 a 0 1k\n.end\n")


def test_nodeset_lines_keep_node_voltages_only():
    values = {"vc": 0.35, "xpump.source_1": 0.64, "vdd": 0.7, "vdd#branch": -1e-5, "n.xpump.n1#d": 0.2}
    text = pfd_cp.nodeset_lines(values)
    assert ".nodeset v(vc)=0.35" in text and ".nodeset v(xpump.source_1)=0.64" in text
    assert "vdd" not in text and "#" not in text.split("\n", 1)[1]
    with pytest.raises(BenchError):
        pfd_cp.nodeset_lines({"vdd#branch": -1e-5})


def test_sweep_starts_each_search_on_the_line_through_the_last_two_offsets():
    zeros = dict(zip(pfd_cp.VC_POINTS, (1e-12, 1.8e-12, 2.6e-12, 3.4e-12, 7e-12)))
    bench = LinePumpBench(zeros)
    centres = []
    offset = bench.offset
    bench.offset = lambda seed, vc, centre: centres.append(centre) or offset(seed, vc, centre)
    out = bench.sweep(0)
    assert [out[vc] for vc in pfd_cp.VC_POINTS] == pytest.approx(list(zeros.values()), abs=1e-16)
    assert centres == pytest.approx([0.0, 1e-12, 2.6e-12, 3.4e-12, 4.2e-12], abs=1e-16)
    assert bench.runs == [2, 1, 1, 1, 1, 2]
