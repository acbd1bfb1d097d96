#!/usr/bin/env python3
"""Ring start-up bench"""

import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, figure, say  # noqa: E402

DECKS = Path(__file__).resolve().parent / "ring"
REFERENCE_HZ = 250e6
BIAS_CYCLES = 256
BIAS_WAIT = BIAS_CYCLES / REFERENCE_HZ
EN_TIME = 10e-9
TAIL = 50e-9
WAIT_STEP = 2e-9
CLOSE_MV = (5.0, 1.0)
RING_STOP = 3.5e-9
RING_WINDOW = 1.5e-9
RING_STEPS = (2e-12, 1.5e-12)


def value_at(time, signal, moment):
    """A waveform's value at one moment, linear between samples; the moment must lie in the record."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise BenchError("value_at: time and signal must be equal 1-D arrays of two or more samples")
    if not (numpy.all(numpy.isfinite(time)) and numpy.all(numpy.isfinite(signal))) or numpy.any(numpy.diff(time) < 0):
        raise BenchError("value_at: samples not finite or time running backwards")
    if not time[0] <= moment <= time[-1]:
        raise BenchError(f"value_at: {moment:g} s outside the record {time[0]:g} to {time[-1]:g} s")
    return float(numpy.interp(moment, time, signal))


def settle_time(time, signal, final, tolerance, start):
    """Time from start until a signal stays within tolerance of its final value; it must do so
    before the record ends."""
    time = numpy.asarray(time, dtype=float)
    signal = numpy.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2 or not tolerance > 0:
        raise BenchError("settle_time: time and signal must be equal 1-D arrays, tolerance positive")
    after = time >= start
    if not after.any():
        raise BenchError(f"settle_time: no sample after {start:g} s")
    away = numpy.nonzero(after & (numpy.abs(signal - final) > tolerance))[0]
    if away.size and away[-1] == time.size - 1:
        raise BenchError(f"settle_time: still {abs(signal[-1] - final) * 1e3:.2f} mV away when the record ends")
    return 0.0 if away.size == 0 else float(time[away[-1] + 1] - start)


def start_error(at_wait, final):
    """Departure of the ring's frequency at the end of the bias wait from its final frequency, in
    percent, as a magnitude."""
    for name, value in (("frequency at the end of the wait", at_wait), ("final frequency", final)):
        if not (numpy.isfinite(value) and value > 0):
            raise BenchError(f"start_error: {name} {value!r} is not a positive number")
    return 100.0 * abs(at_wait / final - 1.0)


def bias_wait(env, final):
    """The header filter's voltage, vmid and the approach, from en rising through the bias wait."""
    run = spice.folder(env["dir"], "bias_wait")
    stop = EN_TIME + BIAS_WAIT + TAIL
    spice.run(DECKS / "bias_wait.sp", run, params={"en_time": EN_TIME, "stop": stop, "max_step": WAIT_STEP,
                                                   "vc": 0.5 * env["vdd"]})
    wave = spice.waveforms(run / "bias_wait.txt")
    for name in ("time", "v(en)", "v(xring.fixed_gate)", "v(vmid)"):
        if name not in wave:
            raise BenchError(f"bias wait run lacks {name}")
    rises = measure.crossings(wave["time"], wave["v(en)"], 0.5 * env["vdd"], "rise")
    if rises.size != 1:
        raise BenchError(f"en rises {rises.size} times in the bias wait run")
    end = float(rises[0]) + BIAS_WAIT
    gate = wave["v(xring.fixed_gate)"]
    start_level = value_at(wave["time"], gate, float(rises[0]))
    at_end = value_at(wave["time"], gate, end)
    mid = value_at(wave["time"], wave["v(vmid)"], end)
    approach = []
    for tolerance in CLOSE_MV:
        try:
            moment = settle_time(wave["time"], gate, final, tolerance * 1e-3, float(rises[0]))
            approach.append(moment)
            say(f"filter within {tolerance:g} mV of its final value {moment * 1e9:.0f} ns after en")
        except BenchError as exc:
            approach.append(None)
            say(f"filter not within {tolerance:g} mV of its final value: {exc}")
    say(f"filter from {start_level:.4f} V at en rising to {at_end:.4f} V at the end of the wait, final "
        f"{final:.4f} V; vmid {mid:.4f} V")
    return at_end, mid, approach


def held_frequencies(env, at_wait, final, vc):
    """Ring frequency with its header filter held at the end-of-wait voltage and at its final one."""
    run = spice.folder(env["dir"], "held_filter")
    # Write the voltages with nine decimals: six digits would round them to 1 uV, about 7e-6 of the ring.
    params = {"filter_wait": f"{at_wait:.9f}", "filter_final": f"{final:.9f}", "vc": vc, "stop": RING_STOP}
    spice.run_with_retry(DECKS / "held_filter.sp", run, params, list(RING_STEPS))
    out = []
    for name in ("held_wait.txt", "held_final.txt"):
        wave = spice.waveforms(run / name)
        if "v(clk_vco)" not in wave:
            raise BenchError(f"{name} lacks v(clk_vco)")
        out.append(measure.frequency(wave["time"], wave["v(clk_vco)"], 0.5 * env["vdd"], start=RING_WINDOW))
    return out


def body():
    env = spice.corner()
    env["dir"].mkdir(parents=True, exist_ok=True)
    say(f"corner {env['corner']}: ring from en rising, bypass closed, to the end of the "
        f"{BIAS_CYCLES}-cycle bias wait ({BIAS_WAIT * 1e6:.3f} us)")

    # Final filter voltage
    probe = spice.folder(env["dir"], "filter_point")
    final, supply = spice.filter_point(probe)
    say(f"final filter voltage {final:.4f} V, Vsg {supply - final:.4f} V")

    # Filter through the wait
    at_wait, mid, approach = bias_wait(env, final)

    # Ring at both voltages
    f_wait, f_final = held_frequencies(env, at_wait, final, mid)
    error = start_error(f_wait, f_final)
    say(f"band 0 at Vc {mid:.4f} V: {f_wait / 1e9:.5f} GHz at the end of the wait, {f_final / 1e9:.5f} GHz "
        f"final, {error:.4f}%")

    figure("error_pct", error)
    figure("filter_error_mv", 1e3 * (at_wait - final))
    if approach[-1] is not None:
        figure("settle_1mv_ns", approach[-1] * 1e9)
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
