#!/usr/bin/env python3
"""Results table from a sign-off run"""

import csv
import math
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")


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
        limit = " and ".join(part for part in (f"≥ {low:g}" if low is not None else "",
                                                f"≤ {high:g}" if high is not None else "") if part)
        cells = [f"{found[corner]:.4g}" if corner in found else "" for corner in CORNERS]
        least = min(margin(value, low, high) for value in found.values())
        label = f"{name} ({unit})" + (", stretch" if stretch else "")
        lines.append(f"| {label} | {limit} | " + " | ".join(cells) + f" | {least:.4g} |")
    return lines


def main(argv):
    run = Path(argv[1]) if len(argv) > 1 else ROOT / "build/signoff/duffel_clock/spec/values.csv"
    try:
        rows = limits([ROOT / "signoff/duffel_clock.limits.toml", ROOT / "signoff/duffel_clock.toml"])
        print("\n".join(table(rows, values(run))))
    except (OSError, ValueError, KeyError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
