#!/usr/bin/env python3
"""Bench CPU minutes of a sign-off run"""

import re
import sys
from pathlib import Path

LINE = re.compile(r"^cpu_minutes\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def bench_minutes(log):
    """The last cpu_minutes figure a bench printed in its log, or None when it printed none."""
    found = None
    for line in Path(log).read_text(errors="replace").splitlines():
        match = LINE.match(line.strip())
        if match:
            found = float(match.group(1))
    if found is not None and found < 0:
        raise ValueError(f"{log}: negative CPU minutes {found}")
    return found


def collect(out):
    """Rows (run, bench, corner, minutes or None) for every bench log under a sign-off folder.

    The clean run's logs sit in spec/BENCH/CORNER/, each fault's in faults/NAME/run/spec/BENCH/CORNER/.
    """
    out = Path(out)
    if not out.is_dir():
        raise FileNotFoundError(f"no sign-off folder {out}")
    rows = []
    places = [("clean", out / "spec")]
    places += [(f"fault {path.name}", path / "run" / "spec") for path in sorted((out / "faults").glob("*"))
               if path.is_dir() and path.name != "clean-spec"]
    for run, spec in places:
        for log in sorted(spec.glob("*/*/command.log")):
            rows.append((run, log.parent.parent.name, log.parent.name, bench_minutes(log)))
    if not rows:
        raise FileNotFoundError(f"no bench logs under {out}")
    return rows


def report(rows):
    """Lines of the table and the sum; benches that printed no figure are named, not counted as zero."""
    lines = [f"{'run':28s} {'bench':14s} {'corner':6s} {'CPU min':>8s}"]
    for run, bench, corner, minutes in rows:
        shown = f"{minutes:8.2f}" if minutes is not None else "    none"
        lines.append(f"{run:28s} {bench:14s} {corner:6s} {shown}")
    counted = [row[3] for row in rows if row[3] is not None]
    missing = len(rows) - len(counted)
    lines.append(f"sum of bench CPU minutes: {sum(counted):.1f} over {len(counted)} bench runs"
                 + (f"; {missing} runs printed no figure" if missing else ""))
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: cpu_minutes.py SIGNOFF_OUT_FOLDER", file=sys.stderr)
        return 2
    try:
        rows = collect(argv[1])
    except (OSError, ValueError) as error:
        print(f"cpu_minutes: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(rows)))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
