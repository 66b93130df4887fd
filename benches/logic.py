#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic.py  controller bench and reset test in Icarus
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["rtl/surslice_cal.sv", "tests/cal/comparator_model.sv", "tests/cal/surslice_cal_tb.sv"]
TOP = "surslice_cal_tb"
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")
UNKNOWN = re.compile(r"^unknown output bits after reset: (\d+)$")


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


def run(folder):
    for name in ("iverilog", "vvp"):
        if not shutil.which(name):
            raise RuntimeError(f"{name} is not installed")
    image = os.path.join(folder, "surslice_cal_tb.vvp")
    sources = [os.path.join(ROOT, source) for source in SOURCES]
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", image, *sources],
                   check=True, timeout=120)
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"vvp exited {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    output = run(folder)

    # The bench's own lines stay in its log, because a run's printed
    # "error:" lines are taken as a failed run rather than as failed cases.
    with open(os.path.join(folder, "bench.log"), "w") as log:
        log.write(output)
    passed, failed = summary(output)
    print(f"failures = {failed}")
    print(f"unknown_outputs = {unknown_outputs(output)}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, RuntimeError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
