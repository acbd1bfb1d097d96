"""Model bench tests"""

import importlib.util
import math
from pathlib import Path

import pytest

from spice import BenchError

ROOT = Path(__file__).resolve().parents[1]


def load(name, path):
    """A module by path: benches/model.py and the model/ folder share the name model."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


model = load("model_bench", ROOT / "benches" / "model.py")
params = load("model_params", ROOT / "model" / "params.py")

FILTER = """* cells
.subckt loop_filter vc preset vmid vdd vss
Npreset_p presetb preset vdd vdd pmos_rvt nfin=1 l=20n
R1 vc zero {2.7k*rscale}
C1 zero vss {60p*cscale}
C2 vc vss {4p*cscale}
Cw_zero zero vss {cwire*cscale}
.ends loop_filter
"""

REGISTERS = """localparam logic [7:0] RESET_ICP_K = 8'd32;
localparam logic [7:0] RESET_KBAND [16] = '{8'd40, 8'd38, 8'd36, 8'd34, 8'd32, 8'd30, 8'd28, 8'd26,
                                              8'd24, 8'd22, 8'd20, 8'd18, 8'd16, 8'd14, 8'd12, 8'd10};
"""


def linear_table(top_ghz=5.0, slope_ghz=10.0, ratio=0.92):
    """Sixteen bands, band b at top_ghz ratio^b at 0.25 V, falling slope_ghz ratio^b per volt."""
    rows = []
    for band in range(16):
        scale = ratio ** band
        for vc in (0.25, 0.30, 0.35, 0.40, 0.45):
            rows.append((band, vc, scale * (top_ghz - slope_ghz * (vc - 0.25))))
    return rows


def test_filter_values_scaled():
    print("filter values with rscale 1.2 and cscale 0.8")
    r1, c1, c2 = model.filter_values(FILTER, 1.2, 0.8)
    assert r1 == pytest.approx(3240)
    assert c1 == pytest.approx(48e-12)
    assert c2 == pytest.approx(3.2e-12)


@pytest.mark.parametrize("change", [("C2 vc vss {4p*cscale}\n", ""),
                                    ("{60p*cscale}", "{60q*cscale}"),
                                    ("{2.7k*rscale}", "{2.7k}"),
                                    ("C2 vc vss", "C1 vc vss"),
                                    (".subckt loop_filter", ".subckt other_filter")])
def test_filter_values_garbled(change):
    print(f"garbled filter: {change}")
    with pytest.raises(BenchError):
        model.filter_values(FILTER.replace(*change), 1.0, 1.0)


def test_law_constants():
    print("pump law constants from a register source")
    icp_k, kband = model.law_constants(REGISTERS)
    assert icp_k == 32
    assert kband[0] == 40 and kband[6] == 28 and kband[15] == 10 and len(kband) == 16
    single = "localparam logic [7:0]  RESET_ICP_K = 8'd32;\nlocalparam logic [7:0]  RESET_KBAND = 8'd28;\n"
    assert model.law_constants(single) == (32, [28] * 16)


@pytest.mark.parametrize("change", [("8'd10}", "}"), ("RESET_ICP_K", "RESET_GAIN"), ("8'd12,", "8'hC,"),
                                    ("8'd32", "8'd0"), ("RESET_KBAND", "RESET_BAND")])
def test_law_constants_garbled(change):
    print(f"garbled register source: {change}")
    with pytest.raises(BenchError):
        model.law_constants(REGISTERS.replace(*change))


def test_pump_code():
    print("pump law at 4.05 GHz, at its rounding point and at both clamps")
    assert model.pump_code(32, 16, 28) == 18
    assert model.pump_code(32, 18, 28) == 21
    assert model.pump_code(10, 15, 4) == 38        # 37.5 rounds up
    assert model.pump_code(10, 13, 4) == 33        # 32.5 rounds up
    assert model.pump_code(31, 10, 255) == 1
    assert model.pump_code(255, 18, 10) == 63


def test_lock_point_and_slope():
    print("lock point inside and beyond a linear band")
    curve = model.curves(linear_table())[0]
    vc, slope = model.lock_point(curve, 4.5e9)
    assert vc == pytest.approx(0.30) and slope == pytest.approx(10e9)
    vc, _ = model.lock_point(curve, 2.8e9)
    assert vc == pytest.approx(0.47)
    bent = [(0, 0.25, 5.0), (0, 0.35, 4.0), (0, 0.45, 3.5)] + [row for row in linear_table() if row[0]]
    vc, slope = model.lock_point(model.curves(bent)[0], 3.75e9)
    assert vc == pytest.approx(0.40) and slope == pytest.approx(5e9)
    assert model.frequency_at(model.curves(bent)[0], 0.30) == pytest.approx(4.5e9)
    vc, slope = model.lock_point(model.curves(bent)[0], 4.0e9)
    assert vc == pytest.approx(0.35) and slope == pytest.approx(7.5e9)
    assert model.slope_at(model.curves(bent)[0], 0.325) == pytest.approx(8.75e9)
    assert model.slope_at(model.curves(bent)[0], 0.20) == pytest.approx(10e9)


def test_curves_reject_bad_tables():
    print("tuning tables that rise, hold NaN or lack a band")
    table = linear_table()
    with pytest.raises(BenchError):
        model.curves([(band, vc, -f if band == 3 else f) for band, vc, f in table])
    with pytest.raises(BenchError):
        model.curves([(band, vc, math.nan if band == 5 and vc == 0.35 else f) for band, vc, f in table])
    with pytest.raises(BenchError):
        model.curves([row for row in table if row[0] != 15])
    assert model.curves(table[::-1])[7][1][0] == model.curves(table)[7][1][0]


def test_search_picks_nearest_band():
    print("band search on a table with 8% band steps, vmid 0.35 V")
    table_curves = model.curves(linear_table())
    at_mid = [model.frequency_at(table_curves[band], 0.35) for band in range(16)]
    for band in (0, 3, 9, 14):
        assert model.search(table_curves, 0.35, at_mid[band] * 1.01) == band
        assert model.search(table_curves, 0.35, at_mid[band] * 0.99) == band
    # neighbour check, both sides of the midpoint between bands 4 and 5
    middle = (at_mid[4] + at_mid[5]) / 2
    assert model.search(table_curves, 0.35, middle * 1.02) == 4
    assert model.search(table_curves, 0.35, middle * 0.98) == 5
    assert model.search(table_curves, 0.35, at_mid[0] * 1.5) == 0
    assert model.search(table_curves, 0.35, at_mid[15] * 0.5) == 15


def test_loop_rows_first_cut():
    print("first cut: 7 GHz/V at 4.05 GHz, code 18 at 1.25 uA")
    table = [(band, vc, 4.05 + 7 * (0.35 - vc)) for band in range(16) for vc in (0.25, 0.30, 0.35, 0.40, 0.45)]
    table = [(band, vc, f * 0.9 ** (band - 6)) for band, vc, f in table]
    law = (32, [28] * 16)
    rows = model.loop_rows(table, 0.35, (2.7e3, 60e-12, 4e-12), 1.25e-6, law, targets=(4.05e9,))
    row = rows[0]
    assert row["band"] == 6 and row["code"] == 18
    assert row["vc"] == pytest.approx(0.35) and row["kvco"] == pytest.approx(7e9)
    assert row["crossover_hz"] == pytest.approx(3.918e6, rel=0.003)
    assert row["phase_margin_deg"] == pytest.approx(59.11, abs=0.1)
    double = model.loop_rows(table, 0.35, (2.7e3, 60e-12, 4e-12), 2.5e-6, law, targets=(4.05e9,))[0]
    assert double["bandwidth_hz"] > 1.8 * row["bandwidth_hz"]


def test_loop_summary_both_orders():
    print("least and largest bandwidth and least margin in both orders")
    rows = [{"target_hz": 2.5e9, "band": 15, "code": 20, "bandwidth_hz": 3e6, "phase_margin_deg": 61.0},
            {"target_hz": 4.5e9, "band": 1, "code": 14, "bandwidth_hz": 9e6, "phase_margin_deg": 52.0}]
    for order in (rows, rows[::-1]):
        summary = model.loop_summary(order)
        assert summary["bw_min_mhz"][0] == pytest.approx(3.0)
        assert summary["bw_max_mhz"][0] == pytest.approx(9.0)
        assert summary["pm_min_deg"][0] == pytest.approx(52.0)
        assert summary["pm_min_deg"][1]["band"] == 1
    with pytest.raises(BenchError):
        model.loop_summary([])
    with pytest.raises(BenchError):
        model.loop_summary([{**rows[0], "bandwidth_hz": math.nan}])


def test_worse_thermal_both_orders():
    print("worse of two thermal ramps, figure by figure, in both orders")
    first = {"thermal_phase_error_ps": 12.0, "thermal_cycle_slips": 0, "thermal_band_changes": 1}
    second = {"thermal_phase_error_ps": 4.0, "thermal_cycle_slips": 2, "thermal_band_changes": 0}
    for pair in ((first, second), (second, first)):
        worse = model.worse_thermal(*pair)
        assert worse == {"thermal_phase_error_ps": 12.0, "thermal_cycle_slips": 2, "thermal_band_changes": 1}
    with pytest.raises(BenchError):
        model.worse_thermal(first, {"thermal_phase_error_ps": 1.0})


def test_outside_window():
    print("rows locked outside 0.25 to 0.45 V")
    rows = [{"vc": 0.24}, {"vc": 0.25}, {"vc": 0.45}, {"vc": 0.46}]
    assert model.outside_window(rows) == [rows[0], rows[3]]


def records(temperature=25.0):
    """A complete set of parameter records."""
    ring = [(t, band, vc, 4e9 - band * 1e8 - vc * 1e9) for t in (40.0, 105.0, temperature)
            for band in range(16) for vc in (0.25, 0.30, 0.35, 0.40, 0.45)]
    skews = [step * 1e-12 for step in range(-20, 21, 5)] + [-100e-12, -60e-12, 60e-12, 100e-12]
    return {"vdd": [(0.7,)], "temp": [(temperature,)], "fref": [(250e6,)], "ring": ring,
            "pump": [(t, 0.35, skew, -skew * 22.5e-6) for t in (40.0, 105.0, temperature) for skew in skews],
            "pump_current": [(t, vc / 10, 22.5e-6, 22.5e-6) for t in (40.0, 105.0, temperature) for vc in range(8)],
            "icp_step": [(1.25e-6,)],
            "dtc": [(t, code, 2e-10 + code * 1.9e-12) for t in (40.0, 105.0, temperature) for code in (0, 128, 255)],
            "filter": [(2700.0, 60e-12, 4e-12)], "vmid": [(t, 0.35) for t in (40.0, 105.0, temperature)],
            "sampler_offset": [(0.0,)],
            "sampler_trim_step": [(1e-12,)], "divider_delay": [(6e-11,)]}


def test_parameter_file_round_trip(tmp_path):
    print("parameter file written and read back")
    path = tmp_path / "parameters.txt"
    params.write(path, records(), comments=["test"])
    text = path.read_text()
    assert text.startswith("# test\n")
    assert "\nfilter 2700 6e-11 4e-12\n" in text
    assert "\nring 40 0 0.25 3.75e+09\n" in text
    assert "\nvmid 105 0.35\n" in text
    back = params.read(path)
    assert back["pump"][0] == pytest.approx((40.0, 0.35, -20e-12, 20e-12 * 22.5e-6))
    assert len(back["ring"]) == 3 * 16 * 5
    assert len(back["pump"]) == 3 * 13 and len(back["vmid"]) == 3


@pytest.mark.parametrize("line", ["vmid 25 0.35 0.36", "vmid 25 abc", "vmid 25 nan", "vmid 0.35", "vcm 25 0.35",
                                  "filter 2700 6e-11", "pump 25 0.35 1e-10", "pump_current 25 0.35 2.25e-5"])
def test_parameter_file_garbled(tmp_path, line):
    print(f"garbled parameter line {line!r}")
    path = tmp_path / "parameters.txt"
    params.write(path, records())
    # Replace the vmid of 25 C alone, or every line of another record
    key = ["vmid", "25"] if line.startswith("vmid") else line.split()[:1]
    kept = [old for old in path.read_text().splitlines() if old.split()[:len(key)] != key]
    path.write_text("\n".join(kept + [line]) + "\n")
    with pytest.raises(params.ParameterError):
        params.read(path)


@pytest.mark.parametrize("name", ["divider_delay", "dtc", "ring", "temp"])
def test_parameter_record_missing(tmp_path, name):
    print(f"parameter file without {name}")
    data = records()
    del data[name]
    with pytest.raises(params.ParameterError):
        params.write(tmp_path / "parameters.txt", data)


def test_parameter_coverage():
    print("ring without 105 C, a band short of points, pump without +-100 ps")
    data = records()
    params.check(data)
    with pytest.raises(params.ParameterError):
        params.check({**data, "ring": [row for row in data["ring"] if row[0] != 105.0]})
    with pytest.raises(params.ParameterError):
        params.check({**data, "ring": [row for row in data["ring"] if not (row[1] == 9 and row[2] == 0.45)]})
    with pytest.raises(params.ParameterError):
        params.check({**data, "pump": [row for row in data["pump"] if abs(row[2]) < 90e-12]})
    with pytest.raises(params.ParameterError):
        params.check({**data, "dtc": [row for row in data["dtc"] if row[0] != 25.0]})


@pytest.mark.parametrize("case, message", [
    ("pump without 105 C", "no pump table at 105 C"),
    ("pump without the corner", "no pump table at 25 C"),
    ("pump at 40 C without +-100 ps", "pump at 40 C, 0.35 V"),
    ("pump at 105 C on another Vc", "holds Vc points"),
    ("vmid without 40 C", "no vmid table at 40 C"),
    ("vmid twice at 105 C", "vmid given twice"),
])
def test_parameter_coverage_over_temperature(case, message):
    print(f"full records with {case}")
    data = records()
    broken = {
        "pump without 105 C": lambda: [row for row in data["pump"] if row[0] != 105.0],
        "pump without the corner": lambda: [row for row in data["pump"] if row[0] != 25.0],
        "pump at 40 C without +-100 ps": lambda: [row for row in data["pump"]
                                                  if row[0] != 40.0 or abs(row[2]) < 90e-12],
        "pump at 105 C on another Vc": lambda: [(row[0], 0.30 if row[0] == 105.0 else row[1], *row[2:])
                                                for row in data["pump"]],
        "vmid without 40 C": lambda: [row for row in data["vmid"] if row[0] != 40.0],
        "vmid twice at 105 C": lambda: data["vmid"] + [(105.0, 0.36)],
    }[case]()
    name = "vmid" if case.startswith("vmid") else "pump"
    with pytest.raises(params.ParameterError, match=message):
        params.check({**data, name: broken})


def flat_table(at_mid):
    """Bands whose frequency at 0.35 V is given, each falling 1% over the window."""
    return [(band, vc, f / 1e9 * (1 - 0.05 * (vc - 0.35))) for band, f in enumerate(at_mid)
            for vc in (0.25, 0.30, 0.35, 0.40, 0.45)]


def test_search_keeps_trial_on_a_tie():
    print("band search: the neighbour is kept only when strictly nearer")
    target = 4e9
    at_mid = [target * 1.08 ** (5 - band) for band in range(16)]
    at_mid[5] = target * (1 + 2.5 / 128)
    at_mid[6] = target * (1 - 1.5 / 128)
    assert model.search(model.curves(flat_table(at_mid)), 0.35, target) == 5
    at_mid[6] = target * (1 - 1.0 / 128)
    assert model.search(model.curves(flat_table(at_mid)), 0.35, target) == 6
    at_mid[5], at_mid[6] = target * (1 + 1.0 / 128), target * (1 - 2.5 / 128)
    assert model.search(model.curves(flat_table(at_mid)), 0.35, target) == 5


def test_pump_step():
    print("pump current per code from charges at +-60 and +-100 ps, and with up and down swapped")
    skews = [-100e-12, -60e-12, 0.0, 60e-12, 100e-12]
    points = [(skew, -22.5e-6 * skew + 1e-17) for skew in skews]
    assert model.pump_step(points) == pytest.approx(1.25e-6, rel=1e-9)
    with pytest.raises(BenchError):
        model.pump_step([(skew, -charge) for skew, charge in points])
    with pytest.raises(BenchError):
        model.pump_step(points[1:4])


@pytest.mark.parametrize("corner, expected", [
    (25.0, [(None, None), (40.0, 25.0), (105.0, 40.0)]),
    (125.0, [(None, None), (105.0, 125.0), (40.0, 105.0)]),
    (-40.0, [(None, None), (40.0, -40.0), (105.0, 40.0)]),
    (40.0, [(None, None), (105.0, 40.0)]),
])
def test_ring_tables_time_each_table_from_the_nearest(monkeypatch, corner, expected):
    print(f"ring tables at corner {corner:g} C: the corner's every band, 40 and 105 C on the drift bands")
    calls = []
    corner_table = linear_table()

    # Each table scales the linear one by 1 + T / 10^4, so that its source reads back from a row
    def fake_table(env, temperature=None, reference=None, margin=None, bands=tuple(range(16))):
        source = None if reference is None else round((reference[-1][2] / corner_table[-1][2] - 1) * 1e4, 6)
        calls.append((temperature, source, margin, tuple(bands)))
        scale = 1 + (corner if temperature is None else temperature) / 1e4
        return [(band, vc, frequency * scale) for band, vc, frequency in corner_table if band in bands]

    monkeypatch.setattr(model, "ring_table", fake_table)
    tables, measured = model.ring_tables({"temp": corner})
    assert [(temperature, source) for temperature, source, _, _ in calls] == expected
    assert sorted(tables) == sorted(measured) == sorted({corner, 40.0, 105.0})
    assert calls[0][3] == tuple(range(16))
    assert all(bands == model.DRIFT_BANDS for _, _, _, bands in calls[1:])
    ring = model.bench_module("ring")
    for temperature, source, margin, _ in calls[1:]:
        assert margin == pytest.approx(ring.temperature_margin(temperature - source))
    for temperature, table in tables.items():
        assert len(table) == 80
        scale = 1 + temperature / 1e4
        assert all(frequency == pytest.approx(ring_frequency * scale, rel=1e-12)
                   for (_, _, frequency), (_, _, ring_frequency) in zip(table, corner_table))


def drift_rows(ratio, bands=(0, 3, 6, 9, 12, 15)):
    """The linear table at another temperature on some bands, each scaled by ratio(band, vc)."""
    return [(band, vc, frequency * ratio(band, vc)) for band, vc, frequency in linear_table() if band in bands]


def test_scaled_ring_known_answer():
    print("bands between the measured ones take the corner's table times the interpolated ratio")
    table = model.scaled_ring(linear_table(), drift_rows(lambda band, vc: 1 + 0.002 * band - 0.1 * (vc - 0.35)))
    assert len(table) == 80
    for (band, vc, frequency), (_, _, corner) in zip(table, linear_table()):
        assert frequency == pytest.approx(corner * (1 + 0.002 * band - 0.1 * (vc - 0.35)), rel=1e-12)

    # A ratio that bends between two measured bands is taken as the straight line between them
    bent = model.scaled_ring(linear_table(), drift_rows(lambda band, vc: 1.03 if band == 3 else 1.0))
    ratios = {band: frequency / corner for (band, vc, frequency), (_, _, corner) in zip(bent, linear_table())}
    assert [round(ratios[band], 6) for band in range(7)] == [1.0, 1.01, 1.02, 1.03, 1.02, 1.01, 1.0]


@pytest.mark.parametrize("case", ["no last band", "no first band", "a Vc missing", "a band twice", "empty"])
def test_scaled_ring_refuses_garbled_rows(case):
    print(f"scaled ring refuses {case}")
    rows = drift_rows(lambda band, vc: 1.01)
    rows = {"no last band": [row for row in rows if row[0] != 15],
            "no first band": [row for row in rows if row[0] != 0],
            "a Vc missing": [row for row in rows if not (row[0] == 6 and row[1] == 0.30)],
            "a band twice": rows + rows[:1],
            "empty": []}[case]
    with pytest.raises(BenchError):
        model.scaled_ring(linear_table(), rows)


def dtc_table(step=2e-12, offset=100e-12):
    """Delay of each listed code, a line."""
    return [(code, offset + step * code) for code in model.DTC_CODES]


def test_scaled_dtc_known_answer():
    print("codes between the measured ones take the corner's delay times the interpolated ratio")
    measured = [(code, delay * (1.01 + 1e-4 * code)) for code, delay in dtc_table() if code in model.DRIFT_DTC_CODES]
    table = model.scaled_dtc(dtc_table(), measured)
    assert [code for code, _ in table] == list(model.DTC_CODES)
    for (code, delay), (_, corner) in zip(table, dtc_table()):
        assert delay == pytest.approx(corner * (1.01 + 1e-4 * code), rel=1e-12)
    falling = [(code, delay * (0.99 - 1e-4 * code)) for code, delay in dtc_table() if code in model.DRIFT_DTC_CODES]
    assert model.scaled_dtc(dtc_table(), falling)[5][1] == pytest.approx(dtc_table()[5][1] * (0.99 - 1e-4 * 41))


@pytest.mark.parametrize("case", ["no last code", "no first code", "a code of no corner row", "a code twice", "empty"])
def test_scaled_dtc_refuses_garbled_rows(case):
    print(f"scaled DTC refuses {case}")
    rows = [(code, delay) for code, delay in dtc_table() if code in model.DRIFT_DTC_CODES]
    rows = {"no last code": rows[:-1], "no first code": rows[1:], "a code of no corner row": rows + [(1, 1e-10)],
            "a code twice": rows + rows[:1], "empty": []}[case]
    with pytest.raises(BenchError):
        model.scaled_dtc(dtc_table(), rows)


def divider_wave(delay, first_rise=0.18e-9, frequency=4.05e9, stop=10.2e-9):
    """clk_vco from 0.3 ns, and clk_div rising at power-up (unless first_rise is None) and then the delay
    after every 16th clk_vco rise."""
    import numpy
    time = numpy.arange(0.0, stop, 1e-12)
    vco = numpy.where((time > 0.3e-9) & (numpy.mod(time - 0.3e-9, 1 / frequency) < 0.5 / frequency), 0.7, 0.0)
    rises = ([] if first_rise is None else [first_rise]) + [0.3e-9 + 16 * cycle / frequency + delay
                                                            for cycle in range(1, 3)]
    div = numpy.zeros_like(time)
    for rise in rises:
        div[(time >= rise) & (time < rise + 1e-9)] = 0.7
    return {"time": time, "v(clk_vco)": vco, "v(clk_div)": div}


@pytest.mark.parametrize("delay, first_rise", [(20e-12, 0.18e-9), (45e-12, 0.18e-9), (20e-12, None)])
def test_divider_delay_drops_the_power_up_rise(monkeypatch, tmp_path, delay, first_rise):
    print(f"divider delay {delay * 1e12:g} ps from one period, power-up rise at {first_rise}")
    divider = model.bench_module("divider")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    seen = {}

    def fake_run(env, cells, name, frequency, sequence, whole=True):
        seen["sequence"] = sequence
        return divider_wave(delay, first_rise)

    monkeypatch.setattr(divider, "run_one", fake_run)
    env = {"netlist": str(netlist), "vdd": 0.7}
    assert model.divider_delay(env) == pytest.approx(delay, abs=1.5e-12)
    assert seen["sequence"] == [16]

    # A record with a single rise after the first clk_vco edge fails
    monkeypatch.setattr(divider, "run_one", lambda *args, **options: divider_wave(delay, stop=6e-9))
    with pytest.raises(BenchError):
        model.divider_delay(env)


def first_cut_table():
    """7 GHz/V at 4.05 GHz on band 6, 10% between bands."""
    table = [(band, vc, 4.05 + 7 * (0.35 - vc)) for band in range(16) for vc in (0.25, 0.30, 0.35, 0.40, 0.45)]
    return [(band, vc, f * 0.9 ** (band - 6)) for band, vc, f in table]


def test_spread_rows_scale_the_pump_current():
    print("iref at 0.85 and 1.15: the crossover against Icp R1 Kvco C1 / (2 pi N (C1 + C2)) at 4.05 GHz")
    law = (32, [28] * 16)
    rows = model.spread_rows(first_cut_table(), 0.35, (2.7e3, 60e-12, 4e-12), 1.25e-6, law, targets=(4.05e9,))
    assert list(rows) == [pytest.approx(0.85), pytest.approx(1.15)]
    for scale, (row,) in rows.items():
        hand = scale * 18 * 1.25e-6 * 2.7e3 * 7e9 / (2 * math.pi * 16.2) * 60 / 64
        print(f"x {scale:.2f}: crossover {row['crossover_hz'] / 1e6:.3f} MHz against {hand / 1e6:.3f} by hand")
        assert row["band"] == 6 and row["code"] == 18
        assert row["crossover_hz"] == pytest.approx(hand, rel=0.03)
    assert rows[1.15][0]["bandwidth_hz"] > 1.3 * rows[0.85][0]["bandwidth_hz"]


def test_spread_summary_both_orders():
    print("least and largest bandwidth and least margin over both ends of the spread, in both orders")
    low = [{"target_hz": 2.5e9, "band": 15, "code": 20, "bandwidth_hz": 3e6, "phase_margin_deg": 61.0},
           {"target_hz": 4.5e9, "band": 1, "code": 14, "bandwidth_hz": 5e6, "phase_margin_deg": 50.0}]
    high = [{**low[0], "bandwidth_hz": 4e6, "phase_margin_deg": 60.0},
            {**low[1], "bandwidth_hz": 9e6, "phase_margin_deg": 53.0}]
    for rows in ({0.85: low, 1.15: high}, {1.15: high[::-1], 0.85: low[::-1]}):
        summary = model.spread_summary(rows)
        assert list(summary) == ["bw_min_spread_mhz", "bw_max_spread_mhz", "pm_min_spread_deg"]
        assert summary["bw_min_spread_mhz"][0] == pytest.approx(3.0) and summary["bw_min_spread_mhz"][1]["scale"] == 0.85
        assert summary["bw_max_spread_mhz"][0] == pytest.approx(9.0) and summary["bw_max_spread_mhz"][1]["scale"] == 1.15
        assert summary["pm_min_spread_deg"][0] == pytest.approx(50.0)
        assert summary["pm_min_spread_deg"][1]["band"] == 1 and summary["pm_min_spread_deg"][1]["scale"] == 0.85
    with pytest.raises(BenchError):
        model.spread_summary({})
    with pytest.raises(BenchError):
        model.spread_summary({0.85: low, 1.15: []} | {1.15: [{**high[0], "phase_margin_deg": math.nan}]})


def test_spread_is_three_sigma_at_the_row_limit():
    print("the spread is 1 -+ 3 x 5%")
    assert model.IREF_SPREAD == (pytest.approx(0.85), pytest.approx(1.15))


def test_balance_known_answer():
    print("balance of a charge table offset by +3 ps, in both orders, and a table of the wrong sign")
    points = [(skew * 1e-12, -22.5e-6 * (skew - 3) * 1e-12) for skew in range(-20, 21, 5)]
    assert model.balance(points) == pytest.approx(3e-12, abs=1e-18)
    assert model.balance(points[::-1]) == pytest.approx(3e-12, abs=1e-18)
    with pytest.raises(BenchError):
        model.balance([(skew, -charge) for skew, charge in points])
    with pytest.raises(BenchError):
        model.balance([])


@pytest.mark.parametrize("corner, expected", [(25.0, [None, 40.0, 105.0]), (125.0, [None, 40.0, 105.0]),
                                              (-40.0, [None, 40.0, 105.0]), (40.0, [None, 105.0])])
def test_pump_tables_at_every_temperature(monkeypatch, corner, expected):
    print(f"pump tables at corner {corner:g} C, keyed by temperature")
    calls = []

    def fake_points(env, vc, skews, temperature=None):
        calls.append(temperature)
        return [(0.0, 0.0 if temperature is None else temperature)]

    monkeypatch.setattr(model, "pump_points", fake_points)
    tables = model.pump_tables({"temp": corner})
    assert sorted(calls, key=lambda value: -1e9 if value is None else value) == expected
    assert sorted(tables) == sorted({corner, 40.0, 105.0})
    for temperature, table in tables.items():
        assert list(table) == list(model.PUMP_VC)
        assert table[model.PUMP_VC[0]] == [(0.0, 0.0 if temperature == corner else temperature)]


@pytest.mark.parametrize("corner", [25.0, -40.0, 105.0])
def test_vmids_at_every_temperature(monkeypatch, corner):
    print(f"vmid at corner {corner:g} C, 40 and 105 C")
    monkeypatch.setattr(model, "vmid", lambda env, temperature=None: 0.3 if temperature is None else temperature / 1e3)
    mids = model.vmids({"temp": corner})
    assert mids[corner] == 0.3
    assert sorted(mids) == sorted({corner, 40.0, 105.0})
    assert all(mids[temperature] == temperature / 1e3 for temperature in (40.0, 105.0) if temperature != corner)


def test_write_parameters_keeps_each_temperature(tmp_path):
    print("the parameter file holds the pump and vmid of each temperature")
    data = records(125.0)
    tables = {}
    for temperature, band, vc, frequency in data["ring"]:
        tables.setdefault(temperature, []).append((band, vc, frequency / 1e9))
    dtc = {}
    for temperature, code, delay in data["dtc"]:
        dtc.setdefault(temperature, []).append((code, delay))
    pump = {temperature: {0.35: [(skew, charge * temperature / 100) for at, _, skew, charge in data["pump"]
                                 if at == temperature]} for temperature in (40.0, 105.0, 125.0)}
    mids = {40.0: 0.34, 105.0: 0.35, 125.0: 0.36}
    currents = {temperature: [(vc * 0.665 / 14, temperature * 1e-7, 2e-5) for vc in range(15)]
                for temperature in (40.0, 105.0, 125.0)}
    env = {"vdd": 0.665, "temp": 125.0, "corner": "ss"}
    path = tmp_path / "parameters.txt"
    model.write_parameters(path, env, tables, pump, currents, 1.25e-6, dtc, (3240.0, 72e-12, 4.8e-12), mids, 5e-11,
                           (1.5e-12, 0.9e-12))
    back = params.read(path)
    assert sorted(back["vmid"]) == [(40.0, 0.34), (105.0, 0.35), (125.0, 0.36)]
    at_40 = sorted(row[1:] for row in back["pump_current"] if row[0] == 40.0)
    assert len(at_40) == 15 and at_40[-1] == pytest.approx((0.665, 4e-6, 2e-5))
    at_105 = sorted(row[2:] for row in back["pump"] if row[0] == 105.0)
    assert at_105[0] == pytest.approx((-100e-12, 100e-12 * 22.5e-6 * 1.05))
    assert back["sampler_offset"] == [(1.5e-12,)]
    assert back["sampler_trim_step"] == [(0.9e-12,)]


def corner_folder(tmp_path):
    """A stand-in for spice.folder: a run folder with an ss header at 125 C."""
    def make(base, name):
        folder = tmp_path / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text("* ss\n.include models.pm\n.temp 125\n.param vdd=0.665\n")
        return folder
    return make


def test_pump_bench_runs_at_another_temperature(monkeypatch, tmp_path):
    print("the charge deck's run folder at 40 C keeps the corner's process and supply")
    pfd_cp = model.bench_module("pfd_cp")
    spice = model.bench_module("spice")
    monkeypatch.setattr(spice, "folder", corner_folder(tmp_path))
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    env = {"netlist": str(netlist), "dir": tmp_path, "header": "header", "vdd": 0.665}
    hot = pfd_cp.Bench(env, name="pump_t40", seeds=(), temperature=40.0).folder("run")
    assert (hot / "header.spice").read_text() == "* ss\n.include models.pm\n.temp 40\n.param vdd=0.665\n"
    corner = pfd_cp.Bench(env, name="pump", seeds=()).folder("corner")
    assert ".temp 125\n" in (corner / "header.spice").read_text()


def test_vmid_at_another_temperature(monkeypatch, tmp_path):
    print("vmid's operating point at 105 C, and a vmid far from mid-supply")
    spice = model.bench_module("spice")
    monkeypatch.setattr(spice, "folder", corner_folder(tmp_path))
    seen = {}

    def fake_run(deck, folder, **options):
        seen[folder.name] = (folder / "header.spice").read_text()
        return {"vmid_v": 0.3412 if "t105" in folder.name else 0.60}

    monkeypatch.setattr(spice, "run", fake_run)
    env = {"dir": tmp_path, "vdd": 0.665}
    assert model.vmid(env, 105.0) == pytest.approx(0.3412)
    assert ".temp 105\n" in seen["vmid_t105"]
    with pytest.raises(BenchError, match="far from mid-supply"):
        model.vmid(env)
    assert ".temp 125\n" in seen["vmid"]


def test_loop_bench_step_file_holds_the_corner_temperature(tmp_path):
    print("the loop bench's step-scope file: pump and vmid at the corner temperature, read back as step scope")
    loop = model.bench_module("loop")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FILTER)
    env = {"vdd": 0.665, "temp": 125.0, "corner": "ss", "netlist": str(netlist), "rscale": 1.2, "cscale": 1.2}
    skews = [step * 1e-12 for step in range(-20, 21, 5)] + [-100e-12, -60e-12, 60e-12, 100e-12]
    pump = [(skew, -skew * 22.5e-6) for skew in skews]
    points = [(vc, 4e9 - vc * 1e9) for vc in (0.25, 0.30, 0.35, 0.40, 0.45)]
    dtc = [(code, 2e-10 + code * 1.9e-12) for code in (0, 128, 255)]
    currents = [(vc * 0.665 / 14, 2e-5, 2e-5) for vc in range(15)]
    path = loop.model_parameters(tmp_path, env, 3, points, 5e-11, pump, currents, dtc, 0.3297)
    back = params.read(path, scope="step")
    assert back["vmid"] == [(125.0, 0.3297)]
    assert {row[:2] for row in back["pump"]} == {(125.0, 0.35)}
    assert {row[0] for row in back["pump_current"]} == {125.0} and len(back["pump_current"]) == 15
    assert params.band_of(back) == 3


def current_values(step=0.05, points=15, off=None):
    """Printed values of the pump current deck: 20 uA each way, the source falling to zero at VDD
    and the sink at 0 V over the last step."""
    values = {"points": float(points)}
    for index in range(points):
        level = index * step + (1e-3 if index == off else 0.0)
        values.update({f"sink_current_{index}": 2e-5 * min(1.0, index), f"vc_level_{index}": level,
                       f"source_current_{index}": 2e-5 * min(1.0, points - 1 - index)})
    return values


def test_current_rows_known_answer():
    print("pump current rows: Vc, source and sink from 0 V to VDD, in order")
    rows = model.current_rows(current_values(), 0.05)
    assert len(rows) == 15
    assert rows[0] == pytest.approx((0.0, 2e-5, 0.0))
    assert rows[-1] == pytest.approx((0.7, 0.0, 2e-5))
    assert rows[7] == pytest.approx((0.35, 2e-5, 2e-5))


@pytest.mark.parametrize("values, message", [(current_values(points=14), "14 points"),
                                             (current_values(off=3), "held at"),
                                             ({"points": 15.0}, "sink_current_0 missing")])
def test_current_rows_refuse_a_short_or_garbled_sweep(values, message):
    print(f"pump current rows from a garbled sweep: {message}")
    with pytest.raises(BenchError, match=message):
        model.current_rows(values, 0.05)


@pytest.mark.parametrize("corner, expected", [(25.0, [None, 40.0, 105.0]), (40.0, [None, 105.0])])
def test_current_tables_at_every_temperature(monkeypatch, corner, expected):
    print(f"pump current tables at corner {corner:g} C, keyed by temperature")
    calls = []

    def fake_currents(env, temperature=None):
        calls.append(temperature)
        return [(0.0, 1.0, 1.0 if temperature is None else temperature)]

    monkeypatch.setattr(model, "pump_currents", fake_currents)
    tables = model.current_tables({"temp": corner})
    assert calls == expected
    assert sorted(tables) == sorted({corner, 40.0, 105.0})
    assert tables[corner] == [(0.0, 1.0, 1.0)]
