"""Divider bench measurements"""

import sys
from pathlib import Path

import numpy
import pytest

import signals

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider  # noqa: E402
from spice import BenchError  # noqa: E402

VDD = 0.7
TVCO = 200e-12
RAMP = 10e-12


def ramps(time, changes, start):
    """A waveform with RAMP edges."""
    return signals.ramps(time, changes, start, RAMP)


def synthetic(sequence, latency=1, errors=None, ctrl_delay=210e-12, step=2e-12):
    """Waveforms of an ideal divider: period p lasts the ratio applied after rise p - latency."""
    errors = errors or {}
    lengths = []
    for period in range(len(sequence) + 2):
        entry = min(max(period - latency + 1, 0), len(sequence) - 1)
        lengths.append(errors.get(period, sequence[entry]))
    first_edge = 5
    rise_index = first_edge + numpy.concatenate(([0], numpy.cumsum(lengths)))
    stop = (rise_index[-1] + 3) * TVCO
    time = numpy.arange(0.0, stop, step)
    vco_rise = numpy.arange(1, int(stop / TVCO)) * TVCO
    vco_changes = []
    for edge in vco_rise:
        vco_changes += [(edge - TVCO / 2, 0.0), (edge, VDD)]
    waves = {"time": time, "v(clk_vco)": ramps(time, vco_changes, VDD)}
    rises = rise_index * TVCO + 15e-12
    div_changes = []
    for edge in rises:
        div_changes += [(edge, VDD), (edge + 2 * TVCO, 0.0)]
    waves["v(clk_div)"] = ramps(time, div_changes, 0.0)
    for bit in range(5):
        changes = [(edge + ctrl_delay, VDD * (sequence[min(k + 1, len(sequence) - 1)] >> bit & 1))
                   for k, edge in enumerate(rises)]
        waves[f"v(div_ctrl{bit})"] = ramps(time, changes, VDD * (sequence[0] >> bit & 1))
    waves["i(vdiv)"] = numpy.full(time.size, -100e-6)
    return waves


def test_state_file_steps_and_holds():
    text = divider.state_file([10, 19])
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert lines[0] == "0 0s 1s 0s 1s 0s 0 -> 1"
    assert lines[2] == "1 1s 1s 0s 0s 1s 0 -> 1"
    assert len(lines) == 4


def test_state_file_refuses_ratio_out_of_range():
    with pytest.raises(BenchError):
        divider.state_file([10, 40])


PFD = """.subckt pfd ref_d clk_div up upb dn dnb vdd vss
Nref_p ref_n ref_d vdd vdd pmos_rvt nfin=6 l=20n $ reference input
Nref_n ref_n ref_d vss vss nmos_rvt nfin=6 l=20n
Ndiv_p div_n clk_div vdd vdd pmos_rvt nfin=6 l=20n $ divider input
Ndiv_n div_n clk_div vss vss nmos_rvt nfin=5 l=20n
Nd1_pa d1 div_n vdd vdd pmos_rvt nfin=7 l=20n
Nd1_na d1 div_n d1_s vss nmos_rvt nfin=9 l=20n
.ends pfd
.subckt sampler_input ref_d clk_div zero zero_n clock1 clock_spare clock2 data1 data_zero data2 vdd vss
.ends sampler_input
.subckt sampler ref_d clk_div zero trim0 trim1 trim2 trim3 trim4 early vdd vss
Ndata1_pa data1 clk_div vdd vdd pmos_rvt nfin=2 l=20n
.ends sampler
"""


def test_load_text_copies_the_pfd_clk_div_input():
    text = divider.load_text(PFD, False)
    lines = text.splitlines()
    assert "ndiv_p_load load_inner clk_div vdd_aux vdd_aux pmos_rvt nfin=6 l=20n" in lines
    assert "ndiv_n_load load_inner clk_div 0 0 nmos_rvt nfin=5 l=20n" in lines
    # the gates that the inner node drives, as inverters of the same fins
    assert "nd1_pa_load load_gate0 load_inner vdd_aux vdd_aux pmos_rvt nfin=7 l=20n" in lines
    assert "nd1_na_load load_gate1 load_inner 0 0 nmos_rvt nfin=9 l=20n" in lines
    assert "ref_d" not in text and "xload" not in text


def test_load_text_whole_detector():
    assert "xload 0 clk_div load_up load_upb load_dn load_dnb vdd_aux 0 pfd" in divider.load_text(PFD, True)


@pytest.mark.parametrize("cells", [
    "* nothing\n",
    PFD.replace("clk_div up upb", "clk_div up"),           # wrong port list
])
def test_load_text_refuses_a_missing_pfd(cells):
    for whole in (False, True):
        with pytest.raises(BenchError):
            divider.load_text(cells, whole)


@pytest.mark.parametrize("cells", [
    PFD.replace("Ndiv_n div_n clk_div vss vss nmos_rvt nfin=5 l=20n\n", ""),  # half an inverter
    PFD.replace("Nd1_pa d1 div_n", "Nd1_pa d1 other").replace("Nd1_na d1 div_n", "Nd1_na d1 other"),
])
def test_load_text_refuses_a_changed_pfd_input(cells):
    with pytest.raises(BenchError):
        divider.load_text(cells, False)


def test_cycle_counts_known_answer():
    vco = numpy.arange(1, 100) * TVCO
    div = (numpy.array([3, 13, 29, 40]) * TVCO) + 15e-12
    assert list(divider.cycle_counts(vco, div)) == [10, 16, 11]


def test_cycle_counts_rejects_garbled_edges():
    vco = numpy.arange(1, 50) * TVCO
    with pytest.raises(BenchError):
        divider.cycle_counts(vco, numpy.array([1e-9]))
    with pytest.raises(BenchError):
        divider.cycle_counts(vco, numpy.array([2e-9, 1e-9]))
    with pytest.raises(BenchError):
        divider.cycle_counts(vco, numpy.array([1e-9, 50e-9]))


def test_decode_ratio_reads_bit_zero_first():
    time = numpy.array([0.0, 1.0])
    controls = [numpy.full(2, VDD * (bit in (1, 4))) for bit in range(5)]
    assert list(divider.decode_ratio(time, controls, [0.5], VDD)) == [18]


def test_decode_ratio_rejects_mid_level_and_missing_bits():
    time = numpy.array([0.0, 1.0])
    controls = [numpy.zeros(2) for _ in range(5)]
    controls[2] = numpy.array([0.0, VDD])
    with pytest.raises(BenchError):
        divider.decode_ratio(time, controls, [0.5], VDD)
    with pytest.raises(BenchError):
        divider.decode_ratio(time, controls[:4], [0.1], VDD)
    with pytest.raises(BenchError):
        divider.decode_ratio(time, controls, [2.0], VDD)


def test_expected_lengths_shift_by_latency():
    assert list(divider.expected_lengths([10, 11, 12], 1, 4)) == [-1, 10, 11, 12]
    assert list(divider.expected_lengths([10, 11, 12], 0, 4)) == [10, 11, 12, -1]


def test_wrong_periods_skips_start_and_unknown():
    counts = [3, 10, 12, 12]
    assert list(divider.wrong_periods(counts, [10, 10, 11, 12], 1)) == [2]
    assert list(divider.wrong_periods(counts, [10, 10, -1, 12], 1)) == []
    with pytest.raises(BenchError):
        divider.wrong_periods(counts, [10, 10], 0)


@pytest.mark.parametrize("latency", [0, 1, 2])
def test_latency_of_finds_each_latency(latency):
    applied = [10, 16, 11, 19, 12, 15, 16, 13, 17, 18]
    counts = [14] * latency + applied
    found, misses = divider.latency_of(numpy.array(counts[:len(applied)]), applied, 3)
    assert found == latency
    assert misses[latency] == 0


def test_latency_of_refuses_a_tie_and_short_runs():
    with pytest.raises(BenchError):
        divider.latency_of(numpy.array([16] * 10), [16] * 10, 3)
    with pytest.raises(BenchError):
        divider.latency_of(numpy.array([10, 11, 12]), [10, 11, 12], 1)


def test_score_sorts_wrong_periods_by_section():
    sequence = [10, 10, 10, 12, 12, 15, 16]
    labels = ["start"] * 3 + ["fixed"] * 2 + ["alternating"] * 2
    right = list(sequence)
    assert divider.score(right, sequence, labels, 3) == (set(), {"alternating": 0})
    fixed_wrong = right[:4] + [13] + right[5:]
    assert divider.score(fixed_wrong, sequence, labels, 3) == ({12}, {"alternating": 0})
    alternating_wrong = right[:6] + [8]
    assert divider.score(alternating_wrong, sequence, labels, 3) == (set(), {"alternating": 1})


def test_score_keeps_the_top_section_apart():
    sequence = [10, 10, 19, 10, 19]
    labels = ["start"] * 2 + ["top"] * 3
    assert divider.score([16, 10, 19, 10, 19], sequence, labels, 2) == (set(), {"top": 0})
    assert divider.score([16, 10, 19, 11, 19], sequence, labels, 2) == (set(), {"top": 1})
    assert divider.score([16, 10, 18, 11, 19], sequence, labels, 2) == (set(), {"top": 2})


def test_score_counts_periods_never_reached():
    sequence = [10, 10, 10, 12, 15, 16]
    labels = ["start"] * 3 + ["fixed"] + ["alternating"] * 2
    assert divider.score([10, 10, 10, 12], sequence, labels, 3) == (set(), {"alternating": 2})


def test_analyse_ideal_divider():
    sequence = [10, 10, 10, 12, 13, 15, 16, 15, 16]
    labels = ["start"] * 3 + ["fixed"] * 2 + ["alternating"] * 4
    result = divider.analyse(synthetic(sequence), VDD, sequence, labels)
    assert result["latency"] == 1
    assert result["wrong_ratios"] == set()
    assert result["wrong_periods"] == {"alternating": 0}
    assert numpy.allclose(result["delay"], 15e-12, atol=2e-12)
    assert numpy.allclose(result["high"], 2 * TVCO, atol=3e-12)
    assert numpy.allclose(result["control_delay"], 210e-12, atol=3e-12)


def test_analyse_counts_a_short_period_after_a_15_to_16_change():
    sequence = [10, 10, 10, 12, 13, 15, 16, 15, 16]
    labels = ["start"] * 3 + ["fixed"] * 2 + ["alternating"] * 4
    result = divider.analyse(synthetic(sequence, errors={6: 8}), VDD, sequence, labels)
    assert result["wrong_periods"]["alternating"] >= 1
    assert result["wrong_ratios"] == set()


def test_analyse_reports_latency_zero_design():
    sequence = [10, 10, 10, 12, 13, 15, 16, 15, 16]
    labels = ["start"] * 3 + ["fixed"] * 2 + ["alternating"] * 4
    result = divider.analyse(synthetic(sequence, latency=0), VDD, sequence, labels)
    assert result["latency"] == 0
    assert result["wrong_ratios"] or result["wrong_periods"]["alternating"]


def test_analyse_rejects_late_control_edges():
    sequence = [10, 10, 10, 12, 13, 15, 16, 15, 16]
    labels = ["start"] * 3 + ["fixed"] * 2 + ["alternating"] * 4
    with pytest.raises(BenchError):
        divider.analyse(synthetic(sequence, ctrl_delay=600e-12), VDD, sequence, labels)


def test_analyse_rejects_a_dead_divider():
    sequence = [10, 10, 10, 12, 13, 15, 16, 15, 16]
    labels = ["start"] * 3 + ["fixed"] * 2 + ["alternating"] * 4
    waves = synthetic(sequence)
    waves["v(clk_div)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(BenchError):
        divider.analyse(waves, VDD, sequence, labels)


def test_power_is_supply_times_current():
    sequence = [18] * 6
    waves = synthetic(sequence)
    assert divider.power(waves, VDD) == pytest.approx(VDD * 100e-6, rel=1e-6)
    waves["i(vdiv)"] = numpy.full(waves["time"].size, -200e-6)
    assert divider.power(waves, VDD) == pytest.approx(VDD * 200e-6, rel=1e-6)


def test_power_needs_clk_div():
    waves = synthetic([18] * 6)
    waves["v(clk_div)"] = numpy.zeros_like(waves["time"])
    with pytest.raises(BenchError):
        divider.power(waves, VDD)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_sequences_cover_every_ratio_at_both_frequencies_and_the_top(corner):
    runs = {name: (frequency, sequence, labels) for name, frequency, sequence, labels
            in divider.sequences(corner)}
    low = runs["ratios_2.5ghz"]
    assert low[0] == 2.5e9
    assert sorted(ratio for ratio, label in zip(low[1], low[2]) if label == "fixed") == list(range(10, 20))
    high = runs["ratios_4.95ghz"]
    assert high[0] == 4.95e9
    fixed = [ratio for ratio, label in zip(high[1], high[2]) if label == "fixed"]
    assert sorted(fixed) == list(range(10, 20))
    # the alternating section keeps N.F = 15.2 and 15/16 steps both ways
    text = " ".join(str(ratio) for ratio in high[1])
    assert "15 15 15 15 16 15 15 15 15 16" in text and "15 16 15 16" in text and "19 11" in text
    top = [run for name, run in runs.items() if name.startswith("top_")]
    assert len(top) == 1
    frequency, sequence, labels = top[0]
    assert frequency == divider.TOP_FREQUENCIES[corner] >= 6e9
    measured = [ratio for ratio, label in zip(sequence, labels) if label == "top"]
    assert set(measured) == {10, 19}
    pairs = set(zip(measured, measured[1:]))
    assert {(10, 19), (19, 10), (10, 10), (19, 19)} <= pairs
    for _, sequence, labels in runs.values():
        assert labels[:divider.START_PERIODS] == ["start"] * divider.START_PERIODS
        assert len(sequence) == len(labels)


def test_sequences_refuse_an_unknown_corner():
    with pytest.raises(BenchError):
        divider.sequences("nokit")


def test_load_text_adds_the_sampler_input_cell_in_both_modes():
    for whole in (False, True):
        lines = divider.load_text(PFD, whole).splitlines()
        print(f"whole {whole}:", [line for line in lines if "sampler" in line])
        assert ("xsampler 0 clk_div sampler_zero sampler_zero_n sampler_clock1 sampler_clock_spare "
                "sampler_clock2 sampler_data1 sampler_data_zero sampler_data2 vdd_aux 0 sampler_input") in lines
        assert "Rsampler_zero 0 sampler_zero 1k" in lines
        assert not any(line.split()[-1:] == ["sampler"] for line in lines)


@pytest.mark.parametrize("cells", [
    PFD.split(".subckt sampler")[0],                                   # no sampler
    PFD.split(".subckt sampler_input")[0] + PFD.split(".ends sampler_input")[1],  # no input cell
    PFD.replace("clk_div zero zero_n", "zero clk_div zero_n"),         # input cell's pins reordered
    PFD.replace("clk_div zero trim0", "zero clk_div trim0"),           # pins reordered
    PFD.replace("clk_div zero trim0", "clk_div trim0"),                # no auto-zero pin
])
def test_load_text_refuses_a_sampler_with_other_pins(cells):
    for whole in (False, True):
        with pytest.raises(BenchError):
            divider.load_text(cells, whole)
