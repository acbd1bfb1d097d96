"""Jitter estimate"""

import csv
import math
import os
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import model as model_bench  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, figure, say  # noqa: E402

DECKS = Path(__file__).resolve().parent / "noise"
TARGET_HZ = 4.05e9
REFERENCE_HZ = model_bench.REFERENCE_HZ
RATIO = TARGET_HZ / REFERENCE_HZ
INTEGER_WORD = int(RATIO)

# ring: nodes as the decks name them, and as the report does
NODES = ("ring_n", "xring.stage2", "ring_p", "xring.rail")
LABELS = ("ring_n", "stage2", "ring_p", "rail")
RAIL = "rail"
PHASES = 12
WARM_UP = 5e-9               # the ring settles to 1e-7 of its period within 4 ns from uic at ss
PERIOD_EDGES = 8             # warm-up edges that fit the period
PERIOD_SCATTER = 1e-4        # their largest departure from the mean period, a settled ring
KICK_SPACING = 5             # cycles from one kick to the next
SETTLE_CYCLES = 3            # a kick's shift is within 1% of its final value three cycles on
KICK_CURRENT = 0.5e-3        # 1 ps rise, 2 ps flat, 1 ps fall: 1.5 fC, about 1% of a node's swing charge
KICK_RISE = 1e-12
KICK_FLAT = 2e-12
STEPS_PER_CYCLE = (200, 300)
FLICKER_HZ = 1e5             # ring noise frequencies: flicker here and at WHITE_HZ, white at WHITE_HZ
WHITE_HZ = 1e6
RING_NOISE = "dec 1 1e5 1e10"
QUIET_SPAN = 0.02            # a node that moves less than this over the cycle sits at its operating
OP_AGREEMENT = 0.02          # point within this of its value in the kicked run, or the point is wrong
BUFFER_NETS = ("xbuffer.", "clk_vco", "clk_out")   # in the kicked run, not in the noise deck

# pump, buffer and filter
PUMP_LOW_HZ = 1e4
PUMP_HIGH_HZ = 1e8
R1_DEVICE = "r.xfilter.r1"
BUFFER_MARK = ".xbuffer."

# DTC
DTC_CODE = 128
DTC_STAGES = 8
# Reach 100 times past 1 / window: the shortest stage window is near 8 ps at tt and ff.
DTC_NOISE = "dec 5 1e5 1e14"
DTC_SWEEP_STEP = 2e-3
DEPARTURE = 0.1              # an edge leaves its rail at 10% of the swing

# flicker study
# The kit's cards leave BSIM-CMG's flicker parameters at their defaults; the study sets them to a
# multiple of these in a copy of the cards for its run alone.
FLICKER_DEFAULTS = {"noia": 6.25e39, "noib": 3.125e24, "noic": 8.75e7}
FLICKER_TOLERANCE = 0.02     # each model's flicker power must follow the scale within 2%
CHECK_GATE = 0.6             # gate drive of the check's devices, a share of VDD from their source
CHECK_LOAD = 2e3

PARTS = ("ring", "r1", "pump", "buffer", "dtc", "quantization")
# the plan's jitter budget at 4.05 GHz, ss, in ps; the buffer has no line of its own
BUDGET_PS = {"ring": 1.0, "r1": 1.4, "pump": 0.6, "dtc": 0.5, "quantization": 0.2, "total": 2.0}


def loop_model():
    """model/loop.py and model/noise.py."""
    return model_bench.model_module("loop"), model_bench.model_module("noise")


# lock point

def lock(env):
    """Band, lock Vc, Kvco and pump code at the target, with the filter and the pump step, from the
    model bench's band search on the corner's tuning table."""
    law = model_bench.read_law()
    filter_rc = model_bench.filter_values(Path(env["netlist"]).read_text(), env["rscale"], env["cscale"])
    mid = model_bench.vmid(env)
    step = model_bench.pump_step(model_bench.pump_points(env, 0.35, model_bench.CURRENT_SKEWS))
    curves = model_bench.curves(model_bench.ring_table(env))
    band = model_bench.search(curves, mid, TARGET_HZ)
    vc, kvco = model_bench.lock_point(curves[band], TARGET_HZ)
    code = model_bench.pump_code(law[0], INTEGER_WORD, law[1][band])
    say(f"lock at {TARGET_HZ / 1e9:.3f} GHz: band {band}, Vc {vc:.4f} V, Kvco {kvco / 1e9:.3f} GHz/V, "
        f"pump code {code}, {code * step * 1e6:.2f} uA")
    return {"band": band, "vc": vc, "kvco": kvco, "code": code, "icp": code * step, "filter": filter_rc}


# ring impulse sensitivity

def kick_plan(period, origin):
    """(node index, pulse start) of each kick: the ring nodes and the rail in turn, one kick every
    KICK_SPACING cycles, each node's j-th pulse centred j / PHASES of a cycle past a ring_p rising
    edge, the edges counted from origin."""
    plan = []
    centre = KICK_RISE + KICK_FLAT / 2
    for index in range(len(NODES) * PHASES):
        node, turn = index % len(NODES), index // len(NODES)
        plan.append((node, origin + (index * KICK_SPACING + 1 + turn / PHASES) * period - centre))
    return plan


def kick_sources(plan):
    """Include text of one PWL current source a node, each pulse into the node."""
    lines = ["* charge kicks"]
    for node, name in enumerate(NODES):
        points = ["0 0"]
        for _, start in (kick for kick in plan if kick[0] == node):
            for time, level in ((start, 0), (start + KICK_RISE, KICK_CURRENT),
                                (start + KICK_RISE + KICK_FLAT, KICK_CURRENT),
                                (start + 2 * KICK_RISE + KICK_FLAT, 0)):
                points.append(f"{time:.9e} {level:g}")
        lines.append(f"Ikick_{LABELS[node]} 0 {name} pwl({' '.join(points)})")
    return "\n".join(lines) + "\n"


def kick_charge():
    """Charge of one kick pulse."""
    return KICK_CURRENT * (KICK_RISE + KICK_FLAT)


def settled_period(edges, before):
    """Period of the last PERIOD_EDGES edges before a time, from a line through them, checked settled."""
    settled = numpy.asarray(edges, dtype=float)
    settled = settled[settled < before][-PERIOD_EDGES:]
    if settled.size < PERIOD_EDGES:
        raise BenchError(f"{settled.size} ring edges before the first kick, {PERIOD_EDGES} needed")
    period = float(numpy.polyfit(numpy.arange(settled.size), settled, 1)[0])
    scatter = numpy.abs(numpy.diff(settled) / period - 1).max()
    if scatter > PERIOD_SCATTER:
        raise BenchError(f"ring not settled before the kicks: periods scatter {scatter:.1e}")
    return period, settled


def sensitivity(plan, shifts, period, charge):
    """Impulse sensitivity h = dphi / dq in rad/C of each node, as (phases, h) sorted by phase.

    A kick that makes the edges late retards the phase, so h = -2 pi shift / (period charge).
    """
    if len(plan) != len(shifts):
        raise BenchError(f"{len(shifts)} shifts for {len(plan)} kicks")
    out = []
    for node in range(len(NODES)):
        rows = sorted((phase, -2 * math.pi * shift / (period * charge))
                      for (owner, _), (phase, shift) in zip(plan, shifts) if owner == node)
        if len(rows) < 4:
            raise BenchError(f"node {LABELS[node]}: {len(rows)} kicks")
        out.append(numpy.array(rows))
    return out


def on_phases(samples, phases):
    """A node's sensitivity at the given phases, linear between its kicks around the cycle."""
    samples = numpy.asarray(samples, dtype=float)
    return numpy.interp(phases, samples[:, 0], samples[:, 1], period=1.0)


def ring_edges(wave, start, stop):
    """Rising edges of ring_p at its mid-level, the level taken between two times."""
    time, ring_p = wave["time"], wave["v(ring_p)"]
    quiet = (time > start) & (time < stop)
    if quiet.sum() < 10:
        raise BenchError(f"ring run holds too few samples in {start:g} to {stop:g} s")
    level = 0.5 * (ring_p[quiet].min() + ring_p[quiet].max())
    return measure.crossings(time, ring_p, level, "rise"), level


def isf_run(env, lock_point, guess):
    """The ring's warm-up alone, then the same run with its kicks; the period, the warm-up
    cycle's node voltages at each op phase, and the sensitivity of each node at those phases."""
    params = {"band": lock_point["band"], "vc_lock": lock_point["vc"], "stop": spice.spice_number(WARM_UP),
              "cut_start": spice.spice_number(WARM_UP - 2 * guess), "cut_stop": spice.spice_number(WARM_UP)}
    steps = [spice.spice_number(guess / count) for count in STEPS_PER_CYCLE]

    # Warm-up: the period, so that the kicks land on their phases
    folder = spice.folder(env["dir"], "ring_warm_up")
    spice.filter_start(folder, "xring")
    (folder / "kicks.spice").write_text("* no kicks\n")
    spice.run_with_retry(DECKS / "ring_kicks.sp", folder, params, steps)
    wave = spice.waveforms(folder / "kicks.txt")
    edges, _ = ring_edges(wave, WARM_UP - PERIOD_EDGES * guess, WARM_UP)
    period, settled = settled_period(edges, WARM_UP)
    say(f"ring at {1 / period / 1e9:.4f} GHz over the warm-up")

    # Kicks
    folder = spice.folder(env["dir"], "ring_kicks")
    spice.filter_start(folder, "xring")
    plan = kick_plan(period, settled[-1])
    (folder / "kicks.spice").write_text(kick_sources(plan))
    params["stop"] = spice.spice_number(plan[-1][1] + (KICK_SPACING + 1) * period)
    params["cut_start"] = spice.spice_number(settled[-1] - period / 4)
    params["cut_stop"] = spice.spice_number(plan[0][1])
    spice.run_with_retry(DECKS / "ring_kicks.sp", folder, params, steps)
    wave = spice.waveforms(folder / "kicks.txt")
    time = wave["time"]
    starts = numpy.array([start for _, start in plan])
    edges, level = ring_edges(wave, WARM_UP - PERIOD_EDGES * period, starts[0])
    measured, settled = settled_period(edges, starts[0])
    if abs(measured / period - 1) > PERIOD_SCATTER:
        raise BenchError(f"the kicked run's warm-up differs from the warm-up alone: {measured:g} s "
                         f"against {period:g} s")
    say(f"ring_p mid-level {level:.4f} V")

    # Shift of each kick
    centres = starts + KICK_RISE + KICK_FLAT / 2
    shifts = measure.kick_shifts(edges[edges > settled[0] - measured / 2], centres, measured,
                                 SETTLE_CYCLES * measured)
    charge = kick_charge()
    swing = whole_cycle_charge(time, wave["i(vring_supply)"], settled)
    say(f"kick {charge * 1e15:.2f} fC against a node swing charge of {swing * 1e15:.0f} fC "
        f"({100 * charge / swing:.1f}%), largest shift {numpy.abs(shifts[:, 1]).max() * 1e12:.3f} ps")
    samples = sensitivity(plan, shifts, measured, charge)
    phases = numpy.arange(PHASES) / PHASES
    isf = numpy.array([on_phases(node, phases) for node in samples])
    for label, node in zip(LABELS, samples):
        say(f"ISF {label}: {node[:, 1].min():.3g} to {node[:, 1].max():.3g} rad/C, "
            f"mean {node[:, 1].mean():.3g}, phases {node[0, 0]:.3f} to {node[-1, 0]:.3f}")

    # Node voltages over the last warm-up cycle: the holds, and every other node as a node set
    times = settled[-1] + phases * measured
    voltages = numpy.array([numpy.interp(times, time, wave[f"v({name})"]) for name in NODES])
    sets = node_sets(spice.waveforms(folder / "nodes.txt"), times)
    say(f"node sets of {len(sets[0])} nodes at {PHASES} phases, {sum(span < QUIET_SPAN for span in sets[2])} "
        f"of them quiet over the cycle")
    return measured, isf, voltages, sets


def node_sets(snapshot, times, held=NODES, left_out=BUFFER_NETS):
    """Names, voltages (nodes, times) and spans over the snapshot of every node that a node set can
    name: the kicked run's cut-out cycle, less the held nodes, the output buffer's nets, which the
    noise deck leaves out, and the devices' internal nodes and branch currents, whose names hold '#'."""
    if "time" not in snapshot:
        raise BenchError("node snapshot lacks its time scale")
    time = snapshot["time"]
    times = numpy.asarray(times, dtype=float)
    if time.size < 2 or times.min() < time[0] or times.max() > time[-1]:
        raise BenchError(f"node snapshot holds {time[0]:g} to {time[-1]:g} s, not the phases "
                         f"{times.min():g} to {times.max():g} s")
    missing = [name for name in held if name not in snapshot]
    if missing:
        raise BenchError(f"node snapshot lacks the held nodes {missing}")
    names = sorted(name for name in snapshot if name != "time" and "#" not in name and name not in held
                   and not name.startswith(left_out))
    if not names:
        raise BenchError("node snapshot holds no node to set")
    values = numpy.array([numpy.interp(times, time, snapshot[name]) for name in names])
    spans = numpy.array([snapshot[name].max() - snapshot[name].min() for name in names])
    return names, values, spans


def whole_cycle_charge(time, supply_current, edges):
    """Charge that the ring draws in one cycle, over the given whole cycles, shared by its three
    nodes: each node charges once a cycle, so this is one node's swing charge."""
    start, stop = edges[0], edges[-1]
    cycles = len(edges) - 1
    return -measure.charge(time, supply_current, start, stop) / cycles / (len(NODES) - 1)


# ring device noise

def phase_text(phase, held, names, values):
    """Include text of one phase's noise run: the node set of every other node, then a control
    block that sets the held nodes, writes the operating point to op.txt and runs one noise
    analysis a node, each written to ring_PHASE_NODE.txt."""
    lines = [f"* phase {phase}: node set from the kicked run"]
    lines += [f".nodeset v({name})={value:.6f}" for name, value in zip(names, values)]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for label, value in zip(LABELS, held):
        lines.append(f"alter vhold_{label} dc = {value:.6f}")
    lines += ["op", "wrdata op.txt all", "destroy all"]
    for label in LABELS:
        lines += [f"noise v(meter_{label}) vcontrol {RING_NOISE} 1", "setplot noise1",
                  f"wrdata ring_{phase}_{label}.txt all", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def operating_point(op, names, values, spans):
    """Check a phase's operating point against its node set: every node set must name a node of
    the noise deck, and every quiet node must sit where the kicked run had it. Returns the largest
    departure of a quiet node, in volts."""
    absent = [name for name in names if name not in op]
    if absent:
        raise BenchError(f"operating point lacks {len(absent)} nodes of the node set, first {absent[0]}")
    worst, where = 0.0, None
    for name, value, span in zip(names, values, spans):
        if span < QUIET_SPAN:
            departure = abs(float(op[name][0]) - value)
            if departure > worst:
                worst, where = departure, name
    if where is not None and worst > OP_AGREEMENT:
        raise BenchError(f"operating point puts {where} {worst * 1e3:.1f} mV from the kicked run")
    return worst


def device_noise(wave):
    """Total and flicker density of each device at each frequency, in V^2/Hz of the output, keyed
    by device, from the noise analysis's per-device vectors."""
    if "frequency" not in wave or "onoise_spectrum" not in wave:
        raise BenchError("noise output lacks frequency or onoise_spectrum")
    out = {}
    for name in wave:
        if name.startswith("onoise_") and name.endswith("_1overf"):
            device = name[len("onoise_"):-len("_1overf")]
            if f"onoise_{device}" not in wave:
                raise BenchError(f"noise output lacks the total of {device}")
            total = wave[f"onoise_{device}"] ** 2
            flicker = wave[name] ** 2
            out[device] = (total, numpy.minimum(flicker, total))
    if not out:
        raise BenchError("noise output holds no device")
    total = sum(total for total, _ in out.values())
    if not numpy.allclose(total, wave["onoise_spectrum"] ** 2, rtol=1e-3, atol=0):
        raise BenchError("device noise does not add up to the output noise")
    return out


def at_frequency(frequency, density, wanted):
    """A density at one frequency, linear in log f and log density between its neighbours."""
    frequency = numpy.asarray(frequency, dtype=float)
    if not frequency[0] <= wanted <= frequency[-1]:
        raise BenchError(f"{wanted:g} Hz outside the noise analysis's {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(numpy.exp(numpy.interp(math.log(wanted), numpy.log(frequency),
                                        numpy.log(numpy.maximum(density, 1e-60)))))


def ring_sources(folders, carrier):
    """Amplitudes (devices, nodes, phases) in A/sqrt(Hz): white near zero, white at the carrier and
    flicker at FLICKER_HZ; and the flicker's exponent from FLICKER_HZ to WHITE_HZ. Each phase's
    analyses are in its own folder."""
    devices, tables = None, {}
    phases = len(folders)
    for phase, folder in enumerate(folders):
        for node, label in enumerate(LABELS):
            wave = spice.waveforms(folder / f"ring_{phase}_{label}.txt")
            noise = device_noise(wave)
            if devices is None:
                devices = sorted(noise)
            elif sorted(noise) != devices:
                raise BenchError(f"ring_{phase}_{label}.txt holds other devices")
            tables[phase, node] = (wave["frequency"], noise)
    shape = (len(devices), len(LABELS), phases)
    white_low, white_high, flicker = numpy.zeros(shape), numpy.zeros(shape), numpy.zeros(shape)
    flicker_low = flicker_high = 0.0
    for (phase, node), (frequency, noise) in tables.items():
        for index, device in enumerate(devices):
            total, coloured = noise[device]
            white = numpy.maximum(total - coloured, 0.0)
            white_low[index, node, phase] = math.sqrt(at_frequency(frequency, white, WHITE_HZ))
            white_high[index, node, phase] = math.sqrt(at_frequency(frequency, white, carrier))
            flicker[index, node, phase] = math.sqrt(at_frequency(frequency, coloured, FLICKER_HZ))
            flicker_low += at_frequency(frequency, coloured, FLICKER_HZ)
            flicker_high += at_frequency(frequency, coloured, WHITE_HZ)
    if not flicker_low > 0 or not flicker_high > 0:
        raise BenchError("the ring's devices show no flicker noise")
    exponent = math.log(flicker_low / flicker_high) / math.log(WHITE_HZ / FLICKER_HZ)
    return devices, white_low, white_high, flicker, exponent


def bridging(cells):
    """Devices of the ring, as the noise analysis names them, that join the rail to a ring node:
    their noise current enters the one and leaves the other."""
    ring = spice.subcircuits(cells).get("ring_vco")
    if ring is None:
        raise BenchError("netlist lacks ring_vco")
    nodes = {label for label in LABELS if label != RAIL}
    found = set()
    for line in ring.splitlines():
        words = line.split()
        if len(words) > 4 and words[0][0] in "Nn":
            drain, source = words[1].lower(), words[3].lower()
            if {drain, source} & {RAIL} and {drain, source} & nodes:
                found.add(f"n.xring.{words[0].lower()}")
    if not found:
        raise BenchError("no ring device joins the rail to a ring node")
    return found


def signed(devices, amplitudes, crossing):
    """Amplitudes with the rail's sign turned for the devices that join it to a ring node."""
    out = [array.copy() for array in amplitudes]
    rail = LABELS.index(RAIL)
    for index, device in enumerate(devices):
        if device in crossing:
            for array in out:
                array[index, rail] *= -1
    return out


def ring_noise(env, lock_point, voltages, sets, carrier):
    """Noise analyses of the ring held at each phase, each from the kicked run's node set; its
    device amplitudes, signed."""
    names, values, spans = sets
    params = {"band": lock_point["band"], "vc_lock": lock_point["vc"]}
    folders, worst = [], 0.0
    for phase in range(voltages.shape[1]):
        folder = spice.folder(env["dir"] / "ring_noise", f"phase{phase}")
        (folder / "phase.spice").write_text(phase_text(phase, voltages[:, phase], names, values[:, phase]))
        try:
            spice.run(DECKS / "ring_noise.sp", folder, params=params)
            worst = max(worst, operating_point(spice.waveforms(folder / "op.txt"), names, values[:, phase], spans))
        except BenchError as exc:
            raise BenchError(f"ring noise at phase {phase}: {exc}") from exc
        folders.append(folder)
    say(f"ring operating points: {len(folders)} phases, quiet nodes within {worst * 1e3:.2f} mV of the kicked run")
    devices, white_low, white_high, flicker, exponent = ring_sources(folders, carrier)
    crossing = bridging(Path(env["netlist"]).read_text())
    missing = crossing - set(devices)
    if missing:
        raise BenchError(f"noise analysis lacks the ring devices {sorted(missing)}")
    return (devices, *signed(devices, (white_low, white_high, flicker), crossing), exponent)


def ring_shares(noise, pll, grid, devices, amplitudes, exponent, count=4):
    """Shares of the ring's output jitter^2: white and flicker, each block instance, and the
    largest devices, for the log."""
    white, coloured = noise.ring_coefficients(*amplitudes)
    transfer = noise.oscillator(pll, grid, numpy.ones(grid.shape)) / (2 * math.pi * grid) ** 2
    white_part = white * numpy.trapezoid(transfer, grid)
    flicker_part = coloured * numpy.trapezoid(transfer * (FLICKER_HZ / grid) ** exponent, grid)
    each = white_part + flicker_part
    whole = each.sum()
    blocks = {}
    for device, value in zip(devices, each):
        block = device.split(".")[1] if device.count(".") > 1 else "bench"
        blocks[block] = blocks.get(block, 0.0) + value
    share = lambda value: f"{100 * value / whole:.0f}%"
    ranked = sorted(blocks.items(), key=lambda item: -item[1])
    return (f"white {share(white_part.sum())}, flicker {share(flicker_part.sum())}; "
            + ", ".join(f"{block} {share(value)}" for block, value in ranked)
            + "; largest " + ", ".join(f"{devices[index]} {share(each[index])}"
                                       for index in numpy.argsort(each)[::-1][:count]))


# pump, buffer and filter

def reset_width(env, vc):
    """Time that both pump sides are steered into vc, at the lock Vc and zero skew, from a short
    transient of the detector and pump."""
    pfd_cp = model_bench.bench_module("pfd_cp")
    bench = pfd_cp.Bench(env, name="noise_reset", seeds=())
    wave, _ = bench.run(0, vc, [0.0, 0.0], reltol=pfd_cp.GAIN_RELTOL, step=pfd_cp.GAIN_STEP)
    edges = measure.crossings(wave["time"], wave["v(ref_d)"], env["vdd"] / 2, "rise")
    edges = edges[edges > pfd_cp.FIRST_EDGE - pfd_cp.PERIOD / 8]
    if edges.size < 2:
        raise BenchError("reset: fewer than two reference edges")
    return pfd_cp.reset_width(wave, edges[1])


def part_of(device):
    """Which part of the budget a device of the pump deck belongs to: R1, the buffer, or the pump
    with its bias, its drivers and the filter's preset switches."""
    if device == R1_DEVICE:
        return "r1"
    if BUFFER_MARK in f".{device}.":
        return "buffer"
    return "pump"


def steered(into, away, share):
    """Density at Vc of a device whose noise reaches Vc as 'into' while the pump is steered into vc,
    a share of each reference period, and as 'away' the rest. Each is (total, flicker).

    White noise switched on for a share of the time keeps that share of its density; flicker, slow
    against the period, keeps the square of its mean gain.
    """
    white_in, white_away = into[0] - into[1], away[0] - away[1]
    mean_gain = share * numpy.sqrt(into[1]) + (1 - share) * numpy.sqrt(away[1])
    return share * numpy.maximum(white_in, 0) + (1 - share) * numpy.maximum(white_away, 0) + mean_gain ** 2


def pump_spectra(into, away, share):
    """S_vc of R1, the pump and the buffer, and the frequencies, from the two steering states."""
    frequency, noise_in = into
    other, noise_away = away
    if not numpy.allclose(frequency, other) or sorted(noise_in) != sorted(noise_away):
        raise BenchError("the two steering states hold other frequencies or devices")
    if not 0 < share < 1:
        raise BenchError(f"steering share {share:g} outside 0 to 1")
    parts = {"r1": 0.0, "pump": 0.0, "buffer": 0.0}
    for device in noise_in:
        parts[part_of(device)] = parts[part_of(device)] + steered(noise_in[device], noise_away[device], share)
    if not isinstance(parts["r1"], numpy.ndarray):
        raise BenchError(f"pump deck lacks {R1_DEVICE}")
    return frequency, parts


def pump_noise(env, lock_point, share):
    """Noise analyses at Vc of the pump, buffer and filter, in both steering states."""
    folder = spice.folder(env["dir"], "pump_noise")
    params = {"vc_lock": lock_point["vc"], "low": spice.spice_number(PUMP_LOW_HZ),
              "high": spice.spice_number(PUMP_HIGH_HZ)}
    params.update({f"icp_bit{bit}": (lock_point["code"] >> bit) & 1 for bit in range(6)})
    spice.run(DECKS / "pump_noise.sp", folder, params=params)
    states = []
    for name in ("pump_vc.txt", "pump_dump.txt"):
        wave = spice.waveforms(folder / name)
        states.append((wave["frequency"], device_noise(wave)))
    return pump_spectra(states[0], states[1], share)


# DTC

def natural(stage):
    """Level of a DTC node before a rising reference edge: ref_clk (stage 0) low, then alternating."""
    return stage % 2 == 1


def dtc_nodes(copy):
    """Input, output and cut node of the stage that a DTC copy holds, stage copy + 1: the cut is
    the next stage's output, held so that no chain of stages at high gain follows the held one."""
    stage = copy + 1
    source = f"ref_clk_{copy}" if stage == 1 else f"xdtc_{copy}.stage{stage - 1}"
    output = f"ref_d_{copy}" if stage == DTC_STAGES else f"xdtc_{copy}.stage{stage}"
    if stage == DTC_STAGES:
        cut = f"ref_n_{copy}"
    elif stage == DTC_STAGES - 1:
        cut = f"ref_d_{copy}"
    else:
        cut = f"xdtc_{copy}.stage{stage + 1}"
    return source, output, cut


def dtc_holds(trips, vdd):
    """Include text of the held inputs and cut outputs, every node at its level before a rising edge.

    Without trips each input follows the shared source from its own level, so one sweep from 0 to
    VDD takes every stage through its switching point; with trips each input sits at its own.
    """
    lines = ["* holds", "Vshared shared 0 dc 0 ac 1"]
    for copy in range(DTC_STAGES):
        source, _, cut = dtc_nodes(copy)
        if trips is None:
            rule = f"{vdd:.6f}-v(shared)" if natural(copy) else "v(shared)"
            lines.append(f"Bhold_{copy} {source} 0 v={rule}")
        else:
            lines.append(f"Vhold_{copy} {source} shared {trips[copy]:.6f}")
        lines.append(f"Vcut_{copy} {cut} 0 {vdd if natural(copy + 2) else 0.0:.6f}")
    return "\n".join(lines) + "\n"


def without_saves(text):
    """A netlist without its .save lines: with one, the noise analysis keeps no data."""
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".save")) + "\n"


def trip_points(sweep, vdd):
    """Input voltage of each held stage at which its output crosses VDD/2, from the shared sweep."""
    if "v-sweep" not in sweep:
        raise BenchError("sweep lacks its v-sweep scale")
    trips = []
    for copy in range(DTC_STAGES):
        output = f"v({dtc_nodes(copy)[1]})"
        if output not in sweep:
            raise BenchError(f"sweep lacks {output}")
        level = sweep[output] - vdd / 2
        cross = numpy.nonzero(numpy.sign(level[:-1]) != numpy.sign(level[1:]))[0]
        if cross.size != 1:
            raise BenchError(f"stage {copy + 1}: output crosses VDD/2 {cross.size} times over the sweep")
        index = cross[0]
        x0, x1 = sweep["v-sweep"][index], sweep["v-sweep"][index + 1]
        shared = float(x0 - level[index] * (x1 - x0) / (level[index + 1] - level[index]))
        trips.append(vdd - shared if natural(copy) else shared)
    return trips


def edge_times(wave, vdd, departure=DEPARTURE):
    """Slope at VDD/2 and time from leaving the rail (departure of the swing) to VDD/2 of each
    stage output of the free copy, stage 1 falling first."""
    out = []
    for stage in range(1, DTC_STAGES + 1):
        name = "v(ref_d_0)" if stage == DTC_STAGES else f"v(xdtc_0.stage{stage})"
        if name not in wave:
            raise BenchError(f"edge run lacks {name}")
        edge = "fall" if stage % 2 else "rise"
        start_level = (1 - departure) * vdd if edge == "fall" else departure * vdd
        middle = measure.crossings(wave["time"], wave[name], vdd / 2, edge)
        start = measure.crossings(wave["time"], wave[name], start_level, edge)
        slope = measure.slew(wave["time"], wave[name], vdd / 2, edge)
        if middle.size != 1 or start.size != 1 or not start[0] < middle[0]:
            raise BenchError(f"stage {stage}: not one clean {edge} edge")
        out.append((float(slope[0]), float(middle[0] - start[0])))
    return out


def decade_sweep(text):
    """Frequencies of a noise analysis's 'dec N start stop' sweep, as ngspice steps them."""
    words = text.split()
    if len(words) != 4 or words[0].lower() != "dec":
        raise BenchError(f"sweep {text!r} is not 'dec N start stop'")
    if not words[1].isdigit():
        raise BenchError(f"sweep {text!r}: {words[1]!r} points a decade")
    points, start, stop = int(words[1]), spice.spice_value(words[2]), spice.spice_value(words[3])
    if points < 1 or not 0 < start < stop:
        raise BenchError(f"sweep {text!r} has no points")
    count = int(math.floor(points * math.log10(stop / start) + 1e-9)) + 1
    return start * 10 ** (numpy.arange(count) / points)


def spans(frequency, window):
    """Check that a noise analysis's frequencies span a window: from 1 / 100 of 1 / window to 100
    times past it, where the weight 1 - cos 2 pi f t_w has long averaged out."""
    if frequency[0] * window > 0.01 or frequency[-1] * window < 100:
        raise BenchError(f"stage noise: {frequency[0]:g} to {frequency[-1]:g} Hz does not span a "
                         f"{window * 1e12:.2f} ps window, which needs {0.01 / window:g} to {100 / window:g} Hz")


def stage_jitter(frequency, density, slope, window):
    """Time noise in seconds that one stage adds to the edge it passes on.

    From the moment the output leaves its rail it integrates its devices' noise, so at VDD/2,
    the window t_w later, it has moved by the noise voltage's change over t_w:
    sigma_v^2 = 2 integral of S_v(f) (1 - cos 2 pi f t_w) df, with S_v the output's density
    at the switching point. The crossing moves by sigma_v over the slope. Where S_v falls as
    1/f^2 (a noise current on a capacitance) this is S_i t_w / (2 C^2). The whole integrated
    noise at the switching point would hold the stage's gain there and overstate it tenfold.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 3:
        raise BenchError("stage noise: frequency and density must be equal 1-D arrays")
    if not numpy.all(numpy.isfinite(density)) or numpy.any(density <= 0) or numpy.any(numpy.diff(frequency) <= 0):
        raise BenchError("stage noise: density not finite and positive, or frequencies not rising")
    if not (slope > 0 and window > 0):
        raise BenchError(f"stage noise: slope {slope} and window {window} must be positive")
    spans(frequency, window)
    # Integrate on a fine grid; ten cycles past 1 / t_w the cosine averages out.
    fine = numpy.logspace(math.log10(frequency[0]), math.log10(frequency[-1]),
                          int(200 * math.log10(frequency[-1] / frequency[0])))
    fine_density = numpy.exp(numpy.interp(numpy.log(fine), numpy.log(frequency), numpy.log(density)))
    turns = fine * window
    weight = numpy.where(turns < 10, 1 - numpy.cos(2 * math.pi * turns), 1.0)
    return math.sqrt(2 * float(numpy.trapezoid(fine_density * weight, fine))) / slope


def dtc_jitter(env):
    """Edge jitter of the DTC at a middle code from each stage's noise at its switching point
    and its edge, and one step of the DTC from its end codes."""
    dtc = model_bench.bench_module("dtc")
    vdd = env["vdd"]

    # One step from the end codes
    rows = dtc.table(env, env["dir"] / "dtc", codes=(0, 255))
    step = (rows[-1][1] - rows[0][1]) / 255
    if not 0 < step < 20e-12:
        raise BenchError(f"DTC step {step * 1e12:.3f} ps is implausible")

    # Edge of one free copy
    folder = spice.folder(env["dir"], "dtc_edge")
    # Give the copies node sets and leave out the sampler's input cells: with the cells, the
    # switching-point sweep's operating point failed at ff, as initial levels and as node sets.
    (folder / "copies.spice").write_text(dtc.copies_text([DTC_CODE], vdd, "rise", ".nodeset", sampler=False))
    (folder / "holds.spice").write_text("* no holds\n")
    stop = dtc.record_length([DTC_CODE], "rise", (rows[0][1], step))
    nodes = " ".join(["v(ref_clk_0)"] + [f"v(xdtc_0.stage{stage})" for stage in range(1, DTC_STAGES)]
                     + ["v(ref_d_0)"])
    (folder / "analysis.spice").write_text(
        f"* edge\n.save {nodes}\n.option method=trap\n.control\nset wr_singlescale\nset wr_vecnames\n"
        f"option numdgt=7\ntran 1p {stop:.6e} 0 {dtc.SWEEP_STEP:.6e}\nwrdata edge.txt {nodes}\n.endc\n")
    spice.run(DECKS / "dtc_noise.sp", folder, params={"start": dtc.SWEEP_START})
    edges = edge_times(spice.waveforms(folder / "edge.txt"), vdd)
    for _, window in edges:
        spans(decade_sweep(DTC_NOISE), window)

    # Switching points
    outputs = " ".join(f"v({dtc_nodes(copy)[1]})" for copy in range(DTC_STAGES))
    copies = dtc.copies_text([DTC_CODE] * DTC_STAGES, vdd, "rise", ".nodeset", sampler=False)
    folder = spice.folder(env["dir"], "dtc_trip")
    (folder / "copies.spice").write_text(copies)
    (folder / "holds.spice").write_text(dtc_holds(None, vdd))
    (folder / "analysis.spice").write_text(
        f"* switching points\n.save {outputs}\n.control\nset wr_singlescale\nset wr_vecnames\n"
        f"option numdgt=7\ndc vshared 0 {vdd:.6f} {DTC_SWEEP_STEP:g}\nwrdata sweep.txt {outputs}\n.endc\n")
    spice.run(DECKS / "dtc_noise.sp", folder, params={"start": dtc.SWEEP_START})
    trips = trip_points(spice.waveforms(folder / "sweep.txt"), vdd)

    # Noise at each switching point
    folder = spice.folder(env["dir"], "dtc_noise")
    (folder / "copies.spice").write_text(without_saves(copies))
    (folder / "holds.spice").write_text(dtc_holds(trips, vdd))
    lines = ["* noise at the switching points", ".control", "set wr_singlescale", "set wr_vecnames",
             "option numdgt=7"]
    for copy in range(DTC_STAGES):
        lines += [f"noise v({dtc_nodes(copy)[1]}) vshared {DTC_NOISE}", "setplot noise1",
                  f"wrdata stage{copy + 1}.txt onoise_spectrum", "destroy all"]
    (folder / "analysis.spice").write_text("\n".join(lines + [".endc"]) + "\n")
    spice.run(DECKS / "dtc_noise.sp", folder, params={"start": dtc.SWEEP_START})
    sigmas = []
    for copy, (slope, window) in enumerate(edges):
        wave = spice.waveforms(folder / f"stage{copy + 1}.txt")
        sigmas.append(stage_jitter(wave["frequency"], wave["onoise_spectrum"] ** 2, slope, window))
    say(f"DTC stages at code {DTC_CODE}: " + ", ".join(
        f"{index + 1}: {sigma * 1e15:.0f} fs ({slope * 1e-9:.2f} mV/ps over {window * 1e12:.0f} ps)"
        for index, (sigma, (slope, window)) in enumerate(zip(sigmas, edges))))
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas)), step


# flicker study

def flicker_scale():
    """The flicker power's multiple from DUFFEL_FLICKER, which the configuration's [vars] set: 1
    leaves the kit's cards as they are."""
    text = os.environ.get("DUFFEL_FLICKER", "")
    if not text:
        raise BenchError("DUFFEL_FLICKER unset: run the bench through signoff, whose command sets it")
    scale = spice.spice_value(text)
    if not 0 < scale <= 1e3:
        raise BenchError(f"DUFFEL_FLICKER {text} is outside 0 to 1000")
    return scale


def scaled_cards(text, scale):
    """Model cards with BSIM-CMG's flicker parameters set to a multiple of their defaults, a line
    after each .model line. The unified flicker model is linear in the three together, so each
    device's flicker power follows the scale. A card that sets one of them already is refused."""
    cards = re.split(r"(?im)^(?=\.model\s)", text)
    out, count = [cards[0]], 0
    for card in cards[1:]:
        name = card.split()[1]
        if re.search(r"(?i)\bnoi[abc]\s*=", card):
            raise BenchError(f"model {name} sets its own flicker parameters")
        head, _, rest = card.partition("\n")
        values = " ".join(f"{key} = {value * scale:.6g}" for key, value in FLICKER_DEFAULTS.items())
        out.append(f"{head}\n+{values}\n{rest}")
        count += 1
    if not count:
        raise BenchError("no .model card to scale")
    return "".join(out)


def model_file(header):
    """Path of the model cards that a corner header includes: its one .include line."""
    found = re.findall(r"(?im)^\.include\s+\"?([^\s\"]+)\"?\s*$", header)
    if len(found) != 1:
        raise BenchError(f"corner header includes {len(found)} files, one expected")
    return Path(found[0])


def flicker_header(env, scale):
    """A header for this run alone, with scaled copies of the kit's cards; the kit is left as it is."""
    folder = env["dir"] / "flicker"
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(env["header"]).read_text()
    cards = model_file(header)
    if not cards.is_file():
        raise BenchError(f"missing model cards {cards}")
    scaled = folder / cards.name
    scaled.write_text(scaled_cards(cards.read_text(), scale))
    path = folder / "header.spice"
    path.write_text(header.replace(str(cards), str(scaled)))
    if model_file(path.read_text()) != scaled:
        raise BenchError("flicker header does not include the scaled cards")
    return path


def models_used(netlist):
    """Model of every transistor of the netlist."""
    found = set()
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "Nn":
            found.add(words[5].lower())
    if not found:
        raise BenchError("netlist holds no transistor")
    return sorted(found)


def check_devices(models):
    """Include text of the check deck: one four-fin device of each model from its rail, its gate
    at CHECK_GATE of VDD, its drain through a load to the other rail, and one noise analysis of
    each drain, written to flicker_MODEL.txt."""
    lines = ["* one device a model", "Vgate_n gate_n 0 dc {vdd*%g} ac 1" % CHECK_GATE,
             "Vgate_p gate_p 0 dc {vdd*%g}" % (1 - CHECK_GATE)]
    analyses = []
    for model in models:
        if model.startswith("nmos"):
            lines += [f"Rload_{model} vdd drain_{model} {{{CHECK_LOAD:g}*rscale}}",
                      f"N{model} drain_{model} gate_n 0 0 {model} nfin=4 l=20n"]
        elif model.startswith("pmos"):
            lines += [f"Rload_{model} drain_{model} 0 {{{CHECK_LOAD:g}*rscale}}",
                      f"N{model} drain_{model} gate_p vdd vdd {model} nfin=4 l=20n"]
        else:
            raise BenchError(f"model {model} is neither nmos nor pmos")
        analyses += [f"noise v(drain_{model}) vgate_n dec 1 {FLICKER_HZ:g} {WHITE_HZ:g} 1", "setplot noise1",
                     f"wrdata flicker_{model}.txt all", "destroy all"]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", *analyses, ".endc"]
    return "\n".join(lines) + "\n"


def device_flicker(folder, models):
    """Flicker density at FLICKER_HZ of each model's check device, at its drain."""
    out = {}
    for model in models:
        wave = spice.waveforms(folder / f"flicker_{model}.txt")
        noise = device_noise(wave)
        device = f"n{model}"
        if device not in noise:
            raise BenchError(f"check of {model}: no noise of device {device}")
        out[model] = at_frequency(wave["frequency"], noise[device][1], FLICKER_HZ)
    return out


def flicker_ratios(plain, scaled, scale):
    """Each model's flicker power with the scaled cards over the plain ones, each checked against
    the scale."""
    if sorted(plain) != sorted(scaled) or not plain:
        raise BenchError("flicker check: the two runs hold other models")
    ratios = {}
    for model in plain:
        if not plain[model] > 0:
            raise BenchError(f"flicker check: {model} shows no flicker noise")
        ratios[model] = scaled[model] / plain[model]
        if abs(ratios[model] / scale - 1) > FLICKER_TOLERANCE:
            raise BenchError(f"flicker check: {model}'s flicker power moved {ratios[model]:.3g} times, "
                             f"not {scale:g}: the scaled cards do not reach the device")
    return ratios


def check_flicker(env, plain_header, models, scale):
    """Run the check deck with the kit's cards and with the scaled ones."""
    found = []
    for name, header in (("flicker_plain", plain_header), ("flicker_scaled", None)):
        folder = spice.folder(env["dir"], name)
        if header is not None:
            (folder / "header.spice").write_text(Path(header).read_text())
        (folder / "devices.spice").write_text(check_devices(models))
        spice.run(DECKS / "flicker.sp", folder)
        found.append(device_flicker(folder, models))
    return flicker_ratios(found[0], found[1], scale)


# spectra

def write_spectra(path, frequency, parts, total, noise):
    """phase_noise.csv: offset and L(f) in dBc/Hz of each part and the total."""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["offset_hz"] + [f"{name}_dbc_hz" for name in parts] + ["total_dbc_hz"])
        columns = [noise.single_sideband(values) for values in parts.values()] + [noise.single_sideband(total)]
        for index, offset in enumerate(frequency):
            writer.writerow([f"{offset:.6g}"] + [f"{column[index]:.3f}" for column in columns])


def body():
    env = spice.corner()
    env["dir"].mkdir(parents=True, exist_ok=True)
    loop, noise = loop_model()
    say(f"corner {env['corner']}: jitter estimate at {TARGET_HZ / 1e9:.2f} GHz, ratio {RATIO:g}")
    say("ngspice's devices are silent in transient and it has no periodic noise analysis: every figure "
        "here is an estimate from simulated sensitivities and device noise, not a noise simulation")

    # Flicker study: scaled copies of the cards for every run that follows
    scale = flicker_scale()
    if scale != 1:
        plain = os.environ["SIGNOFF_HEADER"]
        os.environ["SIGNOFF_HEADER"] = str(flicker_header(env, scale))
        ratios = check_flicker(env, plain, models_used(Path(env["netlist"]).read_text()), scale)
        say(f"STUDY, not the design's figure: flicker power {scale:g} times the cards' defaults; each model's "
            f"device check moved {min(ratios.values()):.3f} to {max(ratios.values()):.3f} times")

    # Lock point
    point = lock(env)
    r1, c1, c2 = point["filter"]
    pll = loop.Loop(icp=point["icp"], r1=r1, c1=c1, c2=c2, kvco=point["kvco"], n=RATIO, fref=REFERENCE_HZ)
    say(f"loop: bandwidth {pll.bandwidth() / 1e6:.2f} MHz, phase margin {pll.phase_margin():.1f} deg")

    # Ring impulse sensitivity
    period, isf, voltages, sets = isf_run(env, point, 1 / TARGET_HZ)

    # Ring device noise
    devices, white_low, white_high, flicker, exponent = ring_noise(env, point, voltages, sets, 1 / period)
    grid = noise.grid()
    free = noise.ring(numpy.array([1e6]), isf, white_low, white_high, flicker, FLICKER_HZ, exponent)
    say(f"free-running ring: L(1 MHz) = {noise.single_sideband(free)[0]:.1f} dBc/Hz, flicker exponent "
        f"{exponent:.2f}; of its output jitter: "
        + ring_shares(noise, pll, grid, devices, (isf, white_low, white_high, flicker), exponent))

    # Pump, R1 and buffer
    reset = reset_width(env, point["vc"])
    share = reset * REFERENCE_HZ
    say(f"reset {reset * 1e12:.1f} ps: the pump is steered into vc {100 * share:.2f}% of each period")
    pump_frequency, s_vc = pump_noise(env, point, share)

    # DTC
    sigma_dtc, step = dtc_jitter(env)
    say(f"DTC: {sigma_dtc * 1e15:.0f} fs rms an edge at code {DTC_CODE}, step {step * 1e12:.3f} ps")

    # Output phase noise
    try:
        parts = {"ring": noise.oscillator(pll, grid, noise.ring(grid, isf, white_low, white_high, flicker,
                                                                  FLICKER_HZ, exponent))}
        for name in ("r1", "pump", "buffer"):
            parts[name] = noise.control_voltage(pll, grid, noise.resample(pump_frequency, s_vc[name], grid))
        parts["dtc"] = noise.reference_time(pll, grid, sigma_dtc)
        parts["quantization"] = noise.reference_time(pll, grid, step / math.sqrt(12))
        figures = noise.budget(grid, parts, TARGET_HZ)
    except noise.NoiseError as exc:
        raise BenchError(f"noise model: {exc}") from exc
    total = sum(parts.values())
    path = env["dir"] / "phase_noise.csv"
    write_spectra(path, grid, parts, total, noise)
    say(f"phase noise by part written to {path}")
    for offset in (1e5, 1e6, 1e7):
        index = int(numpy.argmin(numpy.abs(grid - offset)))
        say(f"L({offset / 1e6:g} MHz) = {noise.single_sideband(total[index]):.1f} dBc/Hz")

    for name in PARTS + ("total",):
        plan = f", plan {BUDGET_PS[name]:.1f} ps" if name in BUDGET_PS else ""
        say(f"{name}: {figures[name] * 1e12:.3f} ps rms{plan}")
    say("estimate: jitter from simulated impulse sensitivity and .noise device densities, not simulated noise")
    figure("jitter_rms_ps", figures["total"] * 1e12)
    for name in PARTS:
        figure(f"{name}_ps", figures[name] * 1e12)
    figure("bandwidth_mhz", pll.bandwidth() / 1e6)
    figure("flicker_scale", scale)
    figure("cpu_minutes", spice.cpu_minutes())


if __name__ == "__main__":
    spice.main(body)
