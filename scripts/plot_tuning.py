#!/usr/bin/env python3
"""Ring tuning curves"""

import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
from spice import BenchError  # noqa: E402

CORNERS = ("tt", "ss", "ff")
RUNS = ROOT / "build" / "signoff" / "duffel_clock.sim.ring" / "spec" / "ring"
OUTPUT = ROOT / "doc" / "plots" / "tuning.png"


def say(message):
    print(f"[plot_tuning] {message}", file=sys.stderr, flush=True)


def read_table(path):
    """Curves {band: (vc list, f_ghz list)} from a tuning table written by the ring bench."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing tuning table {path}")
    curves = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["band", "vc", "f_ghz"]:
            raise BenchError(f"{path}: header {reader.fieldnames}, expected band, vc, f_ghz")
        for line, row in enumerate(reader, start=2):
            try:
                band, vc, frequency = int(row["band"]), float(row["vc"]), float(row["f_ghz"])
            except (TypeError, ValueError) as exc:
                raise BenchError(f"{path}:{line}: unreadable row {row}") from exc
            controls, frequencies = curves.setdefault(band, ([], []))
            controls.append(vc)
            frequencies.append(frequency)
    if not curves:
        raise BenchError(f"{path}: no rows")
    return curves


def run_label(path):
    """Corner and temperature of the run that wrote a tuning table, from the header beside it."""
    header = Path(path).parent / "header.spice"
    if not header.is_file():
        raise BenchError(f"missing {header}, which names the run's corner")
    lines = header.read_text().splitlines()
    temperatures = [line.split()[1] for line in lines if line.lower().startswith(".temp") and len(line.split()) > 1]
    if not lines or not lines[0].startswith("*") or len(temperatures) != 1:
        raise BenchError(f"{header}: no corner name or temperature")
    return f"{lines[0].lstrip('*').strip()}, {temperatures[0]} °C"


def main(arguments):
    paths = [Path(argument) for argument in arguments] or [RUNS / corner / "tuning.csv" for corner in CORNERS]
    tables, labels = [], []
    for path in paths:
        say(f"reading {path}")
        tables.append(read_table(path))
        labels.append(run_label(path))

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, len(tables), figsize=(3.2 * len(tables), 3.6), sharey=True, dpi=100)
    axes = axes if len(tables) > 1 else [axes]
    colours = pyplot.get_cmap("viridis")
    for axis, label, curves in zip(axes, labels, tables):
        for band, (controls, frequencies) in sorted(curves.items()):
            axis.plot(controls, frequencies, color=colours(band / 15), linewidth=1)
        axis.axhspan(2.5, 4.5, color="0.9", zorder=0)
        axis.set_title(label, fontsize=10)
        axis.set_xlabel("Vc (V)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("f (GHz), band 0 on top")
    figure.suptitle("Ring tuning, schematic, ring bench at each corner", fontsize=10)
    figure.tight_layout()
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)

    # Keep the file small
    import io
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(OUTPUT, optimize=True)
    say(f"wrote {OUTPUT}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except BenchError as exc:
        say(f"FAILED: {exc}")
        sys.exit(1)
