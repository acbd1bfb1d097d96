"""DTC bench measurements"""

import csv
import re
import sys
from pathlib import Path

import numpy
import pytest

import signals

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import core  # noqa: E402
import dtc  # noqa: E402
import spice  # noqa: E402
from spice import BenchError  # noqa: E402

VDD = 0.7
PERIOD = 4e-9
RAMP = 20e-12
STEP = 1e-12


def ramps(time, changes, start):
    """A waveform with RAMP edges."""
    return signals.ramps(time, changes, start, RAMP)


def reference(cycles, start=1e-9):
    """Time axis and a 250 MHz ref_clk, 50% duty, with its rising 50% points."""
    time = numpy.arange(0, start + (cycles + 0.5) * PERIOD, STEP)
    rises = start + PERIOD * numpy.arange(cycles + 1)
    changes = []
    for rise in rises:
        changes += [(rise, VDD), (rise + PERIOD / 2, 0.0)]
    return time, ramps(time, changes, 0.0), rises


def delayed(time, rises, rise_delays, fall_delays):
    """ref_d with the given rise and fall delays after each ref_clk edge."""
    changes = []
    for rise, up, down in zip(rises, rise_delays, fall_delays):
        changes += [(rise + up, VDD), (rise + PERIOD / 2 + down, 0.0)]
    return ramps(time, changes, 0.0)


# code sources

def pwl_points(text, bit):
    """(time, level at the pin) pairs of one bit's source, which drives an inverter."""
    match = re.search(rf"^Vcode{bit} code_source{bit} 0 pwl\(([^)]*)\)", text, re.MULTILINE)
    assert match, f"no source for bit {bit}"
    numbers = [float(value) for value in match.group(1).split()]
    return [(time, pytest.approx(VDD - volts)) for time, volts in zip(numbers[::2], numbers[1::2])]


def test_code_sources_bits_and_edges():
    text = dtc.code_sources([(0.0, 0), (1e-9, 255), (2e-9, 128)], VDD)
    # bit 7 rises at 1 ns with a 20 ps edge and stays high
    assert pwl_points(text, 7) == [(0.0, 0.0), (1e-9, 0.0), (1.02e-9, VDD)]
    # bit 0 rises at 1 ns and falls at 2 ns
    assert pwl_points(text, 0) == [(0.0, 0.0), (1e-9, 0.0), (1.02e-9, VDD),
                                   (2e-9, VDD), (2.02e-9, 0.0)]
    for bit in range(8):
        assert f"Ndrive{bit}_p code{bit} code_source{bit} vdd vdd pmos_rvt" in text
        assert f"Ndrive{bit}_n code{bit} code_source{bit} 0 0 nmos_rvt" in text
        assert f"Croute_code{bit} code{bit} 0 {{1f*cscale}}" in text


def test_code_sources_initial_code_sets_levels():
    text = dtc.code_sources([(0.0, 0b10100101)], VDD)
    levels = [pwl_points(text, bit)[0][1] for bit in range(8)]
    assert levels == [VDD, 0, VDD, 0, 0, VDD, 0, VDD]


@pytest.mark.parametrize("schedule", [
    [],
    [(1e-9, 0)],                       # does not start at time 0
    [(0.0, 0), (1e-9, 256)],           # code out of range
    [(0.0, -1)],
    [(0.0, 0), (1e-9, 1), (1.01e-9, 2)],  # faster than one edge
])
def test_code_sources_refuses_bad_schedules(schedule):
    with pytest.raises(BenchError):
        dtc.code_sources(schedule, VDD)


# sweep runs

def test_copies_text_one_copy_a_code_with_its_state():
    text = dtc.copies_text([0, 255], VDD, "rise")
    assert "Xdtc_0 ref_clk_0 code0_0" in text and "ref_d_0 vdd_dtc 0 dtc" in text
    assert "Rref_1 ref_source ref_clk_1 200" in text
    assert "Nload_p_1 ref_n_1 ref_d_1 vdd vdd pmos_rvt nfin=6" in text
    assert "Vcode7_1 code_source7_1 0 pwl(0 0)" in text  # bit 7 of 255 high, source inverted
    assert "Vcode7_0 code_source7_0 0 pwl(0 0.7)" in text
    sets = [line for line in text.splitlines() if line.startswith(".ic ")]
    assert len(sets) == 2
    # ref_clk low before a rising edge: stage 1 high, stage 2 low, ref_d low
    assert "v(xdtc_0.stage1)=0.7" in sets[0] and "v(xdtc_0.stage2)=0" in sets[0]
    assert "v(ref_d_0)=0 " in sets[0] + " "
    # code 255 selects every bank: select lines low, bit 7's slow inverter high
    assert "v(xdtc_1.select0)=0" in sets[1] and "v(xdtc_1.code7_slow)=0.7" in sets[1]
    assert "v(xdtc_0.select0)=0.7" in sets[0] and "v(xdtc_0.code7_slow)=0" in sets[0]
    assert text.splitlines()[-1] == ".save v(ref_clk_0) v(ref_d_0) v(ref_clk_1) v(ref_d_1)"


def test_copies_text_inverts_the_state_before_a_falling_edge():
    text = dtc.copies_text([3], VDD, "fall")
    state = [line for line in text.splitlines() if line.startswith(".ic ")][0]
    assert "v(xdtc_0.stage1)=0 " in state and "v(ref_d_0)=0.7" in state
    assert "v(ref_clk_0)=0.7" in state and "v(ref_n_0)=0 " in state


@pytest.mark.parametrize("codes, edge", [([], "rise"), ([256], "rise"), ([-1], "rise"),
                                         ([3], "sideways")])
def test_copies_text_refuses_bad_input(codes, edge):
    with pytest.raises(BenchError):
        dtc.copies_text(codes, VDD, edge)


def test_record_length_covers_the_slowest_code():
    assert dtc.record_length([0, 255], "rise") > 255 * 2.2e-12 + 100e-12
    fitted = dtc.record_length([248, 255], "rise", line=(90e-12, 1.9e-12))
    assert fitted == pytest.approx(600e-12 + 20e-12 + 90e-12 + 255 * 1.9e-12 + 40e-12)
    assert dtc.record_length([0, 255], "fall") < 1.1e-9
    with pytest.raises(BenchError):
        dtc.record_length([255], "rise", line=(90e-12, -1.9e-12))


def test_at_temperature_changes_only_the_temperature():
    header = "* ss\n.include models\n.temp -40\n.param vdd=0.665\n"
    assert dtc.at_temperature(header, 105) == "* ss\n.include models\n.temp 105\n.param vdd=0.665\n"
    with pytest.raises(BenchError):
        dtc.at_temperature("* no temperature\n", 40)
    with pytest.raises(BenchError):
        dtc.at_temperature(".temp 25\n.temp 40\n", 40)


def fake_runs(monkeypatch, step=1.9e-12, intrinsic=90e-12):
    """Replace ngspice by a straight delay line; records each run's arguments."""
    calls = []

    def run_copies(base, name, codes, vdd, edge, temperature=None, line=None):
        calls.append({"name": name, "codes": list(codes), "temperature": temperature, "line": line})
        return intrinsic + step * numpy.array(codes)
    monkeypatch.setattr(dtc, "run_copies", run_copies)
    return calls


def test_table_returns_every_code_in_order(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch)
    rows = dtc.table({"vdd": VDD}, tmp_path, temperature=105)
    assert [code for code, _ in rows] == list(range(256))
    assert rows[200][1] == pytest.approx(90e-12 + 200 * 1.9e-12)
    assert len(calls) == 256 // dtc.COPIES
    assert all(call["temperature"] == 105 and call["name"].endswith("_t105") for call in calls)
    # the end runs go first, and their line sets the others' records
    assert calls[0]["codes"][0] == 0 and calls[1]["codes"][-1] == 255
    assert calls[0]["line"] is None and calls[1]["line"] is None
    intrinsic, step = calls[2]["line"]
    assert intrinsic == pytest.approx(90e-12) and step == pytest.approx(1.9e-12)


def test_table_of_a_few_codes_at_the_corner_temperature(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch)
    rows = dtc.table({"vdd": VDD}, tmp_path, codes=[128, 0, 255])
    assert [code for code, _ in rows] == [0, 128, 255]
    assert len(calls) == 1 and calls[0]["temperature"] is None
    assert calls[0]["name"] == "rise_0-255"


@pytest.mark.parametrize("codes", [[], [3, 3], [256], [-1]])
def test_table_refuses_bad_codes(monkeypatch, tmp_path, codes):
    fake_runs(monkeypatch)
    with pytest.raises(BenchError):
        dtc.table({"vdd": VDD}, tmp_path, codes=codes)


def copy_waves(delays, edge="rise", step=STEP):
    """Waveforms of a sweep run: each copy's ref_clk moves at 20 ps, its ref_d after a delay."""
    time = numpy.arange(0, 0.8e-9, step)
    low, high = (0.0, VDD) if edge == "rise" else (VDD, 0.0)
    waves = {"time": time}
    for copy, delay in enumerate(delays):
        waves[f"ref_clk_{copy}"] = ramps(time, [(30e-12, high)], low)
        waves[f"ref_d_{copy}"] = ramps(time, [(30e-12 + delay, high)], low)
    return waves


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_copy_delays_known_values(edge):
    delays = [95e-12, 577e-12, 300e-12]
    found = dtc.copy_delays(copy_waves(delays, edge), 3, VDD, edge)
    assert found == pytest.approx(delays, abs=0.05e-12)


def test_copy_delays_refuse_a_missing_or_inverted_copy():
    waves = copy_waves([100e-12, 200e-12])
    with pytest.raises(BenchError):
        dtc.copy_delays(waves, 3, VDD, "rise")
    with pytest.raises(BenchError):
        dtc.copy_delays(waves, 2, VDD, "fall")


def test_copy_delays_refuse_a_second_edge_and_a_late_record():
    waves = copy_waves([100e-12, 200e-12])
    glitch = (waves["time"] > 0.5e-9) & (waves["time"] < 0.55e-9)
    waves["ref_d_1"] = numpy.where(glitch, 0.0, waves["ref_d_1"])
    with pytest.raises(BenchError):
        dtc.copy_delays(waves, 2, VDD, "rise")
    waves = copy_waves([100e-12, 900e-12])  # ref_d of copy 1 never crosses within the record
    with pytest.raises(BenchError):
        dtc.copy_delays(waves, 2, VDD, "rise")


# schedules

def test_timing_schedule_updates_after_ref_d_falls():
    fall = {0: 100e-12, 255: 250e-12}
    schedule = dtc.timing_schedule([0, 255, 0], fall, period=PERIOD, start=1e-9)
    # ref_clk falls at 3.01 ns in cycle 0 (50% of its 20 ps edge)
    assert schedule[0] == (0.0, 0)
    assert schedule[1] == (pytest.approx(3.01e-9 + 100e-12 + 50e-12), 255)
    # the code in flight sets the wait: code 255 falls 250 ps after ref_clk
    assert schedule[2] == (pytest.approx(7.01e-9 + 250e-12 + 50e-12), 0)


# delays

def test_edge_delays_known_values():
    time, ref_clk, rises = reference(3)
    up = [90e-12, 570e-12, 300e-12]
    down = [60e-12, 130e-12, 95e-12]
    ref_d = delayed(time, rises, up, down)
    rise, fall = dtc.edge_delays(time, ref_clk, ref_d, VDD)
    assert rise == pytest.approx(up, abs=0.05e-12)
    assert fall == pytest.approx(down, abs=0.05e-12)


def test_edge_delays_refuse_an_inverted_output():
    time, ref_clk, rises = reference(3)
    ref_d = VDD - delayed(time, rises, [100e-12] * 3, [100e-12] * 3)
    with pytest.raises(BenchError):
        dtc.edge_delays(time, ref_clk, ref_d, VDD)


def test_edge_delays_refuse_a_missing_edge():
    time, ref_clk, rises = reference(3)
    ref_d = delayed(time, rises[:2], [100e-12] * 2, [100e-12] * 2)
    with pytest.raises(BenchError):
        dtc.edge_delays(time, ref_clk, ref_d, VDD)


def test_edge_delays_refuse_garbled_input():
    time, ref_clk, rises = reference(2)
    ref_d = delayed(time, rises, [100e-12] * 2, [100e-12] * 2)
    with pytest.raises(BenchError):
        dtc.edge_delays(time, ref_clk, ref_d[:-5], VDD)
    with pytest.raises(BenchError):
        dtc.edge_delays(time[:1], ref_clk[:1], ref_d[:1], VDD)


def test_cycle_edges_pair_each_rise_with_its_fall():
    time, ref_clk, rises = reference(3)
    pairs = dtc.cycle_edges(time, ref_clk, VDD)
    assert len(pairs) == 3
    for (rise, fall, following), expected in zip(pairs, rises):
        assert rise == pytest.approx(expected, abs=0.05e-12)
        assert fall == pytest.approx(expected + PERIOD / 2, abs=0.05e-12)
        assert following == pytest.approx(expected + PERIOD, abs=0.05e-12)


def test_cycle_edges_refuse_a_lost_cycle():
    time, ref_clk, rises = reference(3)
    # held high through a whole period: one rise and one fall go missing
    ref_clk = numpy.where((time > rises[1]) & (time < rises[2]), VDD, ref_clk)
    with pytest.raises(BenchError):
        dtc.cycle_edges(time, ref_clk, VDD)


# edge counts

def test_extra_edges_clean_is_zero():
    time, ref_clk, rises = reference(3)
    ref_d = delayed(time, rises, [300e-12] * 3, [100e-12] * 3)
    assert dtc.extra_edges(time, ref_clk, ref_d, VDD).tolist() == [0, 0, 0]


def test_extra_edges_counts_a_glitch_in_its_cycle():
    time, ref_clk, rises = reference(3)
    ref_d = delayed(time, rises, [300e-12] * 3, [100e-12] * 3)
    # a full-swing pulse in cycle 1's low half: one extra rise and one extra fall
    glitch = (time > rises[1] + 2.3e-9) & (time < rises[1] + 2.35e-9)
    ref_d = numpy.where(glitch, VDD, ref_d)
    assert dtc.extra_edges(time, ref_clk, ref_d, VDD).tolist() == [0, 2, 0]


def test_extra_edges_counts_a_bump_through_the_low_level():
    time, ref_clk, rises = reference(2)
    ref_d = delayed(time, rises, [300e-12] * 2, [100e-12] * 2)
    # 0.25 V bump: crosses 0.3 vdd (0.21 V) but not 0.5 vdd
    bump = (time > rises[0] + 2.4e-9) & (time < rises[0] + 2.45e-9)
    ref_d = numpy.where(bump, 0.25, ref_d)
    assert dtc.extra_edges(time, ref_clk, ref_d, VDD).tolist() == [2, 0]
    assert dtc.extra_edges(time, ref_clk, ref_d, VDD, levels=(0.5,)).tolist() == [0, 0]


def test_extra_edges_counts_a_dip_through_the_high_level():
    time, ref_clk, rises = reference(2)
    ref_d = delayed(time, rises, [300e-12] * 2, [100e-12] * 2)
    # 0.45 V dip while high: crosses 0.7 vdd (0.49 V) but not 0.5 vdd, in cycle 1
    dip = (time > rises[1] + 1.0e-9) & (time < rises[1] + 1.05e-9)
    ref_d = numpy.where(dip, 0.45, ref_d)
    assert dtc.extra_edges(time, ref_clk, ref_d, VDD).tolist() == [0, 2]
    assert dtc.extra_edges(time, ref_clk, ref_d, VDD, levels=(0.3, 0.5)).tolist() == [0, 0]


def test_extra_edges_counts_missing_edges():
    time, ref_clk, rises = reference(3)
    ref_d = delayed(time, rises[:1], [300e-12], [100e-12])
    assert dtc.extra_edges(time, ref_clk, ref_d, VDD).tolist() == [0, 2, 2]


# linearity

def linear_table(step=1.9e-12, intrinsic=90e-12):
    codes = numpy.arange(256)
    return codes, intrinsic + step * codes


def test_linearity_of_a_straight_table():
    codes, delays = linear_table()
    lsb, span, dnl, inl = dtc.linearity(codes, delays)
    assert lsb == pytest.approx(1.9e-12)
    assert span == pytest.approx(255 * 1.9e-12)
    assert dnl.size == 255 and inl.size == 256
    assert numpy.abs(dnl).max() < 1e-9 and numpy.abs(inl).max() < 1e-9


def test_linearity_of_a_doubled_step_at_the_major_carry():
    codes, delays = linear_table()
    delays = delays + numpy.where(codes >= 128, 1.9e-12, 0.0)
    lsb, _, dnl, inl = dtc.linearity(codes, delays)
    # the span grows by one step, so the line's LSB is 256/255 of the step
    assert lsb == pytest.approx(1.9e-12 * 256 / 255)
    assert dnl[127] == pytest.approx(2 * 255 / 256 - 1, abs=1e-9)
    assert dnl[0] == pytest.approx(255 / 256 - 1, abs=1e-9)
    # the endpoint line leaves code 127 half an LSB low and code 128 half high
    assert inl[127] == pytest.approx(-127 / 256, abs=1e-9)
    assert inl[128] == pytest.approx(127 / 256, abs=1e-9)
    assert inl[0] == 0 and inl[255] == pytest.approx(0, abs=1e-9)
    assert dtc.largest(inl) == pytest.approx(127 / 256, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_linearity_of_a_bow_takes_its_sign(sign):
    codes, delays = linear_table()
    # a bow of 1.5 LSB at mid-scale, zero at both ends
    bow = 1.5 * 1.9e-12 * numpy.sin(numpy.pi * codes / 255)
    lsb, _, dnl, inl = dtc.linearity(codes, delays + sign * bow)
    assert lsb == pytest.approx(1.9e-12)
    assert inl[128] == pytest.approx(sign * 1.5, abs=1e-3)
    assert dtc.largest(inl) == pytest.approx(1.5, abs=1e-3)
    assert dnl[0] == pytest.approx(sign * 1.5 * numpy.pi / 255, rel=1e-3)


def test_largest_takes_either_sign_in_either_order():
    assert dtc.largest([0.1, -0.4, 0.2]) == pytest.approx(0.4)
    assert dtc.largest([0.2, -0.4, 0.1]) == pytest.approx(0.4)
    assert dtc.largest([-0.1, 0.4, -0.2]) == pytest.approx(0.4)
    assert dtc.largest([0.4, -0.1, -0.2]) == pytest.approx(0.4)
    assert dtc.largest([-0.2, -0.1, 0.4]) == pytest.approx(0.4)
    with pytest.raises(BenchError):
        dtc.largest([])
    with pytest.raises(BenchError):
        dtc.largest([0.1, numpy.nan])


def test_linearity_refuses_a_falling_span():
    codes, delays = linear_table()
    with pytest.raises(BenchError):
        dtc.linearity(codes, delays[::-1])


@pytest.mark.parametrize("damage", ["missing", "unsorted", "nan", "short", "repeated"])
def test_linearity_refuses_a_damaged_table(damage):
    codes, delays = linear_table()
    if damage == "missing":
        keep = codes != 64
        codes, delays = codes[keep], delays[keep]
    elif damage == "unsorted":
        codes = codes.copy()
        codes[[3, 4]] = codes[[4, 3]]
    elif damage == "nan":
        delays = delays.copy()
        delays[10] = numpy.nan
    elif damage == "repeated":
        codes = codes.copy()
        codes[5] = 4
    else:
        delays = delays[:-1]
    with pytest.raises(BenchError):
        dtc.linearity(codes, delays)


def test_write_table_round_trip(tmp_path):
    codes, delays = linear_table()
    path = tmp_path / "dtc_table.csv"
    dtc.write_table(path, codes, delays)
    with path.open() as handle:
        rows = list(csv.reader(handle))
    assert rows[0] == ["code", "delay_ps"]
    assert [int(row[0]) for row in rows[1:]] == list(codes)
    assert float(rows[1][1]) == pytest.approx(90.0)
    assert float(rows[-1][1]) == pytest.approx(90.0 + 255 * 1.9, abs=1e-3)


def test_write_table_refuses_a_table_without_its_ends(tmp_path):
    codes, delays = linear_table()
    with pytest.raises(BenchError):
        dtc.write_table(tmp_path / "table.csv", codes[:-1], delays[:-1])


# power

def test_mean_power_of_a_steady_current():
    time = numpy.linspace(0, 10e-9, 101)
    current = numpy.full(time.shape, -1e-3)  # source delivering 1 mA
    assert dtc.mean_power(time, current, VDD, 1e-9, 9e-9) == pytest.approx(0.7e-3)


def test_mean_power_refuses_an_interval_outside_the_run():
    time = numpy.linspace(0, 10e-9, 101)
    with pytest.raises(BenchError):
        dtc.mean_power(time, numpy.zeros(101), VDD, 5e-9, 12e-9)


# sampler load

def test_copies_text_loads_each_ref_d_with_the_sampler_input():
    text = dtc.copies_text([0, 255], VDD, "rise")
    lines = text.splitlines()
    print("input instances:", [line for line in lines if line.startswith("Xinput")])
    nets = "zero_n_{0} clock1_{0} clock_spare_{0} clock2_{0} data1_{0} data_zero_{0} data2_{0}"
    assert f"Xinput_0 ref_d_0 0 sampler_zero {nets.format(0)} vdd 0 sampler_input" in lines
    assert f"Xinput_1 ref_d_1 0 sampler_zero {nets.format(1)} vdd 0 sampler_input" in lines
    # one auto-zero driver for the run, no whole sampler, trim or kit cell
    assert text.count("Vsampler_zero ") == 1 and "Vsampler_zero sampler_zero_source 0 0.7" in lines
    assert " sampler\n" not in text and "Vtrim" not in text and "subckt" not in text.lower()


def test_input_load_matches_the_sampler_input_pins():
    root = Path(__file__).resolve().parents[1]
    pins = core.ports((root / "circuits/sampler.sp").read_text(), "sampler_input")
    words = dtc.input_load("ref_d_3", "_3").split()
    print("sampler_input pins:", pins)
    assert words[0] == "Xinput_3" and words[-1] == "sampler_input"
    assert len(words) - 2 == len(pins)
    wired = dict(zip(pins, words[1:-1]))
    assert wired["ref_d"] == "ref_d_3" and wired["clk_div"] == "0" and wired["zero"] == "sampler_zero"
    assert wired["clock1"] == "clock1_3" and wired["vss"] == "0"


def test_sampler_uses_its_input_cell_once():
    root = Path(__file__).resolve().parents[1]
    cells = spice.subcircuits((root / "circuits/sampler.sp").read_text())
    body = [line for line in cells["sampler"].splitlines() if line.split()[:1] and line.split()[-1] == "sampler_input"]
    assert len(body) == 1 and body[0].startswith("Xinput ref_d clk_div zero ")


def test_zero_source_drives_the_auto_zero_low():
    lines = dtc.zero_source(VDD).splitlines()
    assert "Vsampler_zero sampler_zero_source 0 0.7" in lines
    assert "Ndrive_sampler_zero_n sampler_zero sampler_zero_source 0 0 nmos_rvt nfin=2 l=20n" in lines
    assert not any(line.startswith("Vtrim") for line in lines)


def test_trim_sources_drive_code_16_and_zero_low():
    lines = dtc.trim_sources(VDD).splitlines()
    # each source sits at the inverse level ahead of its inverter
    assert "Vtrim4 trim4_source 0 0" in lines
    for bit in range(4):
        assert f"Vtrim{bit} trim{bit}_source 0 0.7" in lines
    assert "Vsampler_zero sampler_zero_source 0 0.7" in lines
    assert "Ndrive_trim4_p trim4 trim4_source vdd vdd pmos_rvt nfin=2 l=20n" in lines
    # code 1 drives bit 0 alone
    ones = dtc.trim_sources(VDD, code=1).splitlines()
    assert "Vtrim0 trim0_source 0 0" in ones and "Vtrim4 trim4_source 0 0.7" in ones


@pytest.mark.parametrize("code", [-1, 32])
def test_trim_sources_refuse_a_code_out_of_range(code):
    with pytest.raises(BenchError):
        dtc.trim_sources(VDD, code=code)


def test_input_levels_follow_ref_d():
    before_rise = dtc.input_levels("_0", False)
    before_fall = dtc.input_levels("_0", True)
    print("clock1 before a rise and a fall:", before_rise["clock1_0"], before_fall["clock1_0"])
    assert before_rise["clock1_0"] and not before_fall["clock1_0"]
    assert not before_rise["clock2_0"] and before_fall["clock2_0"]
    # clk_div and the auto-zero low: the idle selects high, the data merge low
    for levels in (before_rise, before_fall):
        assert levels["zero_n_0"] and levels["clock_spare_0"] and levels["data1_0"] and levels["data_zero_0"]
        assert not levels["data2_0"] and not levels["xinput_0.clock1_s"]


def test_copies_text_sets_the_input_state():
    state = [line for line in dtc.copies_text([3], VDD, "fall").splitlines() if line.startswith(".ic ")][0]
    assert "v(clock1_0)=0 " in state and "v(clock2_0)=0.7" in state
    assert "v(xinput_0.data2_s1)=0" in state and "v(data1_0)=0.7" in state


def test_copy_delays_skip_the_start_before_after():
    time = numpy.arange(0, 400e-12, STEP)
    # a start glitch on ref_clk before 100 ps, then the edge at 200 ps and ref_d at 300 ps
    ref_clk = ramps(time, [(20e-12, VDD), (60e-12, 0.0), (200e-12, VDD)], 0.0)
    ref_d = ramps(time, [(300e-12, VDD)], 0.0)
    waves = {"time": time, "ref_clk_0": ref_clk, "ref_d_0": ref_d}
    with pytest.raises(BenchError):
        dtc.copy_delays(waves, 1, VDD, "rise")
    delay = dtc.copy_delays(waves, 1, VDD, "rise", after=150e-12)
    print(f"delay after the start: {delay[0] * 1e12:.2f} ps")
    assert abs(delay[0] - 100e-12) < 1e-12
    with pytest.raises(BenchError):
        dtc.copy_delays(waves, 1, VDD, "rise", after=1e-9)


def test_copies_text_gives_node_sets_when_asked():
    print("the same levels as node sets for an operating point; any other state word fails")
    initial = [line for line in dtc.copies_text([3], VDD, "rise").splitlines() if line.startswith(".ic ")]
    sets = [line for line in dtc.copies_text([3], VDD, "rise", ".nodeset").splitlines()
            if line.startswith(".nodeset ")]
    assert len(initial) == len(sets) == 1
    assert sets[0].split()[1:] == initial[0].split()[1:]
    with pytest.raises(BenchError):
        dtc.copies_text([3], VDD, "rise", ".ics")


def test_copies_text_leaves_the_sampler_cells_out_when_asked():
    print("without the sampler: no input cell and no level of its nets; with it, both")
    with_cells = dtc.copies_text([3], VDD, "rise")
    without = dtc.copies_text([3], VDD, "rise", ".nodeset", sampler=False)
    assert "sampler_input" in with_cells and "sampler_input" not in without
    assert "xinput_0." in with_cells and "xinput_0." not in without
    assert "Xdtc_0 ref_clk_0" in without
