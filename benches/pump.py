"""Charge pump bench"""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import pfd_cp  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, figure, say  # noqa: E402

STEP_DECK = "benches/pump/step.sp"
CURRENT_DECK = "benches/pump/current.sp"
UNIT_CURRENT = 1.25e-6
CODES = (6, 12, 18, 22, 30)
VC_POINTS = (0.25, 0.35, 0.45)
SETTLE_VC = 0.35
STEP_TIME = 0.5e-9
SETTLE_TIME = 4e-9
SETTLE_WINDOW = 2e-9
SLICE = 0.25e-9
# Each step is (name, enable before, code before, code after).
STEPS = (("enable", 0, 18, 18), ("code 0 to 18", 1, 0, 18), ("code 14 to 22", 1, 14, 22))
SIDES = ("sink", "source")
# Icp x R1 rises 1.25 times from -40 to 125 C, linear in temperature through its value at 25 C.
NOMINAL_REFERENCE = 10e-6
LAW_CODE = 18
LAW_RATIO = 1.25
LAW_COLD = -40.0
LAW_HOT = 125.0
LAW_CENTRE = 25.0


def code_bits(code, prefix, suffix=""):
    """Register levels (0 or 1) of the six pump code bits."""
    if not 0 <= code <= 63 or int(code) != code:
        raise BenchError(f"pump code {code} is outside 0 to 63")
    return {f"{prefix}{bit}{suffix}": (int(code) >> bit) & 1 for bit in range(6)}


def vc_sweep(points):
    """Start, stop and step of a dc sweep through evenly spaced Vc points."""
    if len(points) < 2:
        raise BenchError("Vc sweep: fewer than two points")
    steps = numpy.diff(points)
    if steps[0] <= 0 or not numpy.allclose(steps, steps[0], rtol=1e-6, atol=0.0):
        raise BenchError(f"Vc sweep: points {points} are not evenly rising")
    return float(points[0]), float(points[-1]), float(steps[0])


def current_error(current, code):
    """Departure in percent of a pump current from 1.25 uA times the code."""
    if code <= 0:
        raise BenchError(f"pump code {code} has no nominal current")
    if not numpy.isfinite(current) or current <= 0:
        raise BenchError(f"pump current {current} is not positive")
    return abs(current / (UNIT_CURRENT * code) - 1) * 100


def ratio_error(current, code, reference):
    """Departure in percent of a pump current from 1.25 uA times the code, scaled by the pump's
    own reference over its nominal 10 uA."""
    if not numpy.isfinite(reference) or reference <= 0:
        raise BenchError(f"pump reference {reference} is not positive")
    return current_error(current * NOMINAL_REFERENCE / reference, code)


def law_slope(ratio=LAW_RATIO, cold=LAW_COLD, hot=LAW_HOT, centre=LAW_CENTRE):
    """Relative slope per degree of a law linear in temperature that rises by ratio from cold to hot."""
    return (ratio - 1) / ((hot - centre) + ratio * (centre - cold))


def law_factor(temperature):
    """The law's value at a temperature (or an array of them) over its value at 25 C."""
    return 1 + law_slope() * (numpy.asarray(temperature, dtype=float) - LAW_CENTRE)


def law_product(temperature, code=LAW_CODE):
    """Icp x R1 of the law at a temperature, with R1 at its nominal (unit resistance)."""
    if not LAW_COLD <= temperature <= LAW_HOT:
        raise BenchError(f"temperature {temperature} C is outside {LAW_COLD:g} to {LAW_HOT:g} C")
    return UNIT_CURRENT * code * float(law_factor(temperature))


def law_error(current, rscale, temperature, code=LAW_CODE):
    """Signed departure in percent of Icp x R1 from its temperature law, R1 at rscale of nominal."""
    if not numpy.isfinite(current) or current <= 0:
        raise BenchError(f"pump current {current} is not positive")
    if not numpy.isfinite(rscale) or rscale <= 0:
        raise BenchError(f"resistor scale {rscale} is not positive")
    return (current * rscale / law_product(temperature, code) - 1) * 100


def slice_means(time_axis, current, start, stop, width=SLICE):
    """Mean current of each slice of a window, from the charge, which cancels solver ringing."""
    count = int(round((stop - start) / width))
    if count < 1:
        raise BenchError("settle: window shorter than one slice")
    edges = numpy.linspace(start, stop, count + 1)
    return [measure.charge(time_axis, current, first, last) / (last - first)
            for first, last in zip(edges, edges[1:])]


def settle_error(time_axis, current, final, start, settle=SETTLE_TIME, window=SETTLE_WINDOW):
    """Worst departure in percent from the final current over the window that begins one
    reference cycle after the step."""
    if not numpy.isfinite(final) or final <= 0:
        raise BenchError(f"settle: final current {final} is not positive")
    means = slice_means(time_axis, current, start + settle, start + settle + window)
    return measure.worst([abs(mean / final - 1) * 100 for mean in means], "max")


def step_errors(wave, final, start=STEP_TIME):
    """Settle errors of the sink and the source in one step run, keyed by side."""
    for column in ("time", "i(Vsink_meter)", "i(Vsource_meter)"):
        if column not in wave:
            raise BenchError(f"step: waveform lacks {column}")
    currents = {"sink": -wave["i(Vsink_meter)"], "source": wave["i(Vsource_meter)"]}
    return {side: settle_error(wave["time"], currents[side], final[side], start) for side in SIDES}


class Bench:
    """Runs of the pump decks at one corner."""

    def __init__(self, env):
        self.env = env
        self.base = env["dir"] / "pump"
        self.currents = {}

    def static(self, code, vc):
        """Sink, source and reference currents at a static code, one sweep over VC_POINTS."""
        if (code, vc) in self.currents:
            return self.currents[code, vc]
        if vc not in VC_POINTS:
            raise BenchError(f"Vc {vc} V is not a swept point")
        folder = spice.folder(self.base, f"current_code{code}")
        first, last, step = vc_sweep(VC_POINTS)
        params = {"vc_test": first, "vc_first": first, "vc_last": last,
                  "vc_step": step, **code_bits(code, "icp")}
        values = spice.run(CURRENT_DECK, folder, params=params)
        if spice.need(values, "points") != len(VC_POINTS):
            raise BenchError(f"code {code}: the sweep gave {values['points']:g} points")
        for index, point in enumerate(VC_POINTS):
            sink, source, level, reference = spice.need(
                values, *(f"{name}_{index}" for name in
                          ("sink_current", "source_current", "vc_level", "reference_current")))
            say(f"code {code}, Vc {point:.2f} V (held at {level:.3f} V): sink {sink * 1e6:.2f} uA, "
                f"source {source * 1e6:.2f} uA, reference {reference * 1e6:.2f} uA")
            if abs(level - point) > 5e-3:
                raise BenchError(f"code {code}: Vc held at {level:.3f} V, not {point:.3f} V")
            self.currents[code, point] = {"sink": sink, "source": source, "reference": reference}
        return self.currents[code, vc]

    def step(self, name, enable, before, after):
        """Worst settle error of both sides after one register step."""
        label = name.replace(" ", "_")
        folder = spice.folder(self.base, f"step_{label}")
        params = {"vc_test": SETTLE_VC, "en_before": enable, "en_after": 1,
                  "tstep": spice.spice_number(STEP_TIME), "tmin": "1p", "tmax": "20p",
                  "tstop": spice.spice_number(STEP_TIME + SETTLE_TIME + SETTLE_WINDOW + 0.1e-9),
                  **code_bits(before, "icp", "_before"), **code_bits(after, "icp", "_after")}
        values = spice.run(STEP_DECK, folder, params=params)
        if spice.need(values, "step_points") < 100:
            raise BenchError(f"step {name}: transient stopped early")
        errors = step_errors(spice.waveforms(folder / "step.dat"), self.static(after, SETTLE_VC))
        say(f"{name}: sink {errors['sink']:.2f}%, source {errors['source']:.2f}% "
            f"from {SETTLE_TIME * 1e9:.0f} ns after the write")
        return max(errors.values())


def body():
    """Step settling, current against the code, and gain over the Vc window."""
    env = spice.corner()
    bench = Bench(env)
    say(f"corner {env['corner']}: steps at Vc {SETTLE_VC} V, codes {CODES}, Vc {VC_POINTS} V")

    # step the enable and the code
    settle = [bench.step(*step) for step in STEPS]

    # compare the current with the code
    errors = []
    ratios = []
    for vc in VC_POINTS:
        for code in CODES:
            currents = bench.static(code, vc)
            errors += [current_error(currents[side], code) for side in SIDES]
            ratios += [ratio_error(currents[side], code, currents["reference"]) for side in SIDES]
    reference = bench.static(18, SETTLE_VC)["reference"]

    # compare Icp x R1 with its law
    law = bench.static(LAW_CODE, SETTLE_VC)
    departure = law_error((law["sink"] + law["source"]) / 2, env["rscale"], env["temp"])
    say(f"Icp x R1 at code {LAW_CODE}, {env['temp']:g} C, R x {env['rscale']:g}: "
        f"{departure:+.2f}% from the law ({LAW_RATIO:g} times from {LAW_COLD:g} to {LAW_HOT:g} C)")

    # sweep the gain about each lock point
    charge = pfd_cp.Bench(env, name="pump_gain", seeds=())
    gains = []
    centre = 0.0
    for vc in VC_POINTS:
        centre = charge.offset(0, vc, centre)
        currents = bench.static(pfd_cp.CODE, vc)
        gains.append(charge.gain(vc, centre, current=(currents["sink"] + currents["source"]) / 2)[0])

    figure("settle_error_pct", measure.worst(settle, "max"))
    figure("icp_error_pct", measure.worst(errors, "max"))
    figure("gain_error_pct", measure.worst(gains, "max"))
    figure("ratio_error_pct", measure.worst(ratios, "max"))
    figure("law_departure_pct", departure)
    figure("law_error_pct", abs(departure))
    figure("iref_ua", reference * 1e6)
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
