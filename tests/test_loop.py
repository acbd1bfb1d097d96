"""Loop bench and analog core deck tests"""

import re
import numpy
import pytest

import core
import loop
import measure
import model as model_bench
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


# Clock loads

CELLS = """* kit cells
.SUBCKT INVx1_ASAP7_75t_R A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3
.ENDS

.SUBCKT BUFx2_ASAP7_75t_R A VDD VSS Y
MM0 Y A VSS VSS nmos_rvt w=81.0n l=20n nfin=3
.ENDS
"""


def test_kit_inverter_is_renamed_for_the_osdi_devices():
    print("the kit's inverter: M devices become N devices, the drawn width goes, fins and length stay")
    text = core.kit_inverter(CELLS)
    lines = [line for line in text.splitlines() if line.startswith("N")]
    assert lines == ["NMM0 Y A VSS VSS nmos_rvt l=20n nfin=3", "NMM1 Y A VDD VDD pmos_rvt l=20n nfin=3"]
    assert text.startswith(".SUBCKT INVx1_ASAP7_75t_R A VDD VSS Y") and "BUFx2" not in text


def test_the_kit_holds_the_clock_inverter():
    print(f"{core.CLOCK_INVERTER} in {core.KIT_CELLS}")
    text = core.kit_inverter(core.KIT_CELLS.read_text())
    assert text.count("nfin=3") == 2 and " w=" not in text


@pytest.mark.parametrize("cells", [
    CELLS.replace("INVx1_ASAP7_75t_R", "INVx9_nokit"),
    CELLS.replace(" nfin=3\nMM1", "\nMM1"),
    CELLS.replace("MM1 Y A VDD VDD pmos_rvt w=81.0n l=20n nfin=3\n", ""),
    "",
])
def test_kit_inverter_refuses_a_missing_or_garbled_cell(cells):
    print("no inverter, a device without fins, one device, an empty netlist")
    with pytest.raises(BenchError):
        core.kit_inverter(cells)


# Settled start

def settling_wave(dump_offset, vc=0.35):
    """A settling run: the detector busy at the start, clk_div rising at 1.1 and 4.1 ns, the
    dump node a fixed offset from Vc."""
    time = numpy.linspace(0, 10e-9, 10001)
    up = numpy.where(time < 0.2e-9, 0.7, 0.0)
    divider = numpy.where(((time > 1.1e-9) & (time < 3.1e-9)) | ((time > 4.1e-9) & (time < 6.1e-9)), 0.7, 0.0)
    return {"time": time, "xdut.up": up, "xdut.dn": numpy.zeros_like(time), "clk_div": divider,
            "xdut.vc": numpy.full_like(time, vc), "xdut.dump": numpy.full_like(time, vc + dump_offset)}


def test_snapshot_takes_the_last_idle_instant():
    instant, edge = core.snapshot(settling_wave(0.0), 0.35, 1.5e-9, 2e-3)
    assert instant == pytest.approx(2.6e-9, abs=2e-12)
    assert edge == pytest.approx(4.1e-9, abs=2e-12)


@pytest.mark.parametrize("offset, refused", [(1.9e-3, False), (-1.9e-3, False), (2.1e-3, True), (-2.1e-3, True),
                                             (-246e-3, True)])
def test_snapshot_refuses_a_dump_node_away_from_vc(offset, refused):
    print(f"dump node {offset * 1e3:+.1f} mV from Vc against 2 mV, either sign")
    if refused:
        with pytest.raises(BenchError):
            core.snapshot(settling_wave(offset), 0.35, 1.5e-9, 2e-3)
    else:
        core.snapshot(settling_wave(offset), 0.35, 1.5e-9, 2e-3)
    core.snapshot(settling_wave(offset), 0.35, 1.5e-9)


def test_snapshot_refuses_a_missing_trace_or_a_busy_detector():
    wave = settling_wave(0.0)
    del wave["xdut.dump"]
    with pytest.raises(BenchError):
        core.snapshot(wave, 0.35, 1.5e-9, 2e-3)
    busy = settling_wave(0.0)
    busy["xdut.dn"] = numpy.full_like(busy["time"], 0.7)
    with pytest.raises(BenchError):
        core.snapshot(busy, 0.35, 1.5e-9, 2e-3)


def test_preset_nodes_rename_the_pump_deck_into_the_core():
    values = {"dump": 0.3501, "iref": 0.31, "vbias_ring": 0.46, "vmid": 0.35, "vbias_buf": 0.33, "up": 0.0,
              "upb": 0.7, "dn": 0.0, "dnb": 0.7, "xbuffer.first": 0.12, "xpump.pd": 0.33, "xbias.vbp": 0.4,
              "n.xpump.nsource_a#di": 0.1, "vhold#branch": 1e-9, "up_source": 0.0, "vc": 0.35,
              "icp0": 0.7, "icp1": 0.0, "icp2": 0.0, "icp3": 0.0, "icp4": 0.7, "icp5": 0.0, "en": 0.7}
    nodes = core.preset_nodes(values)
    assert nodes["xdut.dump"] == 0.3501 and nodes["xdut.xbuffer.first"] == 0.12 and nodes["icp4"] == 0.7
    assert not any("#" in name for name in nodes)
    assert "xdut.vc" not in nodes and "xdut.up_source" not in nodes
    del values["dump"]
    with pytest.raises(BenchError):
        core.preset_nodes(values)


def test_with_nodes_takes_the_pump_off_and_keeps_vc():
    state = ".ic v(xdut.vc)=0.35 v(xdut.xfilter.zero)=0.35 v(xdut.dump)=0.35\n.ic v(xdut.xpump.pd)=0.33\n" \
            ".ic v(icp4)=0.7\n.ic v(xdut.ring_p)=0.1\n"
    quiet = core.with_nodes(state, {"xdut.xpump.pd": 0.58, "icp4": 0.0, "xdut.dump": 0.2})
    assert ".ic v(xdut.xpump.pd)=0.58" in quiet and ".ic v(icp4)=0" in quiet
    assert quiet.splitlines()[0] == state.splitlines()[0] and ".ic v(xdut.ring_p)=0.1" in quiet


# Band and pump code of the logic

def test_ip_band_searches_at_vmid_and_picks_the_nearer_band():
    frequencies = [6.0e9 * 0.93 ** band for band in range(16)]
    visited = []

    def at(band):
        visited.append(band)
        return frequencies[band]

    for band in (2, 5, 9):
        visited.clear()
        assert loop.ip_band(at, frequencies[band] * 1.01) == band
        assert len(set(visited)) <= 5
        assert loop.ip_band(at, frequencies[band] * 0.99) == band
    middle = (frequencies[5] + frequencies[6]) / 2
    assert loop.ip_band(at, middle * 1.02) == 5
    assert loop.ip_band(at, middle * 0.98) == 6


def test_law_code_follows_the_registers():
    print("ICP_K 32 and KBAND from rtl/regs.sv: band 0 (35) code 15, band 1 (33) code 16, band 3 (30) code 17")
    law = model_bench.read_law()
    assert law[1][:4] == [35, 33, 31, 30]
    assert [loop.law_code(band, law) for band in (0, 1, 3)] == [15, 16, 17]
    assert loop.law_code(1, (32, [33] * 16), 18) == 17
    with pytest.raises(BenchError):
        loop.law_code(16, law)


# Locked grid

F = 13107
G = 130
TV = 1 / 4.05e9


def modulator_edges(count=8, falls_first=True):
    """clk_div rises on the reference rises, ref_d falls 2 ns after each, and one fall after reset."""
    rises = 1.5e-9 + PERIOD * numpy.arange(count)
    falls = numpy.concatenate(([0.25e-9] if falls_first else [], rises + 2e-9))
    return rises.copy(), falls, rises


def test_modulator_states_of_the_reset_and_the_pattern():
    print("codes: reset leaves G on edges 0 and 1; the steady pattern gives 26, 0, 104, 78, 52, 26, 0, 104")
    divider, falls, rises = modulator_edges()
    codes, residues, steady = loop.modulator_states(divider, falls, rises, F, G)
    assert list(codes) == [130, 130, 104, 78, 52, 26, 0, 104]
    assert list(steady) == [26, 0, 104, 78, 52, 26, 0, 104]
    assert list(residues[:3]) == [65536 - F, 65536, F]
    codes, _, _ = loop.modulator_states(divider, falls[1:], rises, F, G)
    assert codes[0] == 0


def test_modulator_states_refuse_garbled_edges():
    divider, falls, rises = modulator_edges()
    with pytest.raises(BenchError):
        loop.modulator_states(divider, falls, rises[::-1], F, G)
    with pytest.raises(BenchError):
        loop.modulator_states(divider, falls, rises, 65536, G)
    with pytest.raises(BenchError):
        loop.modulator_states([numpy.nan], falls, rises, F, G)


def linear_dtc(step=TV / G, bend=None):
    """A DTC table of 32 codes, 90 ps at code 0, optionally bent by 1 ps at code 99."""
    codes = [round(index * 255 / 31) for index in range(32)]
    return [(code, 90e-12 + code * step + (1e-12 if code == bend else 0.0)) for code in codes]


def test_dtc_residuals_of_a_matched_and_a_bent_table():
    residues = numpy.array([65536 - F, 65536, F, 2 * F])
    codes = numpy.array([26, 0, 104, 78])
    matched = loop.dtc_residuals(residues, codes, linear_dtc(), TV)
    assert numpy.allclose(matched, [(1 - (65536 - F) / 65536 - 26 / G) * TV, 0.0, (1 - F / 65536 - 104 / G) * TV,
                                    (1 - 2 * F / 65536 - 78 / G) * TV], atol=1e-16)
    assert numpy.all(numpy.abs(matched) < 0.01e-12)
    print("a table 1 ps late at code 99 makes code 99 ask 1 ps less")
    bent = loop.dtc_residuals([65536 - 99 * 65536 // G], [99], linear_dtc(bend=99), TV)
    straight = loop.dtc_residuals([65536 - 99 * 65536 // G], [99], linear_dtc(), TV)
    assert bent[0] - straight[0] == pytest.approx(-1e-12, abs=1e-16)
    print("a DTC step 1% long: code 104 delays 2.0 ps more than 0.8 of a period")
    long = loop.dtc_residuals([F], [104], linear_dtc(step=1.01 * TV / G), TV)
    assert long[0] == pytest.approx(-0.01 * 104 * TV / G, abs=0.01e-12)


@pytest.mark.parametrize("rows", [linear_dtc()[:-1], linear_dtc() + [(255, 1e-9)], [(0, 1e-10), (255, "x")], []])
def test_dtc_residuals_refuse_a_garbled_table(rows):
    with pytest.raises(BenchError):
        loop.dtc_residuals([F], [104], rows, TV)


def test_dtc_residuals_refuse_codes_out_of_range():
    with pytest.raises(BenchError):
        loop.dtc_residuals([F], [256], linear_dtc(), TV)
    with pytest.raises(BenchError):
        loop.dtc_residuals([F, F], [104], linear_dtc(), TV)


def test_table_step_from_the_ends_of_the_table_in_any_order():
    rows = linear_dtc(step=2e-12, bend=99)
    step, intrinsic = loop.table_step(rows)
    print(f"step {step * 1e12:.3f} ps, code 0 at {intrinsic * 1e12:.1f} ps")
    assert step == pytest.approx(2e-12, rel=1e-9)
    assert intrinsic == pytest.approx(90e-12, rel=1e-9)
    assert loop.table_step(list(reversed(rows))) == pytest.approx((step, intrinsic), rel=1e-12)
    print("a line falling with code gives a step below zero")
    falling = [(code, 600e-12 - 2e-12 * code) for code, _ in rows]
    assert loop.table_step(falling)[0] == pytest.approx(-2e-12, rel=1e-9)


@pytest.mark.parametrize("rows", [linear_dtc()[1:], linear_dtc()[:-1], [(0, 1e-10), (255, "x")], [], None])
def test_table_step_refuses_a_table_without_both_ends(rows):
    with pytest.raises(BenchError):
        loop.table_step(rows)


def pump_table(balance=0.65e-12, slope=-23e-6):
    """A pump charge table at the skews of the model bench, linear through a balance point."""
    skews = [step * 1e-12 for step in range(-20, 21, 5)] + [-100e-12, -60e-12, 60e-12, 100e-12]
    return [(skew, slope * (skew - balance)) for skew in skews]


def test_locked_offset_is_the_balance_point_less_the_mean_residual():
    assert loop.locked_offset(pump_table(), [0.0]) == pytest.approx(0.65e-12, abs=1e-17)
    residuals = [1e-12, -1e-12, 2e-12]
    assert loop.locked_offset(pump_table(), residuals) == pytest.approx(0.65e-12 - 2e-12 / 3, abs=1e-17)
    print("the table given in either order")
    assert loop.locked_offset(pump_table()[::-1], residuals) == pytest.approx(0.65e-12 - 2e-12 / 3, abs=1e-17)
    print("a bent table: charge halves above the balance point, so the offset moves up")
    bent = [(skew, charge / 2 if skew > 0.65e-12 else charge) for skew, charge in pump_table()] + [(0.65e-12, 0.0)]
    assert loop.locked_offset(bent, [-1e-12, 1e-12]) == pytest.approx(0.65e-12 + 1e-12 / 3, abs=1e-16)


def test_locked_offset_refuses_a_table_without_a_balance():
    with pytest.raises(BenchError):
        loop.locked_offset([(skew, abs(charge) + 1e-18) for skew, charge in pump_table()], [0.0])
    with pytest.raises(BenchError):
        loop.locked_offset(pump_table(), [numpy.nan])
    with pytest.raises(BenchError):
        loop.locked_offset(pump_table()[:1], [0.0])


def test_place_edges_puts_each_edge_on_its_target():
    trial = 1e-9 + PERIOD * numpy.arange(4)
    free = numpy.array([-127e-12, -176e-12, -176.5e-12, -177e-12])
    targets = numpy.array([0.6e-12, 2.5e-12, 0.1e-12, -0.1e-12])
    rises = loop.place_edges(trial, free, targets, 6, step=40e-12)
    print("edges 0 and 1 each on their own, the grid from edge 2 on, the step from edge 1 on")
    assert rises[0] == pytest.approx(trial[0] - 127.6e-12, abs=1e-18)
    assert rises[1] == pytest.approx(trial[1] - 178.5e-12 - 40e-12, abs=1e-18)
    grid = trial[2] - 176.6e-12
    assert numpy.allclose(rises[2:], grid + PERIOD * numpy.arange(4) - 40e-12, atol=1e-18)
    print("a later rise makes the skew smaller: a skew above its target moves the rise later")
    assert loop.place_edges(trial, free + 1e-12, targets, 4)[0] > loop.place_edges(trial, free, targets, 4)[0]


def test_place_edges_refuses_garbled_input():
    trial = 1e-9 + PERIOD * numpy.arange(4)
    with pytest.raises(BenchError):
        loop.place_edges(trial, numpy.zeros(3), numpy.zeros(4), 6)
    with pytest.raises(BenchError):
        loop.place_edges(trial[:2], numpy.zeros(2), numpy.zeros(2), 6)
    with pytest.raises(BenchError):
        loop.place_edges(trial, numpy.full(4, numpy.nan), numpy.zeros(4), 6)


# Start's frequency and Vc

def clock(segments, start=1.5e-9):
    """Rising edges of a clock that runs each (duration, frequency) segment in turn."""
    edges, now = [start], start
    for duration, frequency in segments:
        end = now + duration
        while edges[-1] + 1 / frequency <= end:
            edges.append(edges[-1] + 1 / frequency)
        now = end
    return numpy.array(edges)


def start_errors(edges, time, vc, preset, kvco, aim=4.05e9):
    windows = loop.window_frequencies(edges, 1.5e-9, 31.5e-9)
    return [loop.at_preset(f, loop.mean_level(time, vc, begin, end), preset, kvco) / aim - 1
            for begin, end, f in windows]


def test_window_frequencies_see_each_window_and_the_worst_in_either_order():
    time = numpy.linspace(0, 32e-9, 3201)
    vc = numpy.full_like(time, 0.35)
    for order in ((+30e-6, -10e-6), (-10e-6, +30e-6)):
        edges = clock([(10e-9, 4.05e9), (10e-9, 4.05e9 * (1 + order[0])), (10e-9, 4.05e9 * (1 + order[1]))])
        errors = start_errors(edges, time, vc, 0.35, -7e9)
        assert errors[0] == pytest.approx(0.0, abs=1e-6)
        assert errors[1:] == pytest.approx(list(order), abs=1.5e-6)
        assert max(abs(error) for error in errors) == pytest.approx(30e-6, abs=1.5e-6)


def test_a_ring_slowed_by_its_vc_is_referred_to_the_preset():
    print("Vc 10 uV high with a gain of -7 GHz/V runs 17.3 ppm slow; at the preset it runs on the aim")
    time = numpy.linspace(0, 32e-9, 3201)
    edges = clock([(30e-9, 4.05e9 - 7e9 * 10e-6)])
    high = numpy.full_like(time, 0.35001)
    assert start_errors(edges, time, high, 0.35001, -7e9)[0] == pytest.approx(-17.28e-6, abs=1e-6)
    assert max(abs(error) for error in start_errors(edges, time, high, 0.35, -7e9)) < 1e-6
    assert start_errors(edges, time, high, 0.35, 7e9)[0] == pytest.approx(-34.6e-6, abs=1e-6)


def test_start_measures_refuse_garbled_input():
    with pytest.raises(BenchError):
        loop.window_frequencies(clock([(5e-9, 4.05e9)]), 1.5e-9, 31.5e-9)
    with pytest.raises(BenchError):
        loop.window_frequencies(clock([(30e-9, 4.05e9)])[::-1], 1.5e-9, 31.5e-9)
    with pytest.raises(BenchError):
        loop.window_frequencies(clock([(30e-9, 4.05e9)]), 1.5e-9, 9e-9)
    time = numpy.linspace(0, 32e-9, 3201)
    with pytest.raises(BenchError):
        loop.mean_level(time, numpy.zeros(5), 1e-9, 2e-9)
    with pytest.raises(BenchError):
        loop.mean_level(time, numpy.zeros_like(time), 1e-9, 40e-9)
    with pytest.raises(BenchError):
        loop.vc_departure(time, numpy.full_like(time, numpy.nan), 1e-9, 0.35)


def test_vc_departure_counts_from_the_first_edge_in_either_sign():
    time = numpy.linspace(0, 32e-9, 3201)
    vc = numpy.full_like(time, 0.35)
    vc[time < 1e-9] += 1e-3
    vc[(time > 10e-9) & (time < 11e-9)] -= 6e-6
    assert loop.vc_departure(time, vc, 1.5e-9, 0.35) == pytest.approx(6e-6, abs=1e-12)
    vc[(time > 20e-9) & (time < 21e-9)] += 8e-6
    assert loop.vc_departure(time, vc, 1.5e-9, 0.35) == pytest.approx(8e-6, abs=1e-12)


def test_window_frequencies_fit_every_edge_through_edge_noise():
    print("edges 0.2 ps early and late in turn: the fitted frequency stays within 5 ppm, the ends' 40 ppm")
    edges = clock([(30e-9, 4.05e9 * (1 + 50e-6))])
    noisy = edges + numpy.where(numpy.arange(edges.size) % 2 == 0, 0.2e-12, -0.2e-12)
    ends = []
    for first, last, frequency in loop.window_frequencies(noisy, 1.5e-9, 31.5e-9):
        assert (frequency / 4.05e9 - 1) == pytest.approx(50e-6, abs=5e-6)
        inside = noisy[(noisy >= first) & (noisy <= last)]
        ends.append(abs((inside.size - 1) / (last - first) / 4.05e9 - 1 - 50e-6))
    assert max(ends) > 20e-6


def test_vc_lateness_of_a_vc_step():
    print("Vc 10 uV high for 10 ns at -7 GHz/V: 70 kHz slow, the ring's edges 0.173 ps late after it")
    time = numpy.linspace(0, 30e-9, 30001)
    vc = numpy.where((time >= 5e-9) & (time < 15e-9), 0.35001, 0.35)
    late = loop.vc_lateness(time, vc, 0.35, -7e9, 4.05e9, [4e-9, 10e-9, 20e-9])
    assert late == pytest.approx([0.0, 0.0864e-12, 0.1728e-12], abs=0.001e-12)
    assert loop.vc_lateness(time, vc, 0.35, 7e9, 4.05e9, [20e-9])[0] == pytest.approx(-0.1728e-12, abs=0.001e-12)
    with pytest.raises(BenchError):
        loop.vc_lateness(time, vc, 0.35, -7e9, 4.05e9, [40e-9])
    with pytest.raises(BenchError):
        loop.vc_lateness(time, vc[:-1], 0.35, -7e9, 4.05e9, [4e-9])


def test_snapshot_measures_the_dump_node_from_the_preset():
    print("Vc moved 12 mV in the settling run and the dump node followed: refused against the preset")
    wave = settling_wave(0.5e-3, vc=0.3146)
    core.snapshot(wave, 0.35, 1.5e-9, 2e-3)
    with pytest.raises(BenchError):
        core.snapshot(wave, 0.35, 1.5e-9, 2e-3, 0.3266)
    core.snapshot(settling_wave(0.5e-3, vc=0.3266), 0.35, 1.5e-9, 2e-3, 0.3266)


def test_same_rounding_needs_one_offset_on_every_cycle():
    print("codes 25, 0, 101, 76, 50 against 27, 2, 103, 78, 52 round alike; 28, 2, 103, 78, 53 do not")
    transistor = numpy.tile([25, 0, 101, 76, 50], 6)
    assert loop.same_rounding(transistor + 2, transistor)
    assert loop.same_rounding(transistor, transistor + 2)
    other = numpy.tile([28, 2, 103, 78, 53], 6)
    assert not loop.same_rounding(other, transistor)
    assert not loop.same_rounding(transistor, other)
    assert loop.code_match(other, transistor) == pytest.approx(1.0)
    with pytest.raises(BenchError):
        loop.same_rounding([], [])
    with pytest.raises(BenchError):
        loop.same_rounding(transistor[:-1], transistor)


def test_local_gain_fits_the_runs_near_the_lock_point():
    print("runs on a -8 GHz/V line near 0.36 V, one far run off it: the fit gives -8 GHz/V")
    line = [(vc, 4.05e9 - 8e9 * (vc - 0.36)) for vc in (0.35, 0.3599, 0.36, 0.37)]
    far = [(0.45, 3.0e9)]
    assert loop.local_gain(line + far, 0.36) == pytest.approx(-8e9, rel=1e-6)
    assert loop.local_gain(far + line[::-1], 0.36) == pytest.approx(-8e9, rel=1e-6)
    print("a 0.05 MHz error on one of two close runs moves a secant by 6%, the fit by less than 1%")
    noisy = line[:1] + [(0.3599, line[1][1] + 5e4)] + line[2:]
    assert loop.local_gain(noisy, 0.36) == pytest.approx(-8e9, rel=0.01)
    print("rising gain keeps its sign")
    assert loop.local_gain([(v, 4e9 + 5e9 * v) for v in (0.35, 0.36)], 0.36) == pytest.approx(5e9, rel=1e-6)


def test_local_gain_refuses_too_few_or_broken_runs():
    print("runs too close together, too few near the lock point, or not finite: the gain fails")
    with pytest.raises(BenchError):
        loop.local_gain([(0.36, 4.05e9), (0.3601, 4.0499e9)], 0.36)
    with pytest.raises(BenchError):
        loop.local_gain([(0.36, 4.05e9), (0.45, 3.3e9)], 0.36)
    with pytest.raises(BenchError):
        loop.local_gain([(0.35, 4.1e9), (0.36, float("nan"))], 0.36)
    with pytest.raises(BenchError):
        loop.local_gain([], 0.36)


# analog core ports

def test_core_wires_the_sampler_by_its_pins():
    root = spice.ROOT
    sampler = core.ports((root / "circuits/sampler.sp").read_text(), "sampler")
    print("sampler pins:", sampler)
    assert sampler == core.SAMPLER_PORTS
    core.check_sampler((root / "circuits/sampler.sp").read_text())
    analog = (root / "circuits/duffel_clock_analog.sp").read_text()
    line = [line for line in analog.splitlines() if line.startswith("xsampler ")]
    assert line == ["xsampler ref_d clk_div sampler_zero trim0 trim1 trim2 trim3 trim4 early vdd vss sampler"]


def test_core_blocks_carry_every_sampler_cell():
    root = spice.ROOT
    cells = spice.subcircuits((root / "circuits/sampler.sp").read_text())
    print("sampler file cells:", sorted(cells), "transistor blocks:", core.TRANSISTOR_BLOCKS)
    assert sorted(cells) == sorted(core.TRANSISTOR_BLOCKS)


def test_core_decks_give_every_core_port():
    root = spice.ROOT
    ports = core.ports((root / "circuits/duffel_clock_analog.sp").read_text(), "duffel_clock_analog")
    for name in ("trim0", "trim4", "sampler_zero", "early"):
        assert name in ports
    for deck in ("benches/loop/loop.sp", "benches/loop/start.sp", "benches/power/power.sp"):
        text = (root / deck).read_text()
        match = re.search(r"^xdut (.*?) duffel_clock_analog$", text.replace("\n+ ", " "), re.MULTILINE)
        print(deck, "instance nets:", len(match.group(1).split()) if match else None)
        assert match and match.group(1).split() == ports
        # trim code 16 and the auto-zero low from the register stand-ins, early into a kit inverter
        assert "Rtrim4 register_high trim4 1k" in text and "Rtrim0 register_low trim0 1k" in text
        assert "Rsampler_zero register_low sampler_zero 1k" in text
        assert "xearly_load early vdd vss early_inverted INVx1_ASAP7_75t_R" in text


@pytest.mark.parametrize("text", [
    "* nothing\n",
    ".subckt sampler ref_d clk_div trim0 trim1 trim2 trim3 trim4 early vdd vss\n.ends sampler\n",
    ".subckt sampler clk_div ref_d zero trim0 trim1 trim2 trim3 trim4 early vdd vss\n.ends sampler\n",
])
def test_check_sampler_refuses_other_pins(text):
    with pytest.raises(BenchError):
        core.check_sampler(text)


def test_ports_read_continuation_lines():
    text = ".subckt cell a b\n+ c d $ note\nNx a b c d nmos_rvt\n.ends cell\n"
    assert core.ports(text, "cell") == ["a", "b", "c", "d"]


def test_input_only_core_swaps_the_sampler_for_its_input_cell(tmp_path):
    print("the core copy carries sampler_input on ref_d and clk_div, early held low, and nothing else moved")
    path = core.input_only_core(tmp_path)
    text = path.read_text()
    source = core.CORE_SOURCE.read_text()
    swapped = [line for line in text.splitlines() if line.startswith("xsampler ")]
    assert swapped == ["xsampler ref_d clk_div sampler_zero sampler_zero_n sampler_clock1 sampler_clock_spare "
                       "sampler_clock2 sampler_data1 sampler_data_zero sampler_data2 vdd vss sampler_input"]
    assert "Rearly_low early vss 1k" in text
    kept = [line for line in source.splitlines() if not line.startswith("xsampler ")]
    assert [line for line in text.splitlines() if line in kept] == kept
    assert " sampler\n" not in text


def test_input_only_core_refuses_a_core_without_one_sampler(tmp_path):
    print("a core with no sampler line, two, or a sampler line of the wrong pins is refused")
    source = core.CORE_SOURCE.read_text()
    line = next(line for line in source.splitlines() if line.startswith("xsampler "))
    for name, text in (("none", source.replace(line, "")), ("two", source.replace(line, line + "\n" + line)),
                       ("pins", source.replace(line, line.replace(" early ", " "))), ):
        path = tmp_path / f"{name}.sp"
        path.write_text(text)
        with pytest.raises(BenchError):
            core.input_only_core(tmp_path, path)
    with pytest.raises(BenchError):
        core.input_only_core(tmp_path, tmp_path / "missing.sp")


def test_preset_starts_the_sampler_input_nets_at_their_levels(tmp_path):
    print("at 0.665 V: clock1, clock_spare, data1, data_zero and zero_n high, clock2 and data2 low")
    core.write_preset(tmp_path, 0.35, sampler_vdd=0.665)
    words = (tmp_path / "preset.spice").read_text().split()
    for name in ("zero_n", "clock1", "clock_spare", "data1", "data_zero"):
        assert f"v(xdut.sampler_{name})=0.665" in words
    for name in ("clock2", "data2"):
        assert f"v(xdut.sampler_{name})=0" in words
    core.write_preset(tmp_path, 0.35)
    assert "sampler_" not in (tmp_path / "preset.spice").read_text()


def test_run_includes_a_parent_given_as_a_path(tmp_path, monkeypatch):
    print("a named parent comes from circuits/, a path is included as it is, a missing path fails")
    monkeypatch.setenv("DUFFEL_CWIRE", "0.15f")
    copy = tmp_path / "core_copy.sp"
    copy.write_text("* copy\n")
    (tmp_path / "decks").mkdir()
    deck = tmp_path / "decks" / "deck.sp"
    deck.write_text("* deck\nR1 a 0 1k\nV1 a 0 1\n.op\n.end\n")
    spice.run(deck, tmp_path, parents=["divider", copy])
    text = (tmp_path / "parents.spice").read_text()
    assert f'.include "{spice.ROOT / "circuits" / "divider.sp"}"' in text
    assert f'.include "{copy}"' in text
    with pytest.raises(BenchError):
        spice.run(deck, tmp_path, parents=[tmp_path / "missing.sp"])
