#!/usr/bin/env python3
"""Results table from a sign-off run"""

import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
JITTER_FIGURE = "noise.jitter_rms_ps"
POWER_FIGURE = "power.total_mw"


def limits(paths):
    """Rows of the configurations, keyed by name: (min, max, unit, stretch), in file order."""
    rows = {}
    for path in paths:
        data = tomllib.loads(Path(path).read_text())
        for spec in data.get("spec", []):
            if "name" not in spec or ("min" not in spec and "max" not in spec):
                raise ValueError(f"{path}: row without a name or a limit: {spec}")
            rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("stretch", False))
    if not rows:
        raise ValueError("no rows in the configurations")
    return rows


def figure_rows(paths, figure):
    """Names of the rows of the configurations that judge a figure."""
    names = []
    for path in paths:
        for spec in tomllib.loads(Path(path).read_text()).get("spec", []):
            if spec.get("figure") == figure:
                names.append(spec["name"])
    return names


def values(path):
    """Figures of a run, keyed by (row, corner)."""
    out = {}
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: not a values table")
        for line in reader:
            value = float(line["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path}: {line['row']} at {line['where']} is not finite")
            out[line["row"], line["where"]] = value
    if not out:
        raise ValueError(f"{path}: no figures")
    return out


def margin(value, low, high):
    """Distance of a figure inside its limit; negative when the limit is missed."""
    margins = []
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins)


def table(rows, figures):
    """Markdown lines: every row with a figure, its limit, each corner and the least margin."""
    lines = ["| Row | Limit | tt | ss | ff | Least margin |", "|---|---|---|---|---|---|"]
    for name, (low, high, unit, stretch) in rows.items():
        found = {corner: figures[name, corner] for corner in CORNERS if (name, corner) in figures}
        if not found:
            continue
        limit = limit_text(low, high)
        cells = [f"{found[corner]:.4g}" if corner in found else "" for corner in CORNERS]
        least = min(margin(value, low, high) for value in found.values())
        label = f"{name} ({unit})" + (", stretch" if stretch else "")
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + f" | {least:.4g} |")
    return lines


def merit(jitter_ps, power_mw):
    """Jitter-power figure of merit in dB: 10 log10((sigma_t / 1 s)^2 P / 1 mW)."""
    if not (jitter_ps > 0 and power_mw > 0):
        raise ValueError(f"figure of merit of {jitter_ps} ps and {power_mw} mW")
    return 10 * math.log10((jitter_ps * 1e-12) ** 2 * power_mw)


def by_corner(figures, names, what):
    """One figure a corner from the rows that judge it; rows at one corner must agree."""
    found = {}
    for (name, corner), value in figures.items():
        if name in names:
            if corner in found and not math.isclose(found[corner], value, rel_tol=1e-9):
                raise ValueError(f"{what} at {corner}: rows disagree, {found[corner]:g} and {value:g}")
            found[corner] = value
    return found


def merit_lines(figures, jitter_rows, power_rows):
    """The figure of merit at each corner with a jitter figure, with the power at that corner, or
    with the typical corner's where the power row sits there alone. The jitter is an estimate."""
    jitter = by_corner(figures, jitter_rows, "jitter")
    power = by_corner(figures, power_rows, "power")
    lines = []
    for corner in CORNERS:
        if corner not in jitter:
            continue
        if corner in power:
            source = corner
        elif "tt" in power:
            source = "tt"
        else:
            lines.append(f"figure of merit at {corner}: no power figure in the run")
            continue
        lines.append(f"figure of merit at {corner}: {merit(jitter[corner], power[source]):.1f} dB from the "
                     f"jitter estimate at {corner}, {jitter[corner]:.4g} ps, and the power at {source}, "
                     f"{power[source]:.4g} mW")
    return lines


def limit_text(low, high):
    """A row's limit as written in the tables."""
    return " and ".join(part for part in (f"≥ {low:g}" if low is not None else "",
                                          f"≤ {high:g}" if high is not None else "") if part)


def wire_table(rows, base, doubled):
    """Markdown lines: each row and corner at the base and the doubled wire load, the move and the
    margin at the doubled load; and the number of figures that the doubled run lacks."""
    lines = ["| Row | Limit | Corner | 0.15 fF | 0.30 fF | Move | Margin at 0.30 fF |",
             "|---|---|---|---|---|---|---|"]
    missing = 0
    for name, (low, high, unit, stretch) in rows.items():
        for corner in CORNERS:
            if (name, corner) not in base and (name, corner) not in doubled:
                continue
            label = f"{name} ({unit})" + (", stretch" if stretch else "")
            first = base.get((name, corner))
            second = doubled.get((name, corner))
            cells = [f"{value:.4g}" if value is not None else "no figure" for value in (first, second)]
            if second is None:
                missing += 1
                move = least = ""
            else:
                move = f"{second - first:+.3g}" if first is not None else ""
                least = f"{margin(second, low, high):.4g}"
            lines.append(f"| {label} | {limit_text(low, high)} | {corner} | " + " | ".join(cells)
                         + f" | {move} | {least} |")
    return lines, missing


def crossing_figures(path):
    """Figures of one crossing's run, keyed by row; a run holds one setting."""
    figures = {}
    for (name, where), value in values(path).items():
        if name in figures:
            raise ValueError(f"{path}: {name} has more than one figure")
        figures[name] = value
    return figures


def crossing_table(rows, runs):
    """Markdown lines: every row that a crossing printed, each crossing's figure, missed ones
    marked, and the least margin; and the number of misses."""
    labels = list(runs)
    lines = ["| Row | Limit | " + " | ".join(labels) + " | Least margin |",
             "|---|---|" + "---|" * len(labels) + "---|"]
    misses = 0
    for name, (low, high, unit, stretch) in rows.items():
        found = {label: runs[label][name] for label in labels if name in runs[label]}
        if not found:
            continue
        cells = []
        for label in labels:
            if label not in found:
                cells.append("")
                continue
            missed = margin(found[label], low, high) < 0
            misses += missed and not stretch
            cells.append(f"**{found[label]:.4g}** (missed)" if missed else f"{found[label]:.4g}")
        least = min(margin(value, low, high) for value in found.values())
        label = f"{name} ({unit})" + (", stretch" if stretch else "")
        lines.append(f"| {label} | {limit_text(low, high)} | " + " | ".join(cells) + f" | {least:.4g} |")
    return lines, misses


CROSSINGS = {"ss_cold": "ss, -40 °C", "ff_hot_low": "ff, 125 °C, 0.665 V",
             "ss_passives_low": "ss, R and C -20%", "ff_passives_high": "ff, R and C +20%"}


def main(argv):
    try:
        rows = limits([ROOT / "signoff/duffel_clock.limits.toml", ROOT / "signoff/duffel_clock.toml"])
        if len(argv) == 4 and argv[1] == "--wires":
            lines, missing = wire_table(rows, values(argv[2]), values(argv[3]))
            print("\n".join(lines))
            if missing:
                print(f"results_table: the doubled run lacks {missing} figures", file=sys.stderr)
                return 1
            return 0
        if len(argv) == 3 and argv[1] == "--crossings":
            folder = Path(argv[2])
            runs = {label: crossing_figures(folder / name / "spec/values.csv") for name, label in CROSSINGS.items()}
            lines, misses = crossing_table(rows, runs)
            print("\n".join(lines))
            print(f"results_table: {misses} rows missed at the crossings", file=sys.stderr)
            return 0
        if len(argv) > 2:
            raise ValueError("usage: results_table.py [VALUES] | --wires BASE DOUBLED | --crossings FOLDER")
        run = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/duffel_clock/spec/values.csv"
        figures = values(run)
        print("\n".join(table(rows, figures)))
        configurations = [ROOT / "signoff/duffel_clock.limits.toml", ROOT / "signoff/duffel_clock.toml"]
        merits = merit_lines(figures, figure_rows(configurations, JITTER_FIGURE),
                             figure_rows(configurations, POWER_FIGURE))
        if merits:
            print("\n" + "\n".join(merits))
    except (OSError, ValueError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
