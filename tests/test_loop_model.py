"""Loop model tests"""

import cmath
import importlib.util
import math
from pathlib import Path

import pytest

# Load by path: benches/ holds a loop.py of its own
spec = importlib.util.spec_from_file_location("model_loop", Path(__file__).resolve().parents[1] / "model" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

# architecture's first cut at 4.05 GHz
FIRST_CUT = dict(icp=22.5e-6, r1=2.7e3, c1=60e-12, c2=4e-12, kvco=7e9, n=16.2, fref=250e6)

# Hand figures for the first cut. Above the zero the filter is R1 C1 / (C1 + C2), so
# fc = Icp R1 Kvco C1 / (2 pi N (C1 + C2)) = 3.917 MHz. At 3.918 MHz the zero adds
# atan(3.99) = 75.93 deg, the pole takes atan(0.249) = 14.00 deg and the delay
# 2 pi fc Tref / 2 = 2.82 deg, so the margin is 59.11 deg, or 61.93 deg with no delay.
HAND_CROSSOVER = 22.5e-6 * 2.7e3 * 7e9 * (60 / 64) / (2 * math.pi * 16.2)
HAND_MARGIN = 59.11


def plain_gain(f, icp, r1, c1, c2, kvco, n, fref):
    """G written as Icp Kvco (1 + s R1 C1) e^(-s T / 2) / (N (C1 + C2) s^2 (1 + s R1 Cs))."""
    s = 2j * math.pi * f
    series = c1 * c2 / (c1 + c2)
    return (icp * kvco * (1 + s * r1 * c1) * cmath.exp(-s / (2 * fref))
            / (n * (c1 + c2) * s * s * (1 + s * r1 * series)))


def test_first_cut_matches_hand_figures():
    print("first cut against hand figures")
    figures = loop.Loop(**FIRST_CUT).figures()
    assert figures["crossover_hz"] == pytest.approx(HAND_CROSSOVER, rel=0.005)
    assert figures["phase_margin_deg"] == pytest.approx(HAND_MARGIN, abs=0.1)


def test_first_cut_against_plain_gain():
    print("first cut against G in its plain form")
    model = loop.Loop(**FIRST_CUT)
    crossover = model.crossover()
    assert abs(plain_gain(crossover, **FIRST_CUT)) == pytest.approx(1, rel=1e-6)
    margin = math.degrees(cmath.phase(-plain_gain(crossover, **FIRST_CUT)))
    assert model.phase_margin() == pytest.approx(margin, abs=1e-6)
    bandwidth = model.bandwidth()
    for f, above in ((bandwidth * 0.99, True), (bandwidth * 1.01, False)):
        gain = plain_gain(f, **FIRST_CUT)
        assert (abs(gain / (1 + gain)) >= 1 / math.sqrt(2)) is above
    assert bandwidth == pytest.approx(6.373e6, rel=0.002)


def test_delay_costs_its_phase():
    print("sampling delay of half a reference period")
    model = loop.Loop(**FIRST_CUT)
    slow_reference = loop.Loop(**{**FIRST_CUT, "fref": 125e6})
    crossover = model.crossover()
    assert model.delay == pytest.approx(2e-9)
    assert crossover == pytest.approx(slow_reference.crossover(), rel=1e-9)
    lost = model.phase_margin() - slow_reference.phase_margin()
    assert lost == pytest.approx(math.degrees(2 * math.pi * crossover * 2e-9), rel=1e-6)
    assert lost == pytest.approx(2.82, abs=0.02)


def test_double_pump_current():
    print("twice the pump current")
    single = loop.Loop(**FIRST_CUT)
    double = loop.Loop(**{**FIRST_CUT, "icp": 45e-6})
    assert 1.7 < double.crossover() / single.crossover() < 2.0
    assert double.bandwidth() > 1.8 * single.bandwidth()


def test_capacitors_swapped():
    print("C1 and C2 swapped")
    swapped = loop.Loop(**{**FIRST_CUT, "c1": 4e-12, "c2": 60e-12})
    assert swapped.phase_margin() < 10


def test_resistor_tenth():
    print("R1 at a tenth")
    low = loop.Loop(**{**FIRST_CUT, "r1": 270.0})
    assert low.phase_margin() < 20
    assert low.crossover() < 2.5e6


def test_divide_ratio_lowers_gain():
    print("divide ratio 10 against 18")
    assert loop.Loop(**{**FIRST_CUT, "n": 10}).crossover() > loop.Loop(**{**FIRST_CUT, "n": 18}).crossover()


@pytest.mark.parametrize("name, value", [("icp", 0.0), ("r1", -2.7e3), ("kvco", math.nan),
                                         ("n", math.inf), ("c2", "4p"), ("fref", None)])
def test_bad_parameter_fails(name, value):
    print(f"bad {name} = {value!r}")
    with pytest.raises(loop.LoopError):
        loop.Loop(**{**FIRST_CUT, name: value})
