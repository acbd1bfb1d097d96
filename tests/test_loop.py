"""Loop bench and analog core deck tests"""

import numpy
import pytest

import core
import loop
import measure
import spice
from spice import BenchError

REFERENCE_HZ = 250e6
PERIOD = 1 / REFERENCE_HZ
DIVIDER_DELAY = 30e-12
# Project rows: count_error at most 0, skew_drift_ps at most 4
COUNT_MAX = 0
DRIFT_MAX_PS = 4.0
# Window of the bench: the last 32 of 50 reference cycles, counted from the first divider edge
WINDOW_START = 17


def synthetic(ratio, delivered_word, skew_per_cycle=0.0, periods=50):
    """VCO, divider and reference edges of a loop running at ratio x 250 MHz whose modulator
    delivers a given fraction word, with the reference set back by a skew ramp."""
    vco = 0.1e-9 + numpy.arange(int(ratio * (periods + 2))) / (ratio * REFERENCE_HZ)
    carry = measure.carries(delivered_word, periods)
    index = [5]
    for period in range(periods):
        index.append(index[-1] + loop.INTEGER_WORD + (carry[period - 1] if period >= 1 else 0))
    divider = vco[index] + DIVIDER_DELAY
    reference = divider - skew_per_cycle * numpy.arange(divider.size)
    return vco, divider, reference


def window_figures(vco, divider, reference):
    """count_error and skew_drift_ps of the bench's lock window."""
    print(f"window: periods {WINDOW_START} to {WINDOW_START + loop.LAST_CYCLES - 1}")
    ratios = loop.intended_ratios(WINDOW_START, loop.LAST_CYCLES)
    edges = divider[WINDOW_START:WINDOW_START + loop.LAST_CYCLES + 1]
    count, _ = measure.count_error(vco, edges, ratios)
    skew = measure.skew(reference[WINDOW_START:WINDOW_START + loop.LAST_CYCLES], divider, PERIOD / 2)
    return count, measure.skew_drift(skew, loop.DRIFT_HALF) * 1e12


def test_intended_ratios_follow_the_accumulator_one_period_late():
    # 13107 x 6 is the first sum past 2^16, so the carry of the sixth clock lengthens period 6
    assert list(loop.intended_ratios(0, 12)) == [16, 16, 16, 16, 16, 16, 17, 16, 16, 16, 16, 17]
    assert list(loop.intended_ratios(5, 3)) == [16, 17, 16]


def test_carries_of_known_words():
    assert list(measure.carries(1 << 15, 4)) == [0, 1, 0, 1]
    assert list(measure.carries(13107, 12)) == [0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 0]
    assert measure.carries(13107, 5000).sum() == 999


def test_a_clean_locked_set_passes_both_rows():
    count, drift = window_figures(*synthetic(16.2, loop.FRACTION_WORD))
    assert count <= COUNT_MAX
    assert drift == pytest.approx(0.0, abs=0.05)


def test_a_skew_ramp_of_0_6_ps_a_cycle_fails_the_drift_row():
    count, drift = window_figures(*synthetic(16.2, loop.FRACTION_WORD, skew_per_cycle=0.6e-12))
    assert count == 0
    assert drift == pytest.approx(16 * 0.6, rel=0.02)
    assert drift > DRIFT_MAX_PS


def test_the_drift_takes_either_sign():
    _, rising = window_figures(*synthetic(16.2, loop.FRACTION_WORD, skew_per_cycle=0.3e-12))
    _, falling = window_figures(*synthetic(16.2, loop.FRACTION_WORD, skew_per_cycle=-0.3e-12))
    assert rising == pytest.approx(4.8, rel=0.02)
    assert falling == pytest.approx(4.8, rel=0.02)


def test_edges_at_a_ratio_of_16_19_fail_the_count_row():
    count, drift = window_figures(*synthetic(16.19, 12452))
    assert count > COUNT_MAX
    assert drift < DRIFT_MAX_PS


def test_a_divider_one_edge_short_fails_the_count_row():
    vco, divider, reference = synthetic(16.2, loop.FRACTION_WORD)
    ratios = loop.intended_ratios(WINDOW_START, loop.LAST_CYCLES)
    edges = divider[WINDOW_START:WINDOW_START + loop.LAST_CYCLES + 1].copy()
    period = vco[1] - vco[0]
    edges[10:] -= period
    count, total = measure.count_error(vco, edges, ratios)
    assert (count, total) == (1, ratios.sum() - 1)
    edges[20:] += 2 * period
    count, total = measure.count_error(vco, edges, ratios)
    assert (count, total) == (3, ratios.sum() + 1)


def test_garbled_input_fails():
    vco, divider, _ = synthetic(16.2, loop.FRACTION_WORD)
    ratios = loop.intended_ratios(WINDOW_START, loop.LAST_CYCLES)
    edges = divider[WINDOW_START:WINDOW_START + loop.LAST_CYCLES + 1]
    with pytest.raises(BenchError):
        measure.count_error(vco, edges, ratios[:-1])
    with pytest.raises(BenchError):
        measure.count_error(vco, edges[::-1], ratios)
    with pytest.raises(BenchError):
        measure.count_error(vco[vco < edges[-2]], edges, ratios)
    with pytest.raises(BenchError):
        measure.count_error([], edges, ratios)
    with pytest.raises(BenchError):
        measure.skew_drift(numpy.zeros(31), 16)
    with pytest.raises(BenchError):
        measure.skew_drift(numpy.array([0.0] * 31 + [numpy.nan]), 16)
    with pytest.raises(BenchError):
        measure.carries(1 << 16, 4)


def test_answer_cycles_sees_the_first_dip_and_misses_a_late_one():
    time = numpy.linspace(0, 40e-9, 40001)
    edges = numpy.arange(10) * PERIOD + 1e-9
    vc = numpy.full_like(time, 0.35)
    vc[(time > edges[0]) & (time < edges[0] + 50e-12)] -= 0.2e-3
    assert loop.answer_cycles(edges, time, vc, 0.2e-3) == 1
    late = numpy.full_like(time, 0.35)
    late[(time > edges[2]) & (time < edges[2] + 50e-12)] -= 0.2e-3
    assert loop.answer_cycles(edges, time, late, 0.2e-3) == 3
    rising = numpy.full_like(time, 0.35)
    rising[time > edges[0]] += 0.2e-3
    assert loop.answer_cycles(edges, time, rising, 0.2e-3) == loop.ANSWER_CYCLES + 1


NETLIST = """* cells
.subckt pfd ref_d clk_div up upb dn dnb vdd vss
Nref_p ref_n ref_d vdd vdd pmos_rvt nfin=6 l=20n
.ends pfd

.SUBCKT Dtc ref_clk ref_d vdd vss
Nbuf ref_d ref_clk vss vss nmos_rvt nfin=2 l=20n
.ends
"""


def test_subcircuits_are_found_by_lower_case_name():
    found = spice.subcircuits(NETLIST)
    assert sorted(found) == ["dtc", "pfd"]
    assert found["pfd"].startswith(".subckt pfd") and found["pfd"].endswith(".ends pfd")
    assert "Nbuf" in found["dtc"] and "Nref_p" not in found["dtc"]


def test_bits_of_a_code_and_their_order():
    assert core.bits("icp", 18, 6) == {"icp0": 0, "icp1": 1, "icp2": 0, "icp3": 0, "icp4": 1, "icp5": 0}
    assert core.bits("band", 1, 4)["band0"] == 1 and core.bits("band", 8, 4)["band3"] == 1
    with pytest.raises(BenchError):
        core.bits("band", 16, 4)


def test_stand_ins_by_name():
    assert core.stand_ins("") == []
    assert core.stand_ins("all") == core.BLOCKS
    assert core.stand_ins("pfd, dtc") == ["pfd", "dtc"]
    with pytest.raises(BenchError):
        core.stand_ins("pfd,sampler")


def test_gain_code_rounds_and_refuses_the_out_of_range():
    assert core.gain_code(4.05e9, 1.897e-12) == 130
    assert core.gain_code(4.5e9, 1.897e-12) == 117
    with pytest.raises(BenchError):
        core.gain_code(4.05e9, 0.5e-12)


def test_retry_takes_one_or_two_steps():
    with pytest.raises(BenchError):
        spice.run_with_retry("benches/loop/loop.sp", ".", {}, ["2.5p", "2p", "1.5p"])
    with pytest.raises(BenchError):
        spice.run_with_retry("benches/loop/loop.sp", ".", {}, [])


def test_divider_delay_of_synthetic_edges():
    vco, divider, _ = synthetic(16.2, 13107, periods=20)
    period = 1 / (16.2 * REFERENCE_HZ)
    assert measure.divider_delay(vco, divider, period) == pytest.approx(DIVIDER_DELAY, abs=1e-15)
    assert measure.divider_delay(vco, divider + DIVIDER_DELAY, period) == pytest.approx(2 * DIVIDER_DELAY, abs=1e-15)
    # A divider edge taken from the VCO's fall lands half a period later
    assert measure.divider_delay(vco, divider + period / 2, period) == pytest.approx(DIVIDER_DELAY + period / 2, abs=1e-15)


def test_divider_delay_rejects_garbled_input():
    vco, divider, _ = synthetic(16.2, 13107, periods=20)
    period = 1 / (16.2 * REFERENCE_HZ)
    with pytest.raises(BenchError):
        measure.divider_delay([], divider, period)
    with pytest.raises(BenchError):
        measure.divider_delay(vco, divider - 1e-6, period)
    with pytest.raises(BenchError):
        measure.divider_delay(vco, [numpy.nan], period)
    with pytest.raises(BenchError):
        measure.divider_delay(vco[::4], divider, period)


def test_code_match_takes_a_fixed_offset_and_misses_a_shift():
    pattern = numpy.tile([104, 78, 52, 26, 0], 10)
    assert loop.code_match(pattern, pattern) == pytest.approx(1.0)
    assert loop.code_match(pattern + 2, pattern) == pytest.approx(1.0)
    assert loop.code_match(pattern, pattern + 2) == pytest.approx(1.0)
    rounded = pattern + numpy.tile([2, 3, 2, 3, 2], 10)
    assert loop.code_match(rounded, pattern) == pytest.approx(1.0)
    assert loop.code_match(numpy.roll(rounded, 1), pattern) < loop.CODE_MATCH
    shifted = numpy.roll(pattern, 1)
    assert loop.code_match(shifted, pattern) == pytest.approx(0.8)
    assert loop.code_match(shifted, pattern) < loop.CODE_MATCH


def test_code_match_rejects_garbled_input():
    with pytest.raises(BenchError):
        loop.code_match([], [])
    with pytest.raises(BenchError):
        loop.code_match([1, 2, 3], [1, 2])


def test_codes_at_reads_the_code_lines():
    time = numpy.array([0.0, 1e-9, 2e-9, 3e-9])
    codes = [0, 130, 255, 1]
    wave = {"time": time}
    for bit in range(8):
        wave[f"v(dtc_code{bit})"] = numpy.array([0.7 * ((code >> bit) & 1) for code in codes])
    assert list(loop.codes_at(wave, time, 0.7)) == codes
    del wave["v(dtc_code7)"]
    with pytest.raises(BenchError):
        loop.codes_at(wave, time, 0.7)
