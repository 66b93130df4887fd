# ---------------------------------------------------------------------------
# test_logic.py  controller bench command and its figures
# ---------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

import logic

BENCH = os.path.join(logic.ROOT, "benches", "logic.py")


def case_text(passed, failed, unknown=0):
    lines = [f"pass case{index} ..." for index in range(passed)]
    lines += [f"FAIL case{index} ..." for index in range(failed)]
    lines += [f"unknown output bits after reset: {unknown}", f"{passed} passed, {failed} failed"]
    return "\n".join(lines) + "\n"


# ===========================================================================
# Figures of both simulators
# ===========================================================================
def test_failures_add_over_both_simulators():
    assert logic.figures(case_text(26, 1, unknown=3), case_text(25, 2)) == (3, 3)
    assert logic.figures(case_text(27, 0), case_text(24, 3, unknown=5)) == (3, 0)


@pytest.mark.parametrize("which", ["Icarus", "Verilator"])
def test_missing_summary_of_either_simulator_fails(which):
    good = case_text(27, 0)
    broken = good.replace("27 passed, 0 failed\n", "")
    icarus, verilator = (broken, good) if which == "Icarus" else (good, broken)
    with pytest.raises(ValueError, match=which):
        logic.figures(icarus, verilator)


# ===========================================================================
# Runs that must fail
# ===========================================================================
def test_missing_simulator_fails(tmp_path):
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("iverilog", "vvp"):
        (tools / name).symlink_to(shutil.which(name))
    environment = dict(os.environ, PATH=str(tools), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, BENCH], capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert result.stderr.startswith("error:") and "verilator" in result.stderr
    assert "failures =" not in result.stdout


@pytest.mark.parametrize("simulator", ["icarus", "verilator"])
def test_build_error_fails(tmp_path, simulator):
    source = tmp_path / "broken.sv"
    source.write_text("module surslice_cal_tb;\n  initial begin\nendmodule\n")
    run = logic.run_icarus if simulator == "icarus" else logic.run_verilator
    with pytest.raises(logic.BenchError):
        run(str(tmp_path), [str(source)])


def test_run_without_summary_fails(tmp_path):
    source = tmp_path / "silent.sv"
    source.write_text("module surslice_cal_tb;\n  initial $finish(0);\nendmodule\n")
    output = logic.run_icarus(str(tmp_path), [str(source)])
    with pytest.raises(ValueError):
        logic.figures(output, case_text(27, 0))
