#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  controller bench in Icarus and Verilator
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/surslice_cal.sv", "model/surslice_model.sv", "tests/cal/surslice_cal_tb.sv"]
TOP = "surslice_cal_tb"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
UNKNOWN = re.compile(r"^unknown output bits after reset: (\d+)$")

# Neither run has a wall-clock limit: the bench stops itself after 100 us of
# simulated time and counts that as a failed case.
VERILATOR_OPTIONS = ["--binary", "--timing", "-Wno-fatal", "-Wno-ZERODLY", "-j", "1", "-CFLAGS", "-O0"]


class BenchError(Exception):
    """A simulator is missing, a build failed or a run did not finish."""


# ===========================================================================
# Bench output
# ===========================================================================
def summary(text):
    """Passed and failed counts from the bench's closing line."""
    lines = [line.strip() for line in text.splitlines() if SUMMARY.match(line.strip())]
    if len(lines) != 1:
        raise ValueError(f"expected one summary line, found {len(lines)}")
    passed, failed = (int(value) for value in SUMMARY.match(lines[0]).groups())
    case_lines = [line for line in text.splitlines() if line.startswith(("pass ", "FAIL "))]
    if len(case_lines) != passed + failed:
        raise ValueError(f"{len(case_lines)} case lines against a summary of {passed + failed}")
    return passed, failed


def unknown_outputs(text):
    """Output bits that were unknown after reset, from the bench's reset check."""
    counts = [int(UNKNOWN.match(line.strip()).group(1)) for line in text.splitlines()
              if UNKNOWN.match(line.strip())]
    if len(counts) != 1:
        raise ValueError(f"expected one reset-check line, found {len(counts)}")
    return counts[0]


# ===========================================================================
# Simulators
# ===========================================================================
def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


def checked(command, what, cwd=None):
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip()
        raise BenchError(f"{what} exited {result.returncode}: {output[-2000:]}")
    return result.stdout


def run_icarus(folder, sources, options=()):
    """Output of the bench built and run in Icarus."""
    image = os.path.join(folder, f"{TOP}.vvp")
    checked([tool("iverilog"), "-g2012", "-Wall", "-s", TOP, "-o", image, *options, *sources], "iverilog")
    return checked([tool("vvp"), "-n", image], "vvp")


def run_verilator(folder, sources):
    """Output of the bench built and run by Verilator, built in folder."""
    build = os.path.join(folder, "verilator")
    checked([tool("verilator"), *VERILATOR_OPTIONS, "--Mdir", build, "--top-module", TOP, *sources],
            "verilator")
    return checked([os.path.join(build, f"V{TOP}"), "+verilator+quiet"], "the Verilator bench")


def run(folder, sources=None):
    """Output of both simulators, Icarus first."""
    sources = sources or [os.path.join(ROOT, source) for source in SOURCES]
    for name in ("iverilog", "vvp", "verilator"):
        tool(name)
    return run_icarus(folder, sources), run_verilator(folder, sources)


def figures(icarus, verilator):
    """Failed cases of both simulators and the unknown outputs of the Icarus reset test."""
    failed = 0
    for name, text in (("Icarus", icarus), ("Verilator", verilator)):
        try:
            failed += summary(text)[1]
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
    return failed, unknown_outputs(icarus)


def main():
    folder = os.path.abspath(os.environ.get("SIGNOFF_DIR", "."))
    os.makedirs(folder, exist_ok=True)
    icarus, verilator = run(folder)

    # The bench's own lines stay in its logs, because a run's printed
    # "error:" lines are taken as a failed run rather than as failed cases.
    for name, text in (("icarus.log", icarus), ("verilator.log", verilator)):
        with open(os.path.join(folder, name), "w") as log:
            log.write(text)
    failed, unknown = figures(icarus, verilator)
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
