# ---------------------------------------------------------------------------
# test_cal.py  trim controller bench, lint and planted slips
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import logic
from logic import summary, unknown_outputs

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "surslice_cal.sv"
WRAPPER = ROOT / "rtl" / "surslice_cal_wrap.v"
BENCH = [ROOT / "model" / "surslice_model.sv", ROOT / "tests" / "cal" / "surslice_cal_tb.sv"]
TOP = "surslice_cal_tb"
CASES = 27


# ===========================================================================
# Helpers
# ===========================================================================
def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def run_icarus(rtl, folder, options=()):
    image = folder / "surslice_cal_tb.vvp"
    build = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", TOP, "-o", str(image), *options, str(rtl),
                            *map(str, BENCH)], capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)


def case_codes(text):
    """Final HI and LO codes of each case line."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^(pass|FAIL) +(\S+) .* code +(\d+) .* code +(\d+) ", line)
        if match:
            found[match[2]] = (int(match[3]), int(match[4]))
    return found


def mutant(folder, old, new):
    text = RTL.read_text()
    assert text.count(old) == 1, f"slip target not found once: {old!r}"
    path = folder / RTL.name
    path.write_text(text.replace(old, new))
    return path


# ===========================================================================
# Bench
# ===========================================================================
def test_bench_icarus(tmp_path):
    result = run_icarus(RTL, tmp_path)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert summary(result.stdout) == (CASES, 0)


# The flow builds the clock gate from the kit's latch-gate cell, run here on its functional model.
def test_bench_kit_clock_gate(tmp_path):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    models = [library / "primitives.v", library / "sky130_fd_sc_hd.v"]
    for model in models:
        assert model.is_file(), f"{model} is missing"
    options = ["-DSURSLICE_CELLS", "-DFUNCTIONAL", "-DUNIT_DELAY=#0.01", *map(str, models)]
    result = run_icarus(RTL, tmp_path, options)
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    assert summary(result.stdout) == (CASES, 0)


# The cases set the comparator offsets by hierarchical writes into the model,
# so both simulators must end every case on the same codes.
def test_bench_verilator(tmp_path):
    output = logic.run_verilator(str(tmp_path), [str(RTL), *map(str, BENCH)])
    print(output)
    assert summary(output) == (CASES, 0)
    reference = run_icarus(RTL, tmp_path).stdout
    assert case_codes(output) == case_codes(reference)
    assert len(set(case_codes(output).values())) > 10


# ===========================================================================
# Lint
# ===========================================================================
@pytest.mark.parametrize("sources, top", [([RTL], "surslice_cal"), ([RTL, WRAPPER], "surslice_cal_wrap")])
def test_lint(sources, top):
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "-sv", "--top-module", top,
                             *map(str, sources)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr


# ===========================================================================
# Planted slips the bench must catch
# ===========================================================================
SLIPS = {
    "stale decision used": (
        "2'd1: begin\n                            votes_hi[0] <= Q_HI;\n                            votes_lo[0] <= Q_LO;",
        "2'd0: begin\n                            votes_hi[0] <= Q_HI;\n                            votes_lo[0] <= Q_LO;"),
    "single decision": (
        "majority(votes_hi[0], votes_hi[1], Q_HI)", "Q_HI"),
    "decision sense inverted": (
        "(too_high ? (code & ~bit_mask) : code)", "(too_high ? code : (code & ~bit_mask))"),
    "complement not made": (
        "assign CODEN_HI = ~code_hi;", "assign CODEN_HI = code_hi;"),
    "code bits reversed": (
        "assign CODE_LO  = code_lo;", "assign CODE_LO  = {code_lo[0], code_lo[1], code_lo[2], code_lo[3], code_lo[4]};"),
    "trim port not offset": (
        "assign TRIM_HI  = code_hi ^ CODE_ZERO;", "assign TRIM_HI  = code_hi;"),
    "comparators crossed": (
        "majority(votes_lo[0], votes_lo[1], Q_LO)", "majority(votes_hi[0], votes_hi[1], Q_HI)"),
    "clock left running": (
        "assign clock_enable = ~done;", "assign clock_enable = 1'b1;"),
    "calibration left on": (
        "cal_mode <= 1'b0;", "cal_mode <= 1'b1;"),
    "reset code off": (
        "code_hi   <= CODE_ZERO;", "code_hi   <= 5'b00000;"),
    "search one bit short": (
        "if (trial_bit[0]) begin", "if (trial_bit[1]) begin"),
}


@pytest.mark.parametrize("name", SLIPS)
def test_bench_catches(name, tmp_path):
    result = run_icarus(mutant(tmp_path, *SLIPS[name]), tmp_path)
    passed, failed = summary(result.stdout)
    assert failed > 0, f"bench passed with the slip '{name}'"


# ===========================================================================
# Summary reader
# ===========================================================================
def test_summary_reads_counts():
    text = "pass zero ...\nFAIL plus5 ...\n    error: x\n1 passed, 1 failed\n"
    assert summary(text) == (1, 1)


@pytest.mark.parametrize("text", [
    "",
    "pass zero ...\n",
    "pass zero ...\n1 passed, 0 failed, 2 errors\n",
    "pass zero ...\n1 passed, 0 failed\n1 passed, 0 failed\n",
    "pass zero ...\npass plus5 ...\n1 passed, 0 failed\n",
    "error: bench timed out\n0 passed, 1 failed\n",
])
def test_summary_rejects_garbled(text):
    with pytest.raises(ValueError):
        summary(text)


def test_reset_count_is_read():
    assert unknown_outputs("unknown output bits after reset: 3\n0 passed, 0 failed\n") == 3


@pytest.mark.parametrize("text", ["", "unknown output bits after reset: x\n",
                                  "unknown output bits after reset: 0\nunknown output bits after reset: 0\n"])
def test_reset_count_rejects_garbled(text):
    with pytest.raises(ValueError):
        unknown_outputs(text)
