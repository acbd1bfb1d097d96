"""Bias cell bench"""

import math
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pfd_cp  # noqa: E402
import pump  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, figure, say  # noqa: E402

DECK = "benches/bias/operating.sp"
SEEDS = tuple(range(1, 21))
COLD, HOT = pump.LAW_COLD, pump.LAW_HOT
SWEEP_POINTS = 34  # -40 to 125 C in 5 C steps


def law(temp):
    """The reference's intended current times rscale at a temperature in C, the pump's law."""
    return pump.NOMINAL_REFERENCE * pump.law_factor(temp)


def checked_sweep(temps, currents):
    """Temperatures and currents of a sweep as arrays, rising from -40 to 125 C, every current positive."""
    temps = numpy.asarray(temps, dtype=float)
    currents = numpy.asarray(currents, dtype=float)
    if temps.ndim != 1 or temps.shape != currents.shape or temps.size < 2:
        raise BenchError("law: temperatures and currents must be equal lists of two or more")
    if not (numpy.all(numpy.isfinite(temps)) and numpy.all(numpy.isfinite(currents))):
        raise BenchError("law: a temperature or current is not finite")
    if numpy.any(currents <= 0):
        raise BenchError("law: a current is not positive, so the reference is off or reversed")
    if numpy.any(numpy.diff(temps) <= 0):
        raise BenchError("law: temperatures do not rise")
    if abs(temps[0] - COLD) > 0.01 or abs(temps[-1] - HOT) > 0.01:
        raise BenchError(f"law: sweep spans {temps[0]:g} to {temps[-1]:g} C, not {COLD:g} to {HOT:g} C")
    return temps, currents


def law_error(temps, currents, rscale):
    """Worst departure in percent, either sign, of the current times rscale from the law."""
    if not rscale > 0:
        raise BenchError(f"law: rscale {rscale} is not positive")
    temps, currents = checked_sweep(temps, currents)
    departures = (currents * rscale / law(temps) - 1) * 100
    return float(departures[numpy.argmax(numpy.abs(departures))])


def law_ratio(temps, currents):
    """Current at 125 C over the current at -40 C."""
    temps, currents = checked_sweep(temps, currents)
    return float(currents[-1] / currents[0])


def sigma_pct(nominal, seeds):
    """Root-mean-square departure in percent of the seeds' currents from the nominal current."""
    seeds = numpy.asarray(seeds, dtype=float)
    if seeds.ndim != 1 or seeds.size < 2:
        raise BenchError("sigma: fewer than two seeds")
    if not math.isfinite(nominal) or nominal <= 0:
        raise BenchError(f"sigma: nominal current {nominal} is not positive")
    if not numpy.all(numpy.isfinite(seeds)) or numpy.any(seeds <= 0):
        raise BenchError("sigma: a seed's current is missing or not positive")
    return float(numpy.sqrt(numpy.mean((seeds / nominal - 1) ** 2)) * 100)


def sweep_values(values):
    """Temperatures and currents (A) of the deck's printed sweep."""
    points = spice.need(values, "points")
    if points != SWEEP_POINTS:
        raise BenchError(f"temperature sweep gave {points:g} points, not {SWEEP_POINTS}")
    temps = [spice.need(values, f"temp_{index}") for index in range(SWEEP_POINTS)]
    currents = [spice.need(values, f"iref_{index}") * 1e-6 for index in range(SWEEP_POINTS)]
    order = numpy.argsort(temps)
    return [temps[index] for index in order], [currents[index] for index in order]


def run(env, seed, source):
    """Printed values of the deck with one seed's offsets drawn on the bias cell (seed 0: none)."""
    folder = spice.folder(env["dir"] / "bias", f"seed{seed}")
    if seed:
        (folder / "cells.spice").write_text(pfd_cp.mismatch_netlist(source, seed, cells=("bias",)))
    values = spice.run(DECK, folder, params={"sweep": 0 if seed else 1})
    iref = spice.need(values, "iref_ua") * 1e-6
    if not iref > 0:
        raise BenchError(f"seed {seed}: iref {iref * 1e6:.3f} uA, the cell did not start")
    return values, iref


def body():
    """Nominal iref and its law over temperature, then iref over the mismatch seeds."""
    env = spice.corner()
    say(f"corner {env['corner']}: {len(SEEDS)} seeds, -40 to 125 C at rscale {env['rscale']:g}")
    source = Path(env["netlist"]).read_text()

    # nominal and its law
    values, nominal = run(env, 0, source)
    say(f"nominal: iref {nominal * 1e6:.3f} uA, vbias_buf {spice.need(values, 'buf_ua'):.3f} uA, "
        f"vbias_ring {spice.need(values, 'ring_v'):.4f} V, vmid {spice.need(values, 'mid_v'):.4f} V")
    temps, currents = sweep_values(values)
    for temp, current in zip(temps, currents):
        if temp in (COLD, 25.0, HOT):
            say(f"{temp:+.0f} C: iref {current * 1e6:.3f} uA, times rscale {current * env['rscale'] * 1e6:.3f} uA "
                f"against {law(temp) * 1e6:.3f} uA")

    # mismatch seeds
    seeds = []
    for seed in SEEDS:
        seeds.append(run(env, seed, source)[1])
        say(f"seed {seed}: iref {seeds[-1] * 1e6:.3f} uA ({(seeds[-1] / nominal - 1) * 100:+.2f}%)")

    figure("iref_ua", nominal * 1e6)
    figure("iref_sigma_pct", sigma_pct(nominal, seeds))
    figure("iref_seed_min_ua", min(seeds) * 1e6)
    figure("iref_seed_max_ua", max(seeds) * 1e6)
    figure("law_error_pct", law_error(temps, currents, env["rscale"]))
    figure("law_ratio", law_ratio(temps, currents))
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
