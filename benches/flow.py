"""Logic flow bench"""

import json
import math
import os
import re
import subprocess
from pathlib import Path

from spice import BenchError, cpu_minutes, figure, main, say

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "asap7/duffel_clock_logic/base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# OpenSTA gives an infinite slack (about 1e30) where no path is constrained
LARGEST_SLACK_PS = 1e6
SLACK_LINE = re.compile(r"^(setup|hold) (slow|fast) (\S+) (\S+)$")
ROUTE_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")


def slacks(text):
    """Worst setup and hold slack at each corner in ns, from the flow's corner report.

    Each line holds one path group's worst path; the worst group of each check and corner is kept.
    """
    found = {}
    for line in text.splitlines():
        if not line.startswith(CHECKS):
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise BenchError(f"unreadable slack line {line.strip()!r}")
        check, corner, clock, value = match.groups()
        try:
            slack = float(value)
        except ValueError:
            raise BenchError(f"{check} at {corner}: no slack for {clock} ({value})") from None
        if not math.isfinite(slack) or abs(slack) >= LARGEST_SLACK_PS:
            raise BenchError(f"{check} at {corner}: {clock} has no constrained path (slack {value})")
        key = (check, corner)
        found[key] = min(found.get(key, slack), slack)
    missing = [f"{check} {corner}" for corner in CORNERS for check in CHECKS if (check, corner) not in found]
    if missing:
        raise BenchError("no slack for " + ", ".join(missing))
    return {key: value / 1000 for key, value in found.items()}


def route_violations(text):
    """Violations left by the detailed router: the count of its last iteration, from its log."""
    counts = [int(match.group(1)) for match in map(ROUTE_LINE.search, text.splitlines()) if match]
    if not counts:
        raise BenchError("the detailed router's log gives no violation count")
    if "Completing detail routing" not in text and "Complete detail routing" not in text:
        raise BenchError("the detailed router did not finish")
    return counts[-1]


def read(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    return path.read_text(errors="replace")


def bench():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "flow"
    say(f"running ORFS on the logic in {work}")
    result = subprocess.run([str(ROOT / "flow/run.sh"), str(work)])
    if result.returncode != 0:
        raise BenchError(f"the flow stopped with exit {result.returncode} (see {work / 'flow.log'})")

    # Read the reports
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (work / "results" / DESIGN / name).is_file():
            raise BenchError(f"the flow left no {name}")
    found = slacks(read(work / "reports" / DESIGN / "corners.rpt"))
    violations = route_violations(read(work / "logs" / DESIGN / "5_2_route.log"))
    cells = json.loads(read(work / "logs" / DESIGN / "6_report.json")).get("finish__design__instance__count")
    if cells is not None:
        say(f"{cells} instances after routing")

    figure("setup_slack_slow_ns", found["setup", "slow"])
    figure("hold_slack_slow_ns", found["hold", "slow"])
    figure("setup_slack_fast_ns", found["setup", "fast"])
    figure("hold_slack_fast_ns", found["hold", "fast"])
    figure("route_violations", violations)
    figure("cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    main(bench)
