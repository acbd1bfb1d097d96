"""Reference spur bench"""

import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import core  # noqa: E402
import measure  # noqa: E402
import model  # noqa: E402
import pfd_cp  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, figure, say  # noqa: E402

DECK = "benches/spur/ripple.sp"
REFERENCE_HZ = model.REFERENCE_HZ
PERIOD = 1 / REFERENCE_HZ
FIRST_EDGE = 1e-9
CYCLES = 16
MEASURED_CYCLES = 8
# Take reltol 3e-4: at ss the ripple read 0.274, 0.305, 0.310 and 0.314 uV at 1e-3, 3e-4, 1e-4
# and 1e-5, for 0.43, 0.62, 0.94 and 1.64 CPU minutes.
RELTOL = 3e-4
STEPS = ["100p", "50p"]
SKEW_TOLERANCE = 0.5e-12
SETTLE_TOLERANCE = 0.1
SETTLE_FLOOR = 0.05e-6
CODE_SOURCES = 6


def steepest(rows):
    """The row whose lock point has the largest tuning gain in magnitude."""
    rows = list(rows)
    if not rows:
        raise BenchError("no lock points")
    gains = [abs(row["kvco"]) for row in rows]
    if not all(math.isfinite(gain) and gain > 0 for gain in gains):
        raise BenchError("a lock point has no finite tuning gain")
    return rows[gains.index(max(gains))]


def spur_dbc(kvco, amplitude, reference=REFERENCE_HZ):
    """Narrow-band FM sideband in dBc from a first-harmonic Vc ripple (V peak) and Kvco (Hz/V)."""
    if not (kvco > 0 and amplitude > 0 and reference > 0):
        raise BenchError(f"spur: Kvco {kvco}, ripple {amplitude} and fref {reference} must be positive")
    return 20 * math.log10(kvco * amplitude / (2 * reference))


class CodeBench(pfd_cp.Bench):
    """Runs of the detector and pump bench at a pump code of its own, nominal seed.

    Run at the gain sweep's tolerance: the ripple moves about 1.3 uV a ps of skew, so the
    search's 0.2 ps scatter would be as large as the ripple itself.
    """

    def __init__(self, env, code, deck=pfd_cp.DECK):
        super().__init__(env, name="offset", seeds=(), deck=deck, code=code, reltol=pfd_cp.GAIN_RELTOL,
                         step=pfd_cp.GAIN_STEP)


def offset(env, vc, code):
    """Static offset at one Vc and pump code, from the detector and pump bench at that code."""
    bench = CodeBench(env, code)

    # Refine the bracket's secant zero with one cycle there and a step along its slope
    return bench.offset(0, vc, bench.offset(0, vc, 0.0))


def ripple(wave, vdd, skew, cycles=MEASURED_CYCLES, reference=REFERENCE_HZ):
    """First-harmonic amplitude of the Vc ripple over the last cycles, its drift, and the mean
    detector skew of those cycles.

    The window half a window earlier must give the same amplitude, or the ripple is not yet
    periodic.
    """
    for name in ("time", "vc_ripple", "v(ref_d)", "v(clk_div)"):
        if name not in wave:
            raise BenchError(f"ripple: waveform lacks {name}")
    time, vc = wave["time"], wave["vc_ripple"]
    amplitude, slope = measure.first_harmonic(time, vc, reference, cycles)
    earlier = time <= time[-1] - cycles / (2 * reference)
    before = measure.first_harmonic(time[earlier], vc[earlier], reference, cycles)[0]
    if abs(amplitude - before) > SETTLE_TOLERANCE * amplitude + SETTLE_FLOOR:
        raise BenchError(f"ripple: {amplitude * 1e6:.3f} uV over the last {cycles} cycles, "
                         f"{before * 1e6:.3f} uV half a window earlier: not periodic yet")
    start = time[-1] - cycles / reference
    rises = measure.crossings(time, wave["v(ref_d)"], vdd / 2, "rise")
    rises = rises[rises >= start]
    if rises.size < cycles - 1:
        raise BenchError(f"ripple: {rises.size} reference edges in the last {cycles} cycles")
    feedback = measure.crossings(time, wave["v(clk_div)"], vdd / 2, "rise")
    measured = float(numpy.mean(measure.skew(rises, feedback, 0.25 / reference)))
    if abs(measured - skew) > SKEW_TOLERANCE:
        raise BenchError(f"ripple: detector skew {measured * 1e12:.2f} ps, not the offset {skew * 1e12:.2f} ps")
    return amplitude, slope, measured


def charge_ripple(charge, filter_rc, reference=REFERENCE_HZ):
    """First-harmonic Vc amplitude of one charge a cycle put on vc as a narrow pulse: its
    fundamental, 2 q fref, into the filter's impedance at fref."""
    r1, c1, c2 = filter_rc
    omega = 2 * math.pi * reference
    series = r1 + 1 / (1j * omega * c1)
    impedance = 1 / (1j * omega * c2 + 1 / series)
    return 2 * abs(charge) * reference * abs(impedance)


def lock(env):
    """The lock point of the steepest searched band, and the pump step, as the model bench finds them."""
    law = model.read_law()
    filter_rc = model.filter_values(Path(env["netlist"]).read_text(), env["rscale"], env["cscale"])
    mid = model.vmid(env)
    step = model.pump_step(model.pump_points(env, 0.35, model.CURRENT_SKEWS))
    table = model.ring_table(env)
    row = steepest(model.loop_rows(table, mid, filter_rc, step, law))
    return row, step, filter_rc


def ripple_run(env, row, skew):
    """Transient of the detector, pump, buffer and filter at the lock point; the waveform."""
    folder = spice.folder(env["dir"], "ripple")
    params = {"reltol": spice.spice_number(RELTOL), "vc_lock": row["vc"], "skew": spice.spice_number(skew),
              "period": spice.spice_number(PERIOD), "tfirst": spice.spice_number(FIRST_EDGE),
              "tstop": spice.spice_number(FIRST_EDGE + CYCLES * PERIOD),
              **core.bits("icp", row["code"], CODE_SOURCES), **core.bits("band", row["band"], 4)}
    values = spice.run_with_retry(DECK, folder, params, STEPS)
    if spice.need(values, "ripple_points") < 20 * CYCLES:
        raise BenchError("ripple: transient stopped early")
    return spice.waveforms(folder / "ripple.dat")


def body():
    env = spice.corner()
    env["dir"] = env["dir"] / "spur"
    env["dir"].mkdir(parents=True, exist_ok=True)
    say(f"corner {env['corner']}")

    # Find the steepest lock point
    row, step, filter_rc = lock(env)
    say(f"target {row['target_hz'] / 1e9:.3f} GHz: band {row['band']}, code {row['code']}, "
        f"lock Vc {row['vc']:.4f} V, Kvco {row['kvco'] / 1e9:.2f} GHz/V")

    # Null the detector at that point
    skew = offset(env, row["vc"], row["code"])
    say(f"offset {skew * 1e12:+.2f} ps at code {row['code']}, Vc {row['vc']:.4f} V")

    # Run the filter at lock
    wave = ripple_run(env, row, skew)
    amplitude, slope, measured = ripple(wave, env["vdd"], skew)
    residual = slope * (filter_rc[1] + filter_rc[2]) * PERIOD
    say(f"ripple {amplitude * 1e6:.3f} uV over the last {MEASURED_CYCLES} cycles at a skew of "
        f"{measured * 1e12:+.2f} ps; drift {slope * 1e-3:+.4f} mV/us, {residual * 1e18:+.1f} aC a cycle "
        f"({residual / (row['code'] * step) * 1e12:+.2f} ps of pump current), which a loop would null "
        f"with up to {charge_ripple(residual, filter_rc) * 1e6:.3f} uV more")

    # Print the spur
    figure("ripple_mv", amplitude * 1e3)
    figure("kvco_ghz_per_v", row["kvco"] / 1e9)
    figure("ref_spur_dbc", spur_dbc(row["kvco"], amplitude))
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
