"""Lock transient plot"""

import glob
import os
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc/plots/lock_transient.png"


def newest(pattern):
    """The newest file matching a pattern under build/signoff, or an error."""
    found = sorted(glob.glob(str(ROOT / "build/signoff" / pattern)), key=os.path.getmtime)
    if not found:
        sys.exit(f"plot_lock: no {pattern} under build/signoff; run 'make loop' first")
    return Path(found[-1])


def run_name(folder):
    """Corner and command of a loop run folder under build/signoff."""
    parts = folder.resolve().parts
    if len(parts) < 6 or parts[-2] not in ("tt", "ss", "ff") or not parts[-5].endswith(".sim.loop"):
        sys.exit(f"plot_lock: {folder} is not a loop run folder of signoff sim")
    corner, name = parts[-2], parts[-5][:-len(".sim.loop")]
    config = "signoff/duffel_clock.toml" if name == "duffel_clock" else f"build/configs/{name}.toml"
    return corner, f"signoff sim {config} loop --corner {corner}"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else newest("*.sim.loop/spec/loop/*/loop/skew.csv").parent
    print(f"plot_lock: reading {folder}")
    corner, command = run_name(folder)
    skew = numpy.loadtxt(folder / "skew.csv", delimiter=",", skiprows=1, ndmin=2)
    vc = numpy.loadtxt(folder / "vc.csv", delimiter=",", skiprows=1, ndmin=2)
    settings = dict(line.split() for line in (folder / "step.txt").read_text().splitlines())
    if skew.size == 0 or vc.size == 0:
        sys.exit("plot_lock: empty skew or Vc table")
    step_time = skew[int(settings["step_edge"]), 0] * 1e9
    # Stop at the last reference edge: a run that outlasts its reference edges ends unpaired
    vc = vc[vc[:, 0] <= skew[-1, 0] + 2e-9]

    # Draw skew and Vc
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.4), dpi=90)
    top.plot(skew[:, 0] * 1e9, skew[:, 1] * 1e12, ".-", markersize=3)
    for level in (20, -20):
        top.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    top.set_ylabel("detector skew (ps)")
    top.set_title(f"Phase step of {float(settings['phase_step_s']) * 1e12:.0f} ps at 4.05 GHz, "
                  f"band {settings['band']}, {corner} (schematic)", fontsize=10)
    bottom.plot(vc[:, 0] * 1e9, vc[:, 1] * 1e3, linewidth=0.8)
    bottom.set_ylabel("Vc (mV)")
    bottom.set_xlabel("time (ns)")
    for axis in (top, bottom):
        axis.axvline(step_time, color="tab:red", linewidth=0.6)
        axis.grid(True, linewidth=0.3)
    figure.text(0.01, 0.005, f"Run: {command}", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    print(f"plot_lock: wrote {OUTPUT} ({OUTPUT.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    main()
