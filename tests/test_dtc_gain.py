"""DTC gain rescale in Icarus against a reference"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/dtc_gain_rescale.txt"
GAIN_BITS = 28
STEP_CYCLES = 60               # the shift-add product and the division, 56 steps, with the start and the flag
LINE = re.compile(r"^dtc_gain_tb: gain ([0-9a-f]+) old ([0-9a-f]+) new ([0-9a-f]+) scaled ([0-9a-fxz]+) "
                  r"cycles (-?\d+)$", re.MULTILINE)
SUMMARY = re.compile(r"^dtc_gain_tb: cases (\d+)$", re.MULTILINE)
LOAD_LINE = re.compile(r"^dtc_gain_tb: load at cycle (\d+) loaded ([0-9a-fxz]+) rescaled ([0-9a-fxz]+)$", re.MULTILINE)
LOAD_SUMMARY = re.compile(r"^dtc_gain_tb: loads (\d+)$", re.MULTILINE)
LEARN_LINE = re.compile(r"^dtc_gain_tb: learn wrap ([01]) periods (\d+) from ([0-9a-fxz]+) to ([0-9a-fxz]+) "
                        r"fail ([01xz])$", re.MULTILINE)
LEARN_PERIODS = 16
# Each wrap after the first steps G by (F - 1) x 16 / 2^MU, 65472 / 2^20 code at MU = 4, and the
# other 1023 edges of a period alternate early, leaving one step of F, 64 / 2^20 code, a period.
# The first wrap meets a previous residue of zero and steps nothing.
LEARN_STEP = ((LEARN_PERIODS - 1) * 65472 - LEARN_PERIODS * 64) / (1 << 20)
# Cycles after the hop from 16.2 to 10.0 at which G = 150 is loaded: in the product, the division,
# the last step, with the result and after it
LOAD_CYCLES = [1, 2, 20, 40, 56, 57, 58, 70]
LOADED = 150 << 20
WORDS = (0x103333, 0x0A0000, 0x120000)


def need(tool):
    """Fail when a tool is missing."""
    assert shutil.which(tool), f"{tool} is not installed"


def reference(gain, old_word, new_word):
    """The gain times the old word over the new, floored, saturated to 28 bits."""
    if new_word == 0:
        return (1 << GAIN_BITS) - 1
    return min(gain * old_word // new_word, (1 << GAIN_BITS) - 1)


def cases(path=CASES):
    """Gain, old word and new word of each case."""
    found = []
    for line in path.read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        gain, old_word, new_word = (int(field, 16) for field in line.split())
        found.append((gain, old_word, new_word))
    return found


def results(stdout, expected_cases):
    """Each case's gain, words, result and cycles, from the testbench's lines."""
    summary = SUMMARY.findall(stdout)
    if len(summary) != 1 or int(summary[0]) != expected_cases:
        raise ValueError(f"the testbench ran {summary} cases, expected {expected_cases}")
    found = LINE.findall(stdout)
    if len(found) != expected_cases:
        raise ValueError(f"{len(found)} result lines for {expected_cases} cases")
    rows = []
    for gain, old_word, new_word, scaled, cycles in found:
        if re.search(r"[xz]", scaled):
            raise ValueError(f"gain {gain}: unknown result {scaled}")
        rows.append((int(gain, 16), int(old_word, 16), int(new_word, 16), int(scaled, 16), int(cycles)))
    return rows


def loads(stdout):
    """The load cycle, the gain after the load and the gain after the next hop, of each load."""
    summary = LOAD_SUMMARY.findall(stdout)
    found = LOAD_LINE.findall(stdout)
    if len(summary) != 1 or int(summary[0]) != len(LOAD_CYCLES) or len(found) != len(LOAD_CYCLES):
        raise ValueError(f"{len(found)} load lines and summary {summary}, expected {len(LOAD_CYCLES)}")
    rows = []
    for cycle, loaded, rescaled in found:
        if re.search(r"[xz]", loaded + rescaled):
            raise ValueError(f"load at cycle {cycle}: unknown gain {loaded} or {rescaled}")
        rows.append((int(cycle), int(loaded, 16), int(rescaled, 16)))
    return rows


def run_testbench(folder, rtl=ROOT / "rtl"):
    """Compile and run the testbench on dtc_gain.sv; return its output."""
    need("iverilog")
    need("vvp")
    binary = folder / "dtc_gain_tb"
    subprocess.run(["iverilog", "-g2012", "-s", "dtc_gain_tb", "-o", str(binary), str(ROOT / "tests/dtc_gain_tb.sv"),
                    str(rtl / "dtc_gain.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+cases={CASES}"], capture_output=True, text=True,
                            timeout=300, check=True)
    return result.stdout


def test_reference_of_known_cases():
    print("124 x 16.2 / 10 is 200.88; 200 x 18 / 10 saturates; 150.5 x 10 / 18 is 83.61")
    assert reference(124 << 20, 0x103333, 0x0A0000) >> 20 == 200
    assert reference(200 << 20, 0x120000, 0x0A0000) == (1 << 28) - 1
    assert reference((150 << 20) | (1 << 19), 0x0A0000, 0x120000) == ((301 << 19) * 10) // 18
    assert reference(124 << 20, 0x103333, 0) == (1 << 28) - 1


def test_cases_cover_the_ranges():
    found = cases()
    print(f"{len(found)} cases")
    assert len(found) == 200
    assert all(0 <= gain < 1 << GAIN_BITS and 0 <= old < 1 << 21 and 0 <= new < 1 << 21 for gain, old, new in found)
    saturated = [case for case in found if reference(*case) == (1 << GAIN_BITS) - 1]
    assert 10 <= len(saturated) <= 100


@pytest.mark.parametrize("text", [
    "",
    "dtc_gain_tb: gain 0000001 old 103333 new 0a0000 scaled 0000001 cycles 57\n",
    "dtc_gain_tb: gain 0000001 old 103333 new 0a0000 scaled 00000x1 cycles 57\ndtc_gain_tb: cases 1\n",
    "dtc_gain_tb: gain 0000001 old 103333 new 0a0000 scaled 0000001 cycles 57\ndtc_gain_tb: cases 2\n",
    "dtc_gain_tb: cases 1\n",
])
def test_results_refuse_a_short_or_garbled_output(text):
    with pytest.raises(ValueError):
        results(text, 1)


def test_rescale_matches_the_reference(tmp_path):
    print(f"running {CASES.name} through rtl/dtc_gain.sv in Icarus")
    expected = cases()
    rows = results(run_testbench(tmp_path), len(expected))
    misses = []
    for (gain, old_word, new_word, scaled, cycles), case in zip(rows, expected):
        assert (gain, old_word, new_word) == case
        if scaled != reference(gain, old_word, new_word):
            misses.append(f"{gain:07x} x {old_word:06x} / {new_word:06x}: {scaled:07x}, "
                          f"expected {reference(gain, old_word, new_word):07x}")
        if old_word == new_word:
            assert cycles == -1, f"an unchanged word {old_word:06x} started a rescale"
        elif not 0 < cycles <= STEP_CYCLES:
            misses.append(f"{gain:07x} x {old_word:06x} / {new_word:06x}: done after {cycles} cycles")
    print(f"{len(rows)} cases, {len(misses)} misses")
    assert not misses, "; ".join(misses[:5])


def test_load_in_a_rescale_holds_and_is_rescaled(tmp_path):
    print(f"G 195.5 at 16.2, hop to 10.0, load 150 at cycles {LOAD_CYCLES}, then hop to 18.0")
    rows = loads(run_testbench(tmp_path))
    expected = reference(LOADED, WORDS[1], WORDS[2])
    for cycle, loaded, rescaled in rows:
        print(f"  load at cycle {cycle}: {loaded / (1 << 20):.4f}, after the hop {rescaled / (1 << 20):.4f}")
    assert [row[0] for row in rows] == LOAD_CYCLES
    assert all(loaded == LOADED and rescaled == expected for _, loaded, rescaled in rows)


@pytest.mark.parametrize("text", [
    "",
    "dtc_gain_tb: load at cycle 1 loaded 9600000 rescaled 5355555\ndtc_gain_tb: loads 1\n",
    "dtc_gain_tb: load at cycle 1 loaded 96000x0 rescaled 5355555\ndtc_gain_tb: loads 8\n" * 8,
])
def test_loads_refuse_a_short_or_garbled_output(text):
    with pytest.raises(ValueError):
        loads(text)


def learning(stdout):
    """Early at the wraps, the gain before and after, and CAL_FAIL, of each learning run, in codes."""
    found = LEARN_LINE.findall(stdout)
    if len(found) != 2:
        raise ValueError(f"{len(found)} learning lines, expected 2")
    rows = []
    for wrap, periods, start, end, fail in found:
        if re.search(r"[xz]", start + end + fail) or int(periods) != LEARN_PERIODS:
            raise ValueError(f"learning run with early {wrap} at the wraps: garbled line")
        rows.append((int(wrap), int(start, 16) / (1 << 20), int(end, 16) / (1 << 20), int(fail)))
    return rows


def test_learning_steps_by_the_residue_difference_at_the_wraps(tmp_path):
    print(f"F = 1/1024 for {LEARN_PERIODS} periods from G 124: early set at the wraps lowers G by "
          f"{LEARN_STEP:.4f} codes, early clear raises it by as much and two steps of F a period")
    rows = learning(run_testbench(tmp_path))
    for wrap, start, end, fail in rows:
        print(f"  early {wrap} at the wraps: G {start:.4f} to {end:.4f}, CAL_FAIL {fail}")
    assert [row[0] for row in rows] == [1, 0]
    (_, start_set, end_set, fail_set), (_, start_clear, end_clear, fail_clear) = rows
    assert start_set == start_clear == 124.0
    assert end_set - start_set == pytest.approx(-LEARN_STEP, abs=0.002)
    assert end_clear - start_clear == pytest.approx(LEARN_STEP + 2 * LEARN_PERIODS * 64 / (1 << 20), abs=0.002)
    assert fail_set == fail_clear == 0


@pytest.mark.parametrize("text", [
    "",
    "dtc_gain_tb: learn wrap 1 periods 16 from 7c00000 to 7b10780 fail 0\n",
    "dtc_gain_tb: learn wrap 1 periods 16 from 7c00000 to 7b1x780 fail 0\n"
    "dtc_gain_tb: learn wrap 0 periods 16 from 7c00000 to 7cf0000 fail 0\n",
    "dtc_gain_tb: learn wrap 1 periods 8 from 7c00000 to 7b10780 fail 0\n"
    "dtc_gain_tb: learn wrap 0 periods 8 from 7c00000 to 7cf0000 fail 0\n",
])
def test_learning_refuses_a_short_or_garbled_output(text):
    with pytest.raises(ValueError):
        learning(text)
