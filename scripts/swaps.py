"""Block swaps and lock-window cases in the behavioural loop"""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build/swaps"
# Stand-ins of each run; the one block left out runs on transistors
SWAPS = [
    ("all stand-ins", "all"),
    ("loop_filter on transistors", "pfd,charge_pump,cp_buffer,ring_vco,output_buffer,divider,dtc,bias"),
    ("pfd on transistors", "charge_pump,cp_buffer,loop_filter,ring_vco,output_buffer,divider,dtc,bias"),
    ("charge_pump, cp_buffer and bias on transistors", "pfd,loop_filter,ring_vco,output_buffer,divider,dtc"),
    ("dtc on transistors", "pfd,charge_pump,cp_buffer,loop_filter,ring_vco,output_buffer,divider,bias"),
    ("divider on transistors", "pfd,charge_pump,cp_buffer,loop_filter,ring_vco,output_buffer,dtc,bias"),
    ("ring_vco, output_buffer and bias on transistors", "pfd,charge_pump,cp_buffer,loop_filter,divider,dtc"),
]

# Runs that the lock window's count and drift rows must fail, all blocks behavioural
CASES = [
    ("pump code 0, ring preset 150 ppm fast", ["--icp", "0", "--preset-ppm", "150"]),
    ("modulator at N.F = 16.19", ["--fraction", "12452"]),
]
FIGURES = ["stand_in_lock_error_ps", "stand_in_count_error", "stand_in_skew_drift_ps",
           "stand_in_step_error_ps", "stand_in_vc_answer_cycles"]


def corner_files():
    """Header and cells of the typical corner, from a loop bench run that signoff made."""
    given = [argument for argument in sys.argv[1:] if not argument.startswith("--")]
    folder = Path(given[0]) if given else ROOT / "build/signoff/duffel_clock.sim.loop/spec/loop/tt"
    if not (folder / "header.spice").is_file():
        print("swaps: running the loop bench once at tt for its header and cells", flush=True)
        subprocess.run(["signoff", "sim", "signoff/duffel_clock.toml", "loop", "--corner", "tt"],
                       cwd=ROOT, check=True)
    return folder / "header.spice", folder / "cells.spice"


def loop_bench(folder, stand_ins, arguments=()):
    """Run the loop bench at tt with the given stand-ins; return its figures."""
    header, cells = corner_files()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    env = dict(os.environ, DUFFEL_STAND_INS=stand_ins, DUFFEL_CWIRE="0.15f", SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt",
               SIGNOFF_VDD="0.7", SIGNOFF_TEMP="25", SIGNOFF_RSCALE="1.0", SIGNOFF_CSCALE="1.0",
               SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(cells))
    result = subprocess.run([sys.executable, "benches/loop.py", *arguments], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    (folder / "bench.log").write_text(result.stdout + result.stderr)
    return dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)


def swap(item):
    label, stand_ins = item
    print(f"swaps: {label}: running", flush=True)
    figures = loop_bench(RUNS / stand_ins.replace(",", "-"), stand_ins)
    error = figures.get("stand_in_lock_error_ps", "failed")
    print(f"swaps: {label}: lock error {error} ps", flush=True)
    return label, error


def case(item):
    label, arguments = item
    print(f"swaps: {label}: running", flush=True)
    figures = loop_bench(RUNS / ("case" + "".join(arguments).replace("-", "_")), "all", arguments)
    print(f"swaps: {label}: done", flush=True)
    return label, [figures.get(name, "failed") for name in FIGURES]


def main():
    corner_files()
    if "--cases" in sys.argv:
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(case, CASES))
        print("\n| behavioural loop at tt | " + " | ".join(FIGURES) + " |")
        print("|---" * (len(FIGURES) + 1) + "|")
        for label, values in results:
            print(f"| {label} | " + " | ".join(values) + " |")
        return
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = list(pool.map(swap, SWAPS))
    print("\n| loop at tt, 4.05 GHz | largest skew, last 32 cycles (ps) |\n|---|---|")
    for label, error in results:
        print(f"| {label} | {error} |")


if __name__ == "__main__":
    main()
