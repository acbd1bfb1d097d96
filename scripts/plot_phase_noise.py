"""Phase noise plot"""

import csv
import glob
import importlib.util
import os
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as pyplot
import numpy

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "doc/plots/phase_noise.png"
CARRIER_HZ = 4.05e9


def say(message):
    print(f"[plot_phase_noise] {message}", file=sys.stderr, flush=True)


def noise_model():
    """model/noise.py, loaded by path."""
    spec = importlib.util.spec_from_file_location("model_noise", ROOT / "model" / "noise.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def newest():
    """phase_noise.csv of the last noise bench run under build/signoff, or an error."""
    found = sorted(glob.glob(str(ROOT / "build/signoff/**/spec/noise/*/phase_noise.csv"), recursive=True),
                   key=os.path.getmtime)
    if not found:
        sys.exit("plot_phase_noise: no phase_noise.csv under build/signoff; run "
                 "'signoff sim signoff/duffel_clock.toml noise --corner ss' first")
    return Path(found[-1])


def read(path):
    """Offsets and L(f) in dBc/Hz of each column, keyed by part, from the bench's csv."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        rows = [row for row in reader]
    if not header or header[0] != "offset_hz" or not all(name.endswith("_dbc_hz") for name in header[1:]):
        sys.exit(f"plot_phase_noise: {path} has no offset_hz and *_dbc_hz columns")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        sys.exit(f"plot_phase_noise: {path} holds a row that is not numbers")
    if table.ndim != 2 or table.shape[0] < 2 or not numpy.all(numpy.isfinite(table)):
        sys.exit(f"plot_phase_noise: {path} holds too few or non-finite rows")
    return table[:, 0], {name[:-len("_dbc_hz")]: table[:, index + 1] for index, name in enumerate(header[1:])}


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else newest()
    corner = path.parent.name
    run = path.resolve().parent
    try:
        run = run.relative_to(ROOT)
    except ValueError:
        pass
    say(f"reading {path}")
    offset, parts = read(path)
    if "total" not in parts:
        sys.exit(f"plot_phase_noise: {path} has no total column")
    noise = noise_model()

    # Draw each part with its jitter
    figure, axis = pyplot.subplots(figsize=(6, 4), dpi=100)
    for name, level in parts.items():
        jitter = noise.jitter(offset, 2 * 10 ** (level / 10), CARRIER_HZ) * 1e12
        style = {"color": "black", "linewidth": 1.6} if name == "total" else {"linewidth": 1.0}
        axis.semilogx(offset, level, label=f"{name} {jitter:.2f} ps", **style)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise by source at 4.05 GHz, {corner} (estimate)", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.text(0.01, 0.01, f"Estimate from impulse sensitivity and .noise; run {run}", fontsize=6,
                color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(OUTPUT)
    say(f"wrote {OUTPUT} ({OUTPUT.stat().st_size // 1024} kB) from the run in {run}")


if __name__ == "__main__":
    main()
