"""Bench support"""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"

# Log lines that void a run. ngspice can abort a transient and still exit 0. A "singular
# matrix" warning is left out: the operating point of plain ASAP7 inverter chains gives it
# and then converges, and a real failure still ends in one of these lines.
FATAL = re.compile(
    r"timestep too small|aborted|fatal|error[: ]|cannot|could not|no such|"
    r"not found|unknown (sub)?circuit|failed!|\bnan\b|mismatched|below limit|too many iteration",
    re.IGNORECASE,
)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1.0}
# Estimated wire load on every local net: the specification's 0.15 fF, doubled by the wire-load study
WIRE_RANGE = (0.05e-15, 1e-15)
VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.#]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# Ring header filter: the node that decks starting with uic preset, and the operating points found
FILTER_DECK = ROOT / "benches" / "ring" / "reference.sp"
FILTER_NODE = "fixed_gate"
FILTER_POINTS = {}


class BenchError(RuntimeError):
    """A simulation or measurement that gave no usable figure."""


def say(message):
    """Report progress on stderr, so that stdout holds figures alone."""
    print(f"[{Path(sys.argv[0]).stem}] {message}", file=sys.stderr, flush=True)


def corner():
    """The corner that signoff set for this run."""
    names = ["CORNER", "PROCESS", "VDD", "TEMP", "RSCALE", "CSCALE", "DIR", "HEADER", "NETLIST"]
    missing = [name for name in names if not os.environ.get("SIGNOFF_" + name)]
    if missing:
        raise BenchError("not run by signoff: SIGNOFF_" + ", SIGNOFF_".join(missing) + " unset")
    env = {name.lower(): os.environ["SIGNOFF_" + name] for name in names}
    for name in ("vdd", "temp", "rscale", "cscale"):
        env[name] = float(env[name])
    env["dir"] = Path(env["dir"])
    env["seed"] = os.environ.get("SIGNOFF_SEED", "")
    return env


def folder(base, name):
    """A fresh run folder with the header, the cells and a one-thread .spiceinit."""
    run = Path(base) / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)
    if not OSDI.is_file():
        raise BenchError(f"missing OSDI model {OSDI}")
    (run / ".spiceinit").write_text(f"set num_threads=1\nosdi {OSDI}\n")
    for key, target in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = os.environ.get(key)
        if not source or not Path(source).is_file():
            raise BenchError(f"{key} names no file")
        shutil.copy(source, run / target)
    return run


def header_at(run_folder, temperature):
    """Rewrite a run folder's corner header to another temperature, keeping its process and supply."""
    path = Path(run_folder) / "header.spice"
    lines = path.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".temp")]
    if len(found) != 1:
        raise BenchError(f"{path}: expected one .temp line, found {len(found)}")
    lines[found[0]] = f".temp {temperature:g}"
    path.write_text("\n".join(lines) + "\n")


def header_with(run_folder, params):
    """Rewrite a run folder's corner header with other values of some of its parameters."""
    path = Path(run_folder) / "header.spice"
    lines = path.read_text().splitlines()
    for name, value in params.items():
        pattern = re.compile(rf"\s*\.param\s+{re.escape(name)}\s*=", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise BenchError(f"{path}: expected one .param {name} line, found {len(found)}")
        lines[found[0]] = f".param {name}={value:g}"
    path.write_text("\n".join(lines) + "\n")


def subcircuits(text):
    """Subcircuit definitions of a netlist, keyed by lower-case name."""
    found = {}
    pattern = r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*"
    for match in re.finditer(pattern, text, re.MULTILINE | re.DOTALL | re.IGNORECASE):
        found[match.group(1).lower()] = match.group(0)
    return found


def spice_value(text):
    """A SPICE number such as 2.7k, 60p or 4e-12."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)", str(text).strip().lower())
    if not match:
        raise BenchError(f"unreadable number {text!r}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def wire_load():
    """The wire load on each local net in F, from DUFFEL_CWIRE, which the bench's command sets from the
    configuration's [vars]."""
    text = os.environ.get("DUFFEL_CWIRE", "")
    if not text:
        raise BenchError("DUFFEL_CWIRE unset: run the bench through signoff, whose command sets it")
    value = spice_value(text)
    if not WIRE_RANGE[0] <= value <= WIRE_RANGE[1]:
        raise BenchError(f"DUFFEL_CWIRE {text} is outside {WIRE_RANGE[0] * 1e15:g} to {WIRE_RANGE[1] * 1e15:g} fF")
    return value


def spice_number(value):
    """A number as ngspice reads it, with its unit prefix spelled out."""
    return f"{value:.6g}"


def run(deck, run_folder, params=None, parents=(), timeout=3600):
    """Copy a plain deck into its run folder, run ngspice there and return its printed values.

    The deck includes header.spice, cells.spice, parents.spice and params.spice, which are
    written here: params holds .param lines, cwire among them, and parents the parent blocks
    from circuits/, each named, or given as the path of a bench's own copy.
    """
    deck = Path(deck)
    if not deck.is_absolute():
        deck = ROOT / deck
    if not deck.is_file():
        raise BenchError(f"missing deck {deck}")
    run_folder = Path(run_folder)
    params = {"cwire": wire_load(), **(params or {})}
    lines = [f".param {key}={spice_number(value) if isinstance(value, float) else value}"
             for key, value in params.items()]
    (run_folder / "params.spice").write_text("* bench parameters\n" + "\n".join(lines) + "\n")
    includes = []
    for parent in parents:
        path = parent if isinstance(parent, Path) else ROOT / "circuits" / f"{parent}.sp"
        if not path.is_file():
            raise BenchError(f"missing parent block {path}")
        includes.append(f'.include "{path}"')
    (run_folder / "parents.spice").write_text("* parent blocks\n" + "\n".join(includes) + "\n")
    shutil.copy(deck, run_folder / deck.name)
    log = run_folder / (deck.stem + ".log")
    code, spent = ngspice_batch(deck.name, run_folder, log, timeout)
    say(f"{deck.name}: {spent / 60:.2f} CPU minutes")
    output = log.read_text(errors="replace")
    bad = [line.strip() for line in output.splitlines() if FATAL.search(line)]
    if code != 0:
        cause = f": {bad[0]}" if bad else ""
        raise BenchError(f"{deck.name}: ngspice exit {code}{cause} (see {log})")
    if bad:
        raise BenchError(f"{deck.name}: {bad[0]} (see {log})")
    values = {}
    for line in output.splitlines():
        match = VALUE.match(line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    return values


def ngspice_batch(deck_name, run_folder, log, timeout):
    """Run ngspice on a deck in its folder, output to the log; return the exit code and the CPU
    seconds of that process alone.

    Take the CPU time from this child's own wait: a bench that runs decks in threads would
    otherwise count its other children that ended meanwhile.
    """
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(["ngspice", "-b", deck_name], cwd=run_folder,
                                       stdout=handle, stderr=subprocess.STDOUT)
        except OSError as exc:
            raise BenchError(f"{deck_name}: ngspice does not start: {exc}") from exc
        deadline = time.monotonic() + timeout
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -9
                raise BenchError(f"{deck_name}: ngspice ran past {timeout} s")
            time.sleep(0.05)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_with_retry(deck, run_folder, params, steps, parents=()):
    """Run a transient deck at the first maximum step, and once more at the second if ngspice
    stops with 'timestep too small'."""
    if not 1 <= len(steps) <= 2:
        raise BenchError(f"run_with_retry: one or two steps, not {len(steps)}")
    for step in steps:
        try:
            return run(deck, run_folder, params={**params, "max_step": step}, parents=parents)
        except BenchError:
            log = Path(run_folder) / (Path(deck).stem + ".log")
            stuck = log.is_file() and "timestep too small" in log.read_text().lower()
            if not stuck or step == steps[-1]:
                raise
            say(f"{Path(deck).name}: no convergence with a {step} step, retrying")
    raise BenchError("run_with_retry: no step given")


def filter_point(run_folder):
    """The ring's header filter voltage at its operating point, with the supply, in V: the bias
    cell's vbias_ring from a DC operating point at the run folder's own corner, found once a corner."""
    run_folder = Path(run_folder)
    sources = [run_folder / part for part in ("header.spice", "cells.spice")]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise BenchError("filter operating point: missing " + ", ".join(missing))
    key = tuple(path.read_text() for path in sources) + (os.environ.get("DUFFEL_CWIRE", ""),)
    if key not in FILTER_POINTS:
        op_folder = run_folder / "filter_op"
        if op_folder.exists():
            shutil.rmtree(op_folder)
        op_folder.mkdir()
        for path in sources + [run_folder / ".spiceinit"]:
            shutil.copy(path, op_folder / path.name)
        voltage, supply = need(run(FILTER_DECK, op_folder), "filter_v", "supply_v")
        if not 0.5 * supply < voltage < supply:
            raise BenchError(f"filter operating point: vbias_ring {voltage:.4f} V is outside half to all "
                             f"of {supply:.3f} V")
        FILTER_POINTS[key] = (voltage, supply)
    return FILTER_POINTS[key]


def filter_start(run_folder, instance, name="filter.spice"):
    """Write an include into a run folder that starts the ring's header filter at its operating
    point in a deck that starts with uic, and return the node's starting voltage.

    From the supply the 32 pF filter would hold the fixed header off for microseconds. With uic
    ngspice sets each capacitor's starting voltage from the initial conditions and takes every
    other node at zero, the supply too, whether it ramps or not. The capacitor sits on the ring's
    supply, so the node starts its Vsg below zero and stands at its bias once the supply is up.
    """
    voltage, supply = filter_point(run_folder)
    start = voltage - supply
    say(f"header filter of {instance} starts at {start:.4f} V (Vsg {supply - voltage:.4f} V)")
    (Path(run_folder) / name).write_text("* header filter at its operating point\n"
                                         f".ic v({instance}.{FILTER_NODE})={start:.6f}\n")
    return start


def cpu_minutes():
    """CPU minutes of this process and its finished children."""
    usage = os.times()
    return (usage.user + usage.system + usage.children_user + usage.children_system) / 60


def need(values, *names):
    """The named values of a run, each finite, or an error naming what is missing."""
    out = []
    for name in names:
        if name not in values or not math.isfinite(values[name]):
            raise BenchError(f"measure {name} missing")
        out.append(values[name])
    return out if len(out) > 1 else out[0]


def waveforms(path):
    """Columns written by 'wrdata' with wr_singlescale and wr_vecnames, keyed by name."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing waveform file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        data = numpy.loadtxt(handle, ndmin=2)
    if not header or data.size == 0 or data.shape[1] != len(header):
        raise BenchError(f"garbled waveform file {path}")
    if not numpy.all(numpy.isfinite(data)):
        raise BenchError(f"non-finite samples in {path}")
    return {name: data[:, column] for column, name in enumerate(header)}


def figure(name, value, digits=4):
    """Print one figure for signoff."""
    if value is None or not math.isfinite(value):
        raise BenchError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)


def main(body):
    """Run a bench body and exit non-zero on any bench error."""
    try:
        body()
    except BenchError as exc:
        say(f"FAILED: {exc}")
        sys.exit(1)
