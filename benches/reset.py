"""Logic reset test in Icarus"""

import os
import re
import shutil
import subprocess
from pathlib import Path

from spice import BenchError, cpu_minutes, figure, main, say

ROOT = Path(__file__).resolve().parents[1]
OUTPUT_BITS = 67
WATCH_CYCLES = 3000            # through the first lock, a hop and the second lock
SAMPLES = 2 * WATCH_CYCLES + 1  # one in reset, then after each reference edge
MAPPED_READS = 2 * 23          # CTRL to OFFSET and KBAND 0 to 15, after release and after the second lock
LOCKS = 2
SUMMARY = re.compile(r"^reset_tb: output_bits (\d+) samples (\d+) mapped_reads (\d+) locks (\d+) "
                     r"unknown_outputs (\d+)$", re.MULTILINE)


def sources(root=ROOT):
    """The logic's source files and the reset testbench."""
    rtl = sorted((root / "rtl").glob("*.sv"))
    if not rtl:
        raise BenchError(f"no logic sources in {root / 'rtl'}")
    return rtl + [root / "tests/reset_tb.sv"]


def unknown_outputs(stdout):
    """Output bits left unknown, from the testbench's summary line."""
    found = SUMMARY.findall(stdout)
    if len(found) != 1:
        raise BenchError("the reset testbench printed no single summary")
    bits, samples, reads, locks, unknown = (int(value) for value in found[0])
    if bits != OUTPUT_BITS or samples != SAMPLES or reads != MAPPED_READS or locks != LOCKS:
        raise BenchError(f"the testbench checked {bits} bits in {samples} samples, {reads} register reads and "
                         f"{locks} locks, expected {OUTPUT_BITS} in {SAMPLES}, {MAPPED_READS} and {LOCKS}")
    return unknown


def simulate(run):
    """Compile and run the reset testbench; return its output."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    binary = run / "reset_tb"
    say("compiling the logic in Icarus")
    result = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(binary)]
                            + [str(path) for path in sources()], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    say(f"running reset with every input driven, sampling for {WATCH_CYCLES} cycles after release "
        "through a lock, a hop and a second lock")
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=600)
    (run / "reset_tb.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp failed: {result.stderr.strip()}")
    return result.stdout


def bench():
    run = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/reset"))
    run.mkdir(parents=True, exist_ok=True)
    unknown = unknown_outputs(simulate(run))
    say(f"{unknown} output bits unknown after reset")
    figure("unknown_outputs", unknown)
    figure("cpu_minutes", cpu_minutes())


if __name__ == "__main__":
    main(bench)
