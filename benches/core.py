"""Analog core deck"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy

import measure
import spice
from spice import BenchError, run_with_retry, say

DECKS = Path(__file__).resolve().parent / "loop"
BLOCKS = ["pfd", "charge_pump", "cp_buffer", "loop_filter", "ring_vco", "output_buffer",
          "divider", "dtc", "bias"]
# Blocks always on transistors: the sampler only loads ref_d and clk_div in these decks
TRANSISTOR_BLOCKS = ["sampler_input", "sampler"]
# Pins of the sampler as the core and the dtc and divider benches wire it
SAMPLER_PORTS = ["ref_d", "clk_div", "zero", "trim0", "trim1", "trim2", "trim3", "trim4", "early", "vdd", "vss"]
# Inner nets of the sampler's input cell and their levels, as fractions of vdd, with ref_d,
# clk_div and zero low. Preset them in the loop decks: started from ground, they pulled clk_div
# up for 0.3 ns at the start of the settling run at ss, the detector reset on it, and the settled
# instant fell before the dump node had settled.
SAMPLER_INPUT_NETS = ["zero_n", "clock1", "clock_spare", "clock2", "data1", "data_zero", "data2"]
SAMPLER_INPUT_LEVELS = {"zero_n": 1, "clock1": 1, "clock_spare": 1, "clock2": 0, "data1": 1, "data_zero": 1,
                        "data2": 0}
CORE_SOURCE = Path(__file__).resolve().parents[1] / "circuits" / "duffel_clock_analog.sp"
REFERENCE_HZ = 250e6
VMID = 0.35
PORTS = {"ref_clk", "dtc_code", "div_ctrl", "icp", "band", "trim", "sampler_zero", "en", "preset",
         "clk_gate", "ref_d", "clk_div", "early", "clk_out"}
WINDOW = (0.25, 0.45)
# Nets of the logic's clock inputs, each loaded by a kit inverter whose output is the named node
CLOCK_LOADS = {"ref_clk": "ref_clk_inverted", "ref_d": "ref_d_inverted", "clk_div": "clk_div_inverted"}
# Nets of the logic's data inputs, each loaded by the same kit inverter, whose 3 and 3 fins are
# the gate load of the D pin of the kit's flop
INPUT_LOADS = {"early": "early_inverted"}
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/netlist/asap7sc7p5t_28_R.cdl"
CLOCK_INVERTER = "INVx1_ASAP7_75t_R"
# Nodes of the pump, its buffer and the bias cell that the preset takes from their operating point:
# nets inside the core, blocks inside it, and the core's register ports
PRESET_NETS = ("iref", "vbias_ring", "vmid", "vbias_buf", "dump", "up", "upb", "dn", "dnb")
PRESET_BLOCKS = ("xbias.", "xpump.", "xbuffer.")
PRESET_PORTS = ("icp0", "icp1", "icp2", "icp3", "icp4", "icp5", "en")
# Nodes that follow the pump's code: the pump, its buffer and the code lines
PUMP_NODES = ("xdut.xpump.", "xdut.xbuffer.", "icp")

# Hold each oscillator run to 2 ps: the free-running ring converges there at every corner. Its
# eight or so periods after start-up fix the frequency within about 3e-5.
OSCILLATOR_STEPS = ["2p", "1.5p"]
OSCILLATOR_WINDOW = (1.5e-9, 3.5e-9)

# Stop the secant search within 100 ppm of the target
LOCK_TOLERANCE = 1e-4


def stand_ins(value):
    """Blocks taken from the behavioural stand-ins: 'all', a comma list, or none."""
    value = (value or "").strip()
    if not value:
        return []
    names = BLOCKS if value == "all" else [name.strip() for name in value.split(",")]
    unknown = [name for name in names if name not in BLOCKS]
    if unknown:
        raise BenchError(f"unknown stand-in blocks {unknown}")
    return names


def kit_inverter(text, name=CLOCK_INVERTER):
    """A cell of the kit's CDL netlist as a subcircuit for the OSDI devices: M devices renamed N,
    the drawn width dropped (BSIM-CMG takes fins and length only)."""
    cells = spice.subcircuits(text)
    if name.lower() not in cells:
        raise BenchError(f"the kit's cell netlist lacks {name}")
    lines = []
    for line in cells[name.lower()].splitlines():
        words = line.split()
        if words and words[0][0] in "Mm":
            if len(words) < 6 or not any(word.lower().startswith("nfin=") for word in words):
                raise BenchError(f"{name}: unreadable device line {line.strip()!r}")
            words = ["N" + words[0]] + [word for word in words[1:] if not word.lower().startswith("w=")]
            line = " ".join(words)
        lines.append(line)
    devices = [line for line in lines if line.startswith("N")]
    if len(devices) != 2:
        raise BenchError(f"{name}: {len(devices)} devices, an inverter has two")
    return "\n".join(lines) + "\n"


def ports(cells_text, name):
    """Port list of a subcircuit in a netlist, lower case."""
    cells = spice.subcircuits(cells_text)
    if name not in cells:
        raise BenchError(f"the netlist has no {name} cell")
    words = []
    for line in cells[name].splitlines():
        line = line.split("$")[0].strip()
        if words and line.startswith("+"):
            words += line[1:].split()
        elif line.lower().startswith(".subckt"):
            words = line.split()[2:]
        elif words:
            break
    return [word.lower() for word in words]


def check_sampler(cells_text):
    """Refuse a sampler cell whose pins differ from those that the decks wire."""
    found = ports(cells_text, "sampler")
    if found != SAMPLER_PORTS:
        raise BenchError(f"the sampler cell's ports are {found}, the decks wire {SAMPLER_PORTS}")


def check_sampler_input(cells_text):
    """Refuse a sampler input cell whose pins differ from those that the decks wire."""
    found = ports(cells_text, "sampler_input")
    wanted = ["ref_d", "clk_div", "zero"] + SAMPLER_INPUT_NETS + ["vdd", "vss"]
    if found != wanted:
        raise BenchError(f"the sampler_input cell's ports are {found}, the decks wire {wanted}")


def kit_load():
    """The kit's inverter that stands for a logic input, as subcircuit text."""
    if not KIT_CELLS.is_file():
        raise BenchError(f"missing the kit's cell netlist {KIT_CELLS}")
    return kit_inverter(KIT_CELLS.read_text())


def assemble(run, behavioural=()):
    """Write blocks.spice from the real cells and the chosen stand-ins; return the parent list."""
    text = (run / "cells.spice").read_text()
    check_sampler(text)
    cells = spice.subcircuits(text)
    models = spice.subcircuits((DECKS / "behavioural.sp").read_text())
    parts = ["* blocks of this run"]
    for name in BLOCKS + TRANSISTOR_BLOCKS:
        if name in behavioural:
            parts.append(models[name])
        elif name == "divider":
            if "div23_cell" not in cells:
                raise BenchError("the divider needs div23_cell in the cells")
            parts.append(cells["div23_cell"])
        else:
            if name not in cells:
                raise BenchError(f"block {name} missing from the cells")
            parts.append(cells[name])
    (run / "blocks.spice").write_text("\n\n".join(parts) + "\n")
    (run / "kit.spice").write_text(f"* logic input load from {KIT_CELLS.name}\n" + kit_load())
    if "divider" in behavioural:
        # vlnggen names its library after a .v file
        shutil.copy(DECKS / "divider_model.sv", run / "divider_model.v")
        result = subprocess.run(["ngspice", "vlnggen", "divider_model.v"], cwd=run,
                                capture_output=True, text=True)
        if result.returncode != 0 or not (run / "divider_model.so").is_file():
            raise BenchError(f"vlnggen failed: {result.stderr.strip()[-300:]}")
    (run / "start.spice").write_text("* start\n")
    for instance, name in (("xring", "filter_ring.spice"), ("xdut.xring", "filter_core.spice")):
        if "ring_vco" in behavioural:
            (run / name).write_text("* behavioural ring, no header filter\n")
        else:
            spice.filter_start(run, instance, name=name)
    parents = ["duffel_clock_analog"]
    if "divider" not in behavioural:
        parents.insert(0, "divider")
    return parents


def bits(prefix, value, count):
    """Register bits of a code as deck parameters."""
    if not 0 <= value < 1 << count:
        raise BenchError(f"{prefix} code {value} does not fit {count} bits")
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(count)}


def oscillator_frequency(run, env, parents, band, vc, window=OSCILLATOR_WINDOW):
    """Frequency of clk_vco with Vc held at one value, over a window after start-up."""
    params = {"vc_test": vc, "stop_time": f"{window[1]:g}", **bits("band", band, 4)}
    run_with_retry(DECKS / "kvco.sp", run, params, OSCILLATOR_STEPS, parents)
    wave = spice.waveforms(run / "kvco.dat")
    return measure.frequency(wave["time"], wave["v(clk_vco)"], 0.5 * env["vdd"], start=window[0])


def find_band(run, env, parents, target_hz, vc=VMID):
    """Band whose frequency at vmid is nearest the target, by successive approximation, and
    that frequency.

    Band 0 is the fastest. Each step keeps the slower band while it still reaches the target,
    and the band found is compared with its slower neighbour, as the band search does.
    """
    measured = {}

    def at(band):
        if band not in measured:
            measured[band] = oscillator_frequency(run, env, parents, band, vc)
            say(f"band {band}: {measured[band] / 1e9:.4f} GHz at Vc {vc:.3f} V")
        return measured[band]

    band = 0
    for bit in (8, 4, 2, 1):
        if at(band + bit) >= target_hz:
            band += bit
    candidates = [band] + ([band + 1] if band < 15 else [])
    chosen = min(candidates, key=lambda choice: abs(at(choice) - target_hz))
    return chosen, measured[chosen]


def lock_point(run, env, parents, band, target_hz, guess=VMID, at_guess=None, record=None):
    """Vc giving the target frequency in a band, the gain there and the frequency reached.

    The search starts from the guess, whose frequency may be given, and a point 20 mV from it
    towards the target. Each (Vc, frequency) run is appended to record when one is given.
    """
    if at_guess is None:
        at_guess = oscillator_frequency(run, env, parents, band, guess)
    towards = guess + (0.02 if at_guess > target_hz else -0.02)
    points = [(guess, at_guess), (towards, oscillator_frequency(run, env, parents, band, towards))]
    for _ in range(4):
        (v0, f0), (v1, f1) = points[-2], points[-1]
        if f1 == f0:
            raise BenchError("oscillator frequency does not move with Vc")
        vc = v1 + (target_hz - f1) * (v1 - v0) / (f1 - f0)
        if not WINDOW[0] - 0.1 <= vc <= WINDOW[1] + 0.1:
            raise BenchError(f"lock point Vc {vc:.3f} V is far outside the window")
        points.append((vc, oscillator_frequency(run, env, parents, band, vc)))
        say(f"band {band}: Vc {vc:.4f} V gives {points[-1][1] / 1e9:.5f} GHz")
        if abs(points[-1][1] / target_hz - 1) < LOCK_TOLERANCE:
            break
    else:
        raise BenchError(f"no Vc within {LOCK_TOLERANCE:g} of {target_hz / 1e9:g} GHz in band {band}")
    if record is not None:
        record.extend(points)
    (v0, f0), (v1, f1) = points[-2], points[-1]
    return v1, (f1 - f0) / (v1 - v0), f1


def pump_current(run, env, parents, vc, code):
    """Pump current at a code with Vc held: up on less both off."""
    currents = []
    for up in (1, 0):
        params = {"vc_test": vc, "up_level": up, "dn_level": 0, **bits("icp", code, 6)}
        values = spice.run(DECKS / "pump_current.sp", run, params=params, parents=parents)
        currents.append(spice.need(values, "pump_current"))
    return abs(currents[0] - currents[1])


def pump_state(run, env, parents, vc, code):
    """Node voltages of the bias cell, the pump and its buffer at their operating point with Vc
    held and the detector idle, keyed by their names in the analog core."""
    params = {"vc_test": vc, "up_level": 0, "dn_level": 0, **bits("icp", code, 6)}
    values = spice.run(DECKS / "pump_current.sp", run, params=params, parents=parents)
    return preset_nodes(values)


def preset_nodes(values):
    """The preset's nodes from an operating point of the pump deck: the nets between the bias
    cell, the pump, the buffer and the detector, and every node inside the first three, renamed
    into the core, and the code and enable ports, which keep their names."""
    nodes = {}
    for name, value in values.items():
        if "#" in name:
            continue
        if name in PRESET_NETS or name.startswith(PRESET_BLOCKS):
            nodes["xdut." + name] = value
        elif name in PRESET_PORTS:
            nodes[name] = value
    missing = [name for name in PRESET_NETS if "xdut." + name not in nodes]
    missing += [name for name in PRESET_PORTS if name not in nodes]
    if missing or not any(name.startswith("xdut.xbuffer.") for name in nodes):
        raise BenchError("the pump's operating point lacks " + ", ".join(missing or ["the buffer's nodes"]))
    return nodes


def dtc_step(run, env, parents):
    """Mean DTC step from the delays at codes 0 and 255, and the delay at code 0."""
    delays = []
    for code in (0, 255):
        spice.run(DECKS / "dtc_delay.sp", run, params=bits("code", code, 8), parents=parents)
        wave = spice.waveforms(run / "dtc_delay.dat")
        level = 0.5 * env["vdd"]
        reference = measure.crossings(wave["time"], wave["v(ref_clk)"], level, "rise")
        delayed = measure.crossings(wave["time"], wave["v(ref_d)"], level, "rise")
        delays.append(numpy.mean(measure.skew(reference[1:], delayed, 1.5e-9)))
    return (delays[1] - delays[0]) / 255, delays[0]


def write_preset(run, vc, kick=True, settled=None, sampler_vdd=None):
    """Initial conditions: Vc and the filter at the lock point, and the ring held off balance.

    Start ring_p low when the ring is on transistors: its balanced point is a poor Newton start
    at ff, and the held node starts the ring at once. With settled nodes (pump_state), start
    the bias cell, the pump and its buffer from their operating point and the dump node at Vc.
    With sampler_vdd, start the inner nets of the sampler's input cell (input_only_core) at their
    levels with ref_d, clk_div and zero low.
    """
    lines = ["* preset"]
    if sampler_vdd is not None:
        lines.append(".ic " + " ".join(f"v(xdut.sampler_{name})={SAMPLER_INPUT_LEVELS[name] * sampler_vdd:.6g}"
                                       for name in SAMPLER_INPUT_NETS))
    if settled:
        lines += [f".ic v({name})={value:.6g}" for name, value in sorted(settled.items())
                  if name not in ("xdut.vc", "xdut.dump")]
        lines.append(f".ic v(xdut.vc)={vc:.6f} v(xdut.xfilter.zero)={vc:.6f} v(xdut.dump)={vc:.6f}")
    else:
        lines.append(f".ic v(xdut.vc)={vc:.5f} v(xdut.xfilter.zero)={vc:.5f}")
    if kick:
        lines.append(".ic v(xdut.ring_p)=0")
    (run / "preset.spice").write_text("\n".join(lines) + "\n")


def settled_state(run, env, parents, params, settle, vc, margin, dump_tolerance=None):
    """Settle the core and write every node at one instant as the initial state of later runs.

    The instant falls after the detector's first reset and a margin before the next clk_div
    edge, so that the detector starts idle. Vc and the filter's zero node start at the preset.
    With a dump tolerance, the dump node starts at the preset too, and an instant at which the
    dump node stands further than that from the preset is refused. Returns the instant and the
    time from it to that next edge.
    """
    spice.run(DECKS / "start.sp", run, params={**params, "settle_time": settle}, parents=parents)
    wave = spice.waveforms(run / "start.dat")
    instant, edge = snapshot(wave, 0.5 * env["vdd"], margin, dump_tolerance, vc)
    held = ["xdut.vc", "xdut.xfilter.zero"] + (["xdut.dump"] if dump_tolerance is not None else [])
    lines = ["* settled core", ".ic " + " ".join(f"v({name})={vc:.6f}" for name in held)]
    loads = set(CLOCK_LOADS.values()) | set(INPUT_LOADS.values())
    for name, values in sorted(wave.items()):
        if name == "time" or "#" in name or name in held:
            continue
        if name.startswith("xdut.") or name.rstrip("0123456789") in PORTS or name in loads:
            lines.append(f".ic v({name})={numpy.interp(instant, wave['time'], values):.6g}")
    (run / "state.spice").write_text("\n".join(lines) + "\n")
    say(f"settled state at {instant * 1e9:.3f} ns, Vc there {numpy.interp(instant, wave['time'], wave['xdut.vc']):.4f} V, "
        f"next clk_div edge {edge * 1e9:.3f} ns")
    return instant, edge - instant


def snapshot(wave, level, margin, dump_tolerance=None, vc=None):
    """The settled instant of a settling run and the clk_div edge after it.

    Take the last instant a margin before a clk_div rise at which the detector has been idle for
    0.2 ns and has been busy before. With a dump tolerance, refuse an instant at which the dump
    node stands further than that from the preset vc (from the run's own Vc when vc is None).
    """
    wanted = ["time", "xdut.up", "xdut.dn", "clk_div", "xdut.vc"] + (["xdut.dump"] if dump_tolerance is not None else [])
    for name in wanted:
        if name not in wave:
            raise BenchError(f"settling run lacks {name}")
    time = wave["time"]
    busy = (wave["xdut.up"] > level) | (wave["xdut.dn"] > level)
    divider = measure.crossings(time, wave["clk_div"], level, "rise")
    candidates = []
    for edge in divider:
        instant = edge - margin
        if instant <= 0:
            continue
        window = (time >= instant - 0.2e-9) & (time <= instant)
        if window.any() and not busy[window].any() and busy[time < instant].any():
            candidates.append((instant, edge))
    if not candidates:
        raise BenchError("the detector is never idle before a clk_div edge in the settling run")
    instant, edge = candidates[-1]
    if dump_tolerance is not None:
        held = numpy.interp(instant, time, wave["xdut.vc"]) if vc is None else vc
        offset = numpy.interp(instant, time, wave["xdut.dump"]) - held
        if not abs(offset) <= dump_tolerance:
            raise BenchError(f"the dump node stands {offset * 1e3:+.2f} mV from Vc at the settled instant "
                             f"{instant * 1e9:.3f} ns, more than {dump_tolerance * 1e3:g} mV")
        say(f"dump node {offset * 1e3:+.3f} mV from the preset Vc at the settled instant")
    return instant, edge


def with_nodes(state, nodes, keep=("xdut.vc", "xdut.xfilter.zero", "xdut.dump")):
    """A settled state's text with the given nodes' values put in; the held nodes keep theirs."""
    lines = []
    for line in state.splitlines():
        match = re.fullmatch(r"\.ic v\(([^)]+)\)=\S+", line.strip())
        if match and match.group(1) in nodes and match.group(1) not in keep:
            line = f".ic v({match.group(1)})={nodes[match.group(1)]:.6g}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def write_state_vc(run, vc):
    """Move Vc, the filter's zero node and a preset dump node in the settled state to a new preset."""
    path = run / "state.spice"
    lines = path.read_text().splitlines()
    start = [index for index, line in enumerate(lines) if line.startswith(".ic v(xdut.vc)=")]
    if len(start) != 1:
        raise BenchError("the settled state holds no single Vc line")
    names = re.findall(r"v\(([^)]+)\)=", lines[start[0]])
    lines[start[0]] = ".ic " + " ".join(f"v({name})={vc:.6f}" for name in names)
    path.write_text("\n".join(lines) + "\n")


def gain_code(target_hz, step):
    """DTC steps in one VCO period at the target."""
    gain = int(round(1 / (target_hz * step)))
    if not 1 <= gain <= 255:
        raise BenchError(f"DTC gain {gain} outside the code range")
    return gain


def core_folder(env, name, behavioural=(), sampler_input_only=False):
    """A run folder with the blocks assembled; returns the folder and the parent list.

    With sampler_input_only, the core is the run's own copy with the sampler's input cell in
    place of the whole sampler (input_only_core).
    """
    run = spice.folder(env["dir"], name)
    parents = assemble(run, behavioural)
    if sampler_input_only:
        parents[parents.index("duffel_clock_analog")] = input_only_core(run)
    return run, parents


def input_only_core(run, source=CORE_SOURCE):
    """Write the run's copy of the analog core with the sampler's input cell in place of the
    whole sampler, and return its path.

    The input cell is the whole of the sampler's load on ref_d and clk_div. Its inner nets become
    core nets named sampler_NET, which SAMPLER_INPUT_LEVELS presets, and early is held low
    through 1 kOhm, as no deck that uses this copy reads a decision.
    """
    source = Path(source)
    if not source.is_file():
        raise BenchError(f"missing analog core {source}")
    lines = source.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == ["xsampler"]]
    if len(found) != 1:
        raise BenchError(f"the analog core has {len(found)} sampler instances, not one")
    pins = lines[found[0]].split()[1:]
    if len(pins) != len(SAMPLER_PORTS) + 1 or pins[-1] != "sampler":
        raise BenchError(f"the analog core's sampler line has pins {pins}, not those of the sampler cell")
    net = dict(zip(SAMPLER_PORTS, pins))
    inner = " ".join(f"sampler_{name}" for name in SAMPLER_INPUT_NETS)
    lines[found[0]:found[0] + 1] = [
        "* sampler's input cell in place of the whole sampler, early held low (bench copy)",
        f"xsampler {net['ref_d']} {net['clk_div']} {net['zero']} {inner} {net['vdd']} {net['vss']} sampler_input",
        f"Rearly_low {net['early']} {net['vss']} 1k",
    ]
    path = run / "duffel_clock_analog_input.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def environment_stand_ins():
    """Stand-ins named by DUFFEL_STAND_INS."""
    return stand_ins(os.environ.get("DUFFEL_STAND_INS", ""))
