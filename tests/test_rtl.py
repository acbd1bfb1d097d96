"""Logic lint, synthesis, reset and sequence tests"""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import reset
from spice import BenchError

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TOP = "duffel_clock_logic"

# Port list of the logic top, fixed between the logic and the analog core
PORTS = [
    ("input", 1, "ref_clk"), ("input", 1, "rst_n"), ("input", 1, "psel"), ("input", 1, "penable"),
    ("input", 1, "pwrite"), ("input", 8, "paddr"), ("input", 32, "pwdata"), ("output", 32, "prdata"),
    ("output", 1, "pready"), ("output", 1, "pslverr"), ("input", 1, "clk_div"), ("input", 1, "ref_d"),
    ("input", 1, "early"), ("output", 1, "en"), ("output", 1, "preset"), ("output", 1, "clk_gate"),
    ("output", 4, "band"), ("output", 6, "icp"), ("output", 5, "div_ctrl"), ("output", 8, "dtc_code"),
    ("output", 5, "trim"), ("output", 1, "sampler_zero"), ("output", 1, "locked"),
]


def need(tool):
    """Fail when a tool is missing."""
    assert shutil.which(tool), f"{tool} is not installed"


def run(command, **options):
    """Run a tool and print its output."""
    print("running", " ".join(str(part) for part in command[:3]), "...")
    result = subprocess.run([str(part) for part in command], capture_output=True, text=True, **options)
    print(result.stdout[-4000:], result.stderr[-4000:])
    return result


def test_top_keeps_its_ports():
    text = (ROOT / "rtl/duffel_clock_logic.sv").read_text()
    header = text[text.index("module duffel_clock_logic"):text.index(");")]
    found = []
    for line in header.splitlines():
        port = re.match(r"\s*(input|output)\s+logic\s*(?:\[(\d+):0\])?\s*(.*)", line)
        if port:
            width = int(port.group(2)) + 1 if port.group(2) else 1
            found += [(port.group(1), width, name) for name in re.findall(r"\w+", port.group(3))]
    assert found == PORTS


def test_lint_is_clean():
    need("verilator")
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", TOP, *RTL])
    assert result.returncode == 0
    assert "%Warning" not in result.stderr and "%Error" not in result.stderr


def test_icarus_compiles(tmp_path):
    need("iverilog")
    result = run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", tmp_path / "logic", *RTL])
    assert result.returncode == 0 and (tmp_path / "logic").is_file()
    assert "warning" not in result.stderr.lower()


def test_yosys_synthesises(tmp_path):
    need("yosys")
    script = f"read_slang {' '.join(str(path) for path in RTL)} --top {TOP}; synth -top {TOP}; stat"
    result = run(["yosys", "-p", script], cwd=tmp_path, env={**os.environ, "TMPDIR": "/tmp"})
    assert result.returncode == 0
    assert "ERROR" not in result.stdout
    cells = re.findall(r"^\s+(\d+) cells$", result.stdout, re.MULTILINE)
    assert cells and int(cells[-1]) > 1000
    # Keep every reset value a constant, since ASAP7 has no flip-flop with an asynchronous load
    assert "ALDFF" not in result.stdout[result.stdout.rindex("Printing statistics"):]


def test_modulator_still_builds_alone():
    need("verilator")
    need("iverilog")
    assert run(["verilator", "--lint-only", "-Wall", ROOT / "rtl/modulator.sv"]).returncode == 0
    result = run(["iverilog", "-g2012", "-o", os.devnull, ROOT / "rtl/modulator.sv",
                  ROOT / "benches/loop/modulator_cosim.sv"])
    assert result.returncode == 0


def reset_bench(root, folder, path=None):
    """Run a copy of the reset bench; return its output."""
    env = {**os.environ, "SIGNOFF_DIR": str(folder)}
    if path is not None:
        env["PATH"] = path
    return subprocess.run([shutil.which("python3") or "python3", str(root / "benches/reset.py")],
                          capture_output=True, text=True, env=env)


def copy_project(target):
    """Copy what the reset bench reads."""
    shutil.copytree(ROOT / "rtl", target / "rtl")
    (target / "tests").mkdir()
    shutil.copy(ROOT / "tests/reset_tb.sv", target / "tests/reset_tb.sv")
    (target / "benches").mkdir()
    for name in ("reset.py", "spice.py"):
        shutil.copy(ROOT / "benches" / name, target / "benches" / name)


def test_reset_bench_finds_no_unknown_output(tmp_path):
    need("iverilog")
    result = reset_bench(ROOT, tmp_path)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert re.search(r"^unknown_outputs = 0$", result.stdout, re.MULTILINE)
    assert re.search(r"^cpu_minutes = [0-9.e+-]+$", result.stdout, re.MULTILINE)


# Unknown output bits of each planted fault: clk_gate; icp and ICP bits 7:0; DTC bits 11:8, then
# dtc_code and DTC bits 7:0 once LMS runs; dtc_code and DTC bits 7:0
@pytest.mark.parametrize("name, bits", [("clock_gate_unreset", 1), ("icp_k_unreset", 14), ("mu_unreset", 20),
                                        ("dtc_gain_unreset", 16)])
def test_reset_bench_catches_an_unreset_register(tmp_path, name, bits):
    need("patch")
    copy_project(tmp_path / "copy")
    patch = ROOT / f"tests/faults/{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    subprocess.run(["patch", "-p1", "--forward", "-d", tmp_path / "copy", "-i", patch], check=True)
    result = reset_bench(tmp_path / "copy", tmp_path / "run")
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    found = re.search(r"^unknown_outputs = (\d+)$", result.stdout, re.MULTILINE)
    assert found and int(found.group(1)) == bits


def test_every_reset_fault_is_configured():
    text = (ROOT / "signoff/duffel_clock.toml").read_text()
    for name in ("clock_gate_unreset", "icp_k_unreset", "mu_unreset", "dtc_gain_unreset"):
        entry = f'name = "{name}"\npatch = "tests/faults/{name}.patch"\nfails = "spec:logic_reset"\n'
        assert entry in text, name


def test_reset_bench_fails_without_icarus(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    os.symlink(shutil.which("python3"), tools / "python3")
    result = reset_bench(ROOT, tmp_path / "run", path=str(tools))
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout


@pytest.mark.parametrize("text", [
    "",
    "reset_tb: output_bits 67 samples 6001 mapped_reads 46 locks 2 unknown_outputs\n",
    "reset_tb: output_bits 67 samples 401 mapped_reads 46 locks 2 unknown_outputs 0\n",
    "reset_tb: output_bits 67 samples 6000 mapped_reads 46 locks 2 unknown_outputs 0\n",
    "reset_tb: output_bits 67 samples 6001 mapped_reads 23 locks 2 unknown_outputs 0\n",
    "reset_tb: output_bits 67 samples 6001 mapped_reads 46 locks 1 unknown_outputs 0\n",
    "reset_tb: output_bits 67 samples 6001 mapped_reads 46 unknown_outputs 0\n",
    "reset_tb: output_bits 67 samples 401 mapped_reads 23 unknown_outputs 0\n",
    "reset_tb: output_bits 66 samples 6001 mapped_reads 46 locks 2 unknown_outputs 0\n",
    "reset_tb: output_bits 67 samples 6001 mapped_reads 46 locks 2 unknown_outputs 0\n" * 2,
])
def test_reset_summary_must_be_whole(text):
    with pytest.raises(BenchError):
        reset.unknown_outputs(text)


def test_reset_summary_is_read():
    assert reset.unknown_outputs("sampled\nreset_tb: output_bits 67 samples 6001 mapped_reads 46 locks 2 "
                                 "unknown_outputs 3\n") == 3


# Early high from trim FLIP on, or ZERO_FLIP on while zeroed, puts each threshold half a step below
# its code, so each trim alternates between the code and the one below, and OFFSET is the difference;
# a railed trim differs from a two-code mean by a half step, and the tie rounds toward zero
@pytest.mark.parametrize("flip, zero_flip, offset, valid, zeroed",
                         [(21, 16, 5, 1, 1), (12, 16, -4, 1, 1), (17, 16, 1, 1, 1), (16, 16, 0, 1, 1),
                          (6, 16, -10, 1, 1), (21, 12, 9, 1, 1), (16, 22, -6, 1, 1), (32, 16, 15, 0, 1),
                          (0, 16, -15, 0, 1), (16, 32, -15, 0, 0), (16, 0, 15, 0, 0)])
def test_offset_monitor_alone(tmp_path, flip, zero_flip, offset, valid, zeroed):
    print(f"early high from trim {flip} on, and from {zero_flip} on while zeroed: OFFSET {offset}, VALID {valid}, "
          f"ZEROED {zeroed}")
    need("iverilog")
    need("vvp")
    bench = OFFSET_TESTBENCH.replace("ZERO_FLIP", str(zero_flip)).replace("FLIP", str(flip))
    (tmp_path / "offset_tb.sv").write_text(bench)
    compiled = run(["iverilog", "-g2012", "-s", "offset_tb", "-o", tmp_path / "offset",
                    tmp_path / "offset_tb.sv", ROOT / "rtl/offset_monitor.sv"])
    assert compiled.returncode == 0
    result = run(["vvp", "-n", tmp_path / "offset"], timeout=60)
    zero = re.search(r"^offset_tb: zeroing (\d+) for (\d+) zeroed (\d+) zero (\d+) valid (\d+) nulled (\d+)$",
                     result.stdout, re.MULTILINE)
    assert zero, "the testbench printed no zero summary"
    held, cycles, flag, code, before, nulled = (int(group) for group in zero.groups())
    # Five search and eight mean windows of 65 edges
    assert held == 0 and cycles == 13 * 65 and flag == zeroed and before == 0 and nulled == 0
    assert code == (2 * zero_flip - 1 if zeroed else (62 if zero_flip > 31 else 0))
    found = re.search(r"^offset_tb: nulled (\d+) after (\d+) trim (\d+) offset (-?\d+) valid (\d+)$",
                      result.stdout, re.MULTILINE)
    assert found, "the testbench printed no summary"
    nulled, after, trim, steps, flag = (int(group) for group in found.groups())
    # Five windows of 65 edges, plus the restart edge and one edge to read the flag
    assert nulled == 1 and after == 5 * 65 + 2
    assert steps == offset and flag == valid
    assert trim in (flip - 1, flip) if 0 < flip < 32 else trim == (31 if flip > 31 else 0)
    resumed = re.search(r"^offset_tb: resumed trim (\d+) from (\d+) nulled (\d+) valid (\d+) then (\d+) offset (-?\d+)$",
                        result.stdout, re.MULTILINE)
    assert resumed, "the testbench printed no resume summary"
    trim, kept, nulled, before, later, steps = (int(group) for group in resumed.groups())
    print(f"resumed: trim {trim} from {kept}, nulled {nulled}, VALID {before} then {later}, OFFSET {steps}")
    assert abs(trim - kept) <= 1 and nulled == 1 and before == 0
    assert later == valid and steps == offset


def test_offset_monitor_without_a_zero_is_not_valid(tmp_path):
    print("no zero before the search: VALID stays low, ZEROED low, ZERO at mid code")
    need("iverilog")
    need("vvp")
    bench = OFFSET_TESTBENCH.replace("ZERO_FLIP", "16").replace("FLIP", "21").replace("zero_start <= 1;", "")
    (tmp_path / "offset_tb.sv").write_text(bench)
    compiled = run(["iverilog", "-g2012", "-s", "offset_tb", "-o", tmp_path / "offset",
                    tmp_path / "offset_tb.sv", ROOT / "rtl/offset_monitor.sv"])
    assert compiled.returncode == 0
    result = run(["vvp", "-n", tmp_path / "offset"], timeout=60)
    zero = re.search(r"^offset_tb: zeroing (\d+) for (\d+) zeroed (\d+) zero (\d+)", result.stdout, re.MULTILINE)
    found = re.search(r"^offset_tb: nulled (\d+) after (\d+) trim (\d+) offset (-?\d+) valid (\d+)$",
                      result.stdout, re.MULTILINE)
    assert zero and found, "the testbench printed no summary"
    assert [int(group) for group in zero.groups()] == [0, 0, 0, 32]
    assert int(found.group(1)) == 1 and int(found.group(5)) == 0


MONITOR_MUTANTS = sorted((ROOT / "tests/mutants/frequency_monitor").glob("*.patch"))
MONITOR_CHECKS = 38


def monitor_testbench(rtl, folder):
    """Run the frequency monitor testbench on a copy of the RTL; return its failures and checks."""
    need("iverilog")
    need("vvp")
    compiled = run(["iverilog", "-g2012", "-s", "frequency_monitor_tb", "-o", folder / "monitor",
                    ROOT / "tests/frequency_monitor_tb.sv", rtl / "frequency_monitor.sv", rtl / "edge_counter.sv"])
    assert compiled.returncode == 0
    result = run(["vvp", "-n", folder / "monitor"], timeout=120)
    summary = re.findall(r"^frequency_monitor_tb: (\d+) failures$", result.stdout, re.MULTILINE)
    assert len(summary) == 1, "the testbench printed no single summary"
    checks = len(re.findall(r"^(?:ok  |FAIL) ", result.stdout, re.MULTILINE))
    return int(summary[0]), checks


def test_frequency_monitor_alone(tmp_path):
    print("windows of 1 to 32768 cycles at, above and below the reference rate, and a stopped clk_div")
    assert monitor_testbench(ROOT / "rtl", tmp_path) == (0, MONITOR_CHECKS)


def test_monitor_mutants_are_kept():
    assert {path.stem for path in MONITOR_MUTANTS} == {"flags_swapped", "window_doubled", "window_short",
                                                       "zero_not_low"}
    for path in MONITOR_MUTANTS:
        assert path.read_text().startswith("Deliberate test bug"), path.name


@pytest.mark.parametrize("patch", MONITOR_MUTANTS, ids=lambda path: path.stem)
def test_monitor_mutant_fails(tmp_path, patch):
    print(f"running the frequency monitor testbench on mutant {patch.stem}")
    need("patch")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    subprocess.run(["patch", "-p1", "--forward", "-d", copy, "-i", patch], check=True)
    assert (copy / "rtl/frequency_monitor.sv").read_text() != (ROOT / "rtl/frequency_monitor.sv").read_text()
    failures, checks = monitor_testbench(copy / "rtl", tmp_path)
    assert failures > 0 and checks == MONITOR_CHECKS


# Offset monitor against a sampler whose early is high from one trim code on, another while zeroed
OFFSET_TESTBENCH = r"""// Offset monitor testbench

`timescale 1ns/1ps

module offset_tb;

    logic ref_clk = 0, rst_n = 0, zero_start = 0, restart = 0, resume = 0, enable = 0, early;
    logic [4:0] trim;
    logic nulled, valid, zeroing, zeroed;
    logic [5:0] zero_code;
    logic signed [5:0] offset;
    int cycles = 0, nulled_after = -1, zero_cycles = 0;
    logic [4:0] kept, resumed_trim;
    logic resumed_valid;

    offset_monitor dut (.*);

    always #2 ref_clk = !ref_clk;
    assign early = zeroing ? int'(trim) >= ZERO_FLIP : int'(trim) >= FLIP;

    always @(negedge ref_clk) begin
        if (zeroing) zero_cycles++;
        if (enable) begin
            cycles++;
            if (nulled && nulled_after < 0) nulled_after = cycles;
        end
    end

    initial begin
        // Zero first, with the loop's search asked for in the middle and held off
        #5 rst_n = 1;
        @(posedge ref_clk) zero_start <= 1;
        @(posedge ref_clk) zero_start <= 0;
        repeat (300) @(posedge ref_clk);
        @(posedge ref_clk) restart <= 1;
        @(posedge ref_clk) restart <= 0;
        repeat (13 * 65) @(posedge ref_clk);
        $display("offset_tb: zeroing %0d for %0d zeroed %0d zero %0d valid %0d nulled %0d", zeroing, zero_cycles,
                 zeroed, zero_code, valid, nulled);

        // Search and follow the loop
        @(posedge ref_clk) begin restart <= 1; enable <= 1; end
        @(posedge ref_clk) restart <= 0;
        repeat (5 * 65 + 20 * 65) @(posedge ref_clk);
        $display("offset_tb: nulled %0d after %0d trim %0d offset %0d valid %0d", nulled, nulled_after,
                 trim, offset, valid);

        // Resume as at a hop: the trim and nulled stay, and the mean starts again
        kept = trim;
        @(posedge ref_clk) resume <= 1;
        @(posedge ref_clk) resume <= 0;
        repeat (2) @(posedge ref_clk);
        resumed_valid = valid;
        resumed_trim = trim;
        repeat (17 * 65) @(posedge ref_clk);
        $display("offset_tb: resumed trim %0d from %0d nulled %0d valid %0d then %0d offset %0d", resumed_trim,
                 kept, nulled, resumed_valid, valid, offset);
        $finish;
    end

endmodule
"""


def test_sequence(tmp_path):
    need("iverilog")
    need("vvp")
    (tmp_path / "sequence_tb.sv").write_text(SEQUENCE_TESTBENCH)
    compiled = run(["iverilog", "-g2012", "-s", "sequence_tb", "-o", tmp_path / "sequence",
                    tmp_path / "sequence_tb.sv", *RTL])
    assert compiled.returncode == 0
    result = run(["vvp", "-n", tmp_path / "sequence"], timeout=600)
    assert result.returncode == 0
    summary = re.search(r"^sequence_tb: (\d+) failures$", result.stdout, re.MULTILINE)
    assert summary, "the testbench printed no summary"
    assert int(summary.group(1)) == 0
    assert len(re.findall(r"^ok ", result.stdout, re.MULTILINE)) == 56


# Register map, band search, lock, offset null, hop, pump law and LMS around a behavioural ring and sampler
SEQUENCE_TESTBENCH = r"""// Logic sequence testbench

`timescale 1ps/1fs

module sequence_tb;

    localparam real REFERENCE_PS = 4000.0;

    logic ref_clk = 0, rst_n = 0, psel = 0, penable = 0, pwrite = 0;
    logic [7:0] paddr = 0;
    logic [31:0] pwdata = 0, prdata;
    logic pready, pslverr, clk_div = 0, ref_d = 0, early = 0;
    logic en, preset, clk_gate, locked, sampler_zero;
    logic [3:0] band;
    logic [5:0] icp;
    logic [4:0] div_ctrl, trim;
    logic [7:0] dtc_code;
    int failures = 0;
    real target_ghz = 4.05;
    bit slipping = 0;
    int forced_early = -1;
    real true_gain = 1848.0 / 16.2;
    real skew_mean = 0.0;
    real trim_step = 1.0 / 2.1645;
    real sampler_offset = 2.2;
    int clk_div_edges = 0;

    duffel_clock_logic dut (.*);

    always #(REFERENCE_PS / 2) ref_clk = !ref_clk;
    always @(ref_clk) ref_d <= #500 ref_clk;

    // Run band b at 6.8 GHz / 1.09^b at vmid
    function automatic real band_ghz(input int b);
        return 6.8 / (1.09 ** b);
    endfunction

    // Divide freely while preset, follow ref_d once the loop is closed
    initial forever begin
        real period;
        if (preset || !en || slipping) begin
            period = slipping ? REFERENCE_PS * 1.02 : REFERENCE_PS * target_ghz / band_ghz(band);
            #(period / 2) clk_div = 1;
            clk_div_edges++;
            #(period / 2) clk_div = 0;
        end else begin
            @(posedge ref_d);
            #10 clk_div = 1;
            clk_div_edges++;
            #(REFERENCE_PS / 2) clk_div = 0;
        end
    end

    // Sample the skew left by the code as the sampler would
    // The skew in DTC steps is the applied code less the needed delay (1 - r) x G. The loop
    // centres its mean, the sampler carries a planted offset, and each trim code moves its
    // threshold by 1 ps, trim_step DTC steps. While zeroed both inputs are ref_d, so no skew.
    always @(posedge ref_d) begin
        real skew;
        logic sampled;
        skew = real'(dtc_code) - (1.0 - dut.modulation.residue / 65536.0) * true_gain;
        skew_mean = skew_mean + (skew - skew_mean) / 64.0;
        sampled = (sampler_zero ? 0.0 : skew - skew_mean) + (real'(trim) - 16.0) * trim_step + sampler_offset > 0.0;
        early <= #40 (forced_early >= 0) ? forced_early[0] : sampled;
    end

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        @(posedge ref_clk) #100 begin psel = 1; pwrite = 1; paddr = address; pwdata = data; end
        @(posedge ref_clk) #100 penable = 1;
        @(posedge ref_clk) #100 begin psel = 0; penable = 0; pwrite = 0; end
    endtask

    task automatic read(input logic [7:0] address, output logic [31:0] data, output logic error);
        @(posedge ref_clk) #100 begin psel = 1; pwrite = 0; paddr = address; end
        @(posedge ref_clk) #100 penable = 1;
        #10 begin data = prdata; error = pslverr; end
        @(posedge ref_clk) #100 begin psel = 0; penable = 0; end
    endtask

    task automatic expect_read(input logic [7:0] address, input logic [31:0] mask,
                               input logic [31:0] expected, input string what);
        logic [31:0] data;
        logic error;
        read(address, data, error);
        check($sformatf("%s reads %h (expected %h)", what, data & mask, expected),
              !error && (data & mask) == expected);
    endtask

    task automatic check(input string what, input bit ok);
        if (!ok) begin
            $display("FAIL %s at %0t ns", what, $time / 1000);
            failures++;
        end else $display("ok   %s", what);
    endtask

    // Give the band gains the registers reset to
    function automatic int kband_reset(input int index);
        case (index)
            0: return 35;   1: return 33;   2: return 31;   3: return 30;
            4: return 28;   5: return 27;   6: return 26;   7: return 25;
            8: return 23;   9: return 22;  10: return 22;  11: return 21;
           12: return 20;  13: return 20;  14: return 19;  default: return 19;
        endcase
    endfunction

    // Best band for a target, by the 128-cycle count
    function automatic int nearest_band(input real target);
        int best = 0;
        for (int b = 1; b < 16; b++)
            if ($abs(band_ghz(b) / target - 1.0) < $abs(band_ghz(best) / target - 1.0)) best = b;
        return best;
    endfunction

    // Hop, with the DTC's true gain following the VCO period
    task automatic hop_to(input int n_int, input int fraction);
        real word;
        word = n_int + fraction / 65536.0;
        write(8'h04, {11'd0, 5'(n_int), 16'(fraction)});
        write(8'h00, 32'h7);
        if (word >= 10.0 && word <= 18.0) begin
            target_ghz = 0.25 * word;
            true_gain = 1848.0 / word;
            fork
                wait (!locked);
                #100ns;
            join_any
            disable fork;
            check($sformatf("locked dropped at the hop to %.5f", word), !locked);
        end
    endtask

    task automatic wait_lock(input string what, input real limit_us);
        realtime start;
        start = $realtime;
        fork
            wait (locked);
            #(limit_us * 1e6);
        join_any
        disable fork;
        check($sformatf("%s: locked after %.2f us on band %0d (nearest %0d)", what,
                        ($realtime - start) / 1e6, band, nearest_band(target_ghz)),
              locked && band == 4'(nearest_band(target_ghz)));
    endtask

    initial begin
        logic [31:0] data;
        logic error;
        int gain_before;

        // Check the reset values
        #10000 rst_n = 1;
        expect_read(8'h00, 32'hffffffff, 32'h00000005, "CTRL");
        expect_read(8'h04, 32'hffffffff, 32'h00103333, "FCW");
        expect_read(8'h08, 32'hffffffff, 32'h00001220, "ICP");
        expect_read(8'h0c, 32'hffffffff, 32'h0000047c, "DTC");
        expect_read(8'h14, 32'hffffffff, 32'h010a0000, "FMON");
        expect_read(8'h18, 32'hffffffff, 32'h00800010, "OFFSET");
        expect_read(8'h20, 32'hffffffff, 32'd35, "KBAND 0");
        expect_read(8'h5c, 32'hffffffff, 32'd19, "KBAND 15");
        read(8'h1c, data, error);
        check("0x1C answers with an error", error);
        read(8'h60, data, error);
        check("0x60 answers with an error", error);
        read(8'h05, data, error);
        check("an unaligned address answers with an error", error);
        check("trim starts at mid code", trim == 5'd16);

        // Start at 4.05 GHz from reset
        wait_lock("start at 16.2", 10.0);
        check($sformatf("pump code %0d at N 16 on band %0d", icp, band),
              icp == 6'((2 * 32 * 16 + kband_reset(band)) / (2 * kband_reset(band))));
        check("clock gate open at lock", clk_gate);

        // Count 64 divided edges in 64 cycles at lock
        write(8'h00, 32'hd);
        write(8'h14, 32'h01060000);
        #300ns;
        expect_read(8'h14, 32'hffffffff, 32'h01460040, "FMON at lock");

        // Learn the DTC gain
        #40us;
        read(8'h0c, data, error);
        check($sformatf("G %0d learnt within 2%% of %.0f at F = 0.2", data[7:0], true_gain),
              $abs(real'(data[7:0]) - true_gain) <= 0.02 * true_gain);
        expect_read(8'h10, 32'h0000000f, 32'h1, "STATUS locked, no LOL, no CAL_FAIL");
        read(8'h18, data, error);
        check($sformatf("OFFSET %0d steps, VALID %0d, ZEROED %0d, ZERO %.1f, trim %0d against 0 with %.2f planted",
                        $signed(data[15:8]), data[16], data[17], data[23:18] / 2.0, data[4:0],
                        -sampler_offset / trim_step),
              data[16] && data[17] && $abs(real'($signed(data[15:8]))) <= 1.0
              && $abs(data[23:18] / 2.0 - 16.0 + sampler_offset / trim_step) <= 1.0
              && data[4:0] >= 5'd10 && data[4:0] <= 5'd13);

        // Learn again at F = 0.5
        hop_to(16, 32768);
        wait_lock("hop to 16.5", 6.0);
        #60us;
        read(8'h0c, data, error);
        check($sformatf("G %0d learnt within 2%% of %.0f at F = 0.5", data[7:0], true_gain),
              $abs(real'(data[7:0]) - true_gain) <= 0.02 * true_gain);

        // Rescale G at a hop to an integer word and hold it
        gain_before = dut.calibration.gain;
        hop_to(18, 0);
        wait_lock("hop to 18.0", 6.0);
        #1us;
        check($sformatf("G %0d rescaled from %0d by 16.5 / 18", dut.calibration.gain, gain_before),
              $abs(real'(dut.calibration.gain) - gain_before * 16.5 / 18.0) <= 1.0);
        gain_before = dut.calibration.gain;
        #100us;
        check("G held at an integer word", dut.calibration.gain == 8'(gain_before));
        expect_read(8'h10, 32'h0000000f, 32'h1, "STATUS after 100 us at 18.0");

        // Refuse words outside 10.0 to 18.0
        hop_to(18, 1);
        #2us;
        expect_read(8'h10, 32'h0000000f, 32'h9, "STATUS after a hop to 18.00002");
        check("loop kept at 18.0", locked && dut.n_active == 5'd18 && dut.f_active == 16'd0);
        hop_to(9, 65535);
        #2us;
        check("hop to 9.99998 refused", locked && dut.search_fail && dut.n_active == 5'd18);

        // Hop across the range
        hop_to(10, 0);
        wait_lock("hop to 10.0", 6.0);
        check("SEARCH_FAIL cleared by a good hop", !dut.search_fail);
        hop_to(12, 13107);
        wait_lock("hop to 12.2", 6.0);
        hop_to(14, 49152);
        wait_lock("hop to 14.75", 6.0);

        // Set the pump from the band's gain
        write(8'h20 + 8'(4 * band), 32'd14);
        #1us;
        check($sformatf("pump code %0d with KBAND 14 at N 14", icp), icp == 6'd32);
        write(8'h08, 32'h000000ff);
        write(8'h20 + 8'(4 * band), 32'd1);
        #1us;
        check($sformatf("pump code %0d clamped high", icp), icp == 6'd63);
        write(8'h08, 32'h00010901);
        #1us;
        check($sformatf("pump code %0d overridden", icp), icp == 6'd9);
        write(8'h08, 32'h00000001);
        write(8'h20 + 8'(4 * band), 32'd255);
        #1us;
        check($sformatf("pump code %0d clamped low", icp), icp == 6'd1);
        write(8'h08, 32'h00000020);
        write(8'h20 + 8'(4 * band), 32'd28);
        expect_read(8'h20 + 8'(4 * band), 32'hffffffff, 32'd28, "KBAND written back");

        // Lose lock and close the clock gate at a slip, and search again
        slipping = 1;
        #600ns;
        check("locked dropped and clk_gate closed after a slip", !locked && !clk_gate);
        expect_read(8'h10, 32'h00000023, 32'h22, "STATUS LOL and SLIP sticky");
        slipping = 0;
        wait_lock("search again after 16 windows", 10.0);
        write(8'h10, 32'h22);
        expect_read(8'h10, 32'h00000023, 32'h1, "STATUS LOL and SLIP cleared by writing one");

        // Keep the last good G when early sticks
        #40us;
        gain_before = dut.calibration.gain;
        forced_early = 1;
        #8us;
        check("CAL_FAIL after 1024 updates of a stuck early", dut.cal_fail);
        // Take the difference in real, since Icarus gives $abs of an int difference unsigned
        check($sformatf("G %0d kept at its last good value %0d", dut.calibration.gain, gain_before),
              $abs(real'(dut.calibration.gain) - real'(gain_before)) <= 1.0);
        forced_early = -1;

        // Flag a gain that runs to the rail
        hop_to(16, 13107);
        #10ns check("CAL_FAIL cleared by a hop", !dut.cal_fail);
        wait_lock("hop back to 16.2", 6.0);
        true_gain = 400.0;
        #100us;
        check($sformatf("CAL_FAIL with G %0d short of the rail", dut.calibration.gain),
              dut.cal_fail && dut.calibration.gain < 8'd255 && dut.calibration.gain > 8'd114);

        // Refuse a bad word at start
        write(8'h00, 32'h0);
        #100ns;
        check("en low when disabled", !en && !locked && !clk_gate);
        write(8'h04, 32'h00130000);
        write(8'h00, 32'h5);
        #2us;
        check("start at 19.0 refused", dut.search_fail && !locked && band == dut.search.band && preset);
        hop_to(11, 0);
        wait_lock("hop to 11.0 after a refused start", 6.0);

        $display("sequence_tb: %0d failures", failures);
        $finish;
    end

    initial begin
        #2ms $display("FAIL time-out");
        $display("sequence_tb: 1 failures");
        $finish;
    end

endmodule
"""
