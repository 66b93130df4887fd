#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# implement.py  stock flow and gate-level bench of the controller
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import logic  # noqa: E402
from post import wave  # noqa: E402

CONFIG  = os.path.join(ROOT, "flow", "config.mk")
WORK    = os.path.join(ROOT, "build", "flow")
STAGE   = os.path.join("sky130hd", "surslice_cal", "base")
THREADS = 2
TOOLS   = ["make", "yosys", "openroad", "klayout", "iverilog", "vvp"]
BENCH   = ["model/surslice_model.sv", "tests/cal/surslice_cal_tb.sv"]

VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)


class FlowError(Exception):
    """The flow failed, or one of its reports is missing or unreadable."""


# ===========================================================================
# Reports
# ===========================================================================
def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such report")
    with open(path, errors="replace") as handle:
        return handle.read()


def route_violations(path):
    """Markers in the detailed router's DRC report, which is empty when clean."""
    text = read_text(path)
    count = len(VIOLATION.findall(text))
    if count == 0 and text.strip():
        raise FlowError(f"{path}: text but no violation entries")
    return count


def drc_violations(path):
    """Items in a KLayout report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{path}: not a KLayout report database")
    return len(items.findall("item"))


def metrics(path, names):
    """Named figures from one of the flow's metric files, each a finite number."""
    try:
        table = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    values = {}
    for name in names:
        value = table.get(name) if isinstance(table, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: no number for {name}")
        values[name] = value
    return values


def figures(work):
    """Violations and worst slacks of a finished run."""
    reports = os.path.join(work, "reports", STAGE)
    logs = os.path.join(work, "logs", STAGE)

    # router markers, cross-checked with the router's own count
    route = route_violations(os.path.join(reports, "5_route_drc.rpt"))
    routed = metrics(os.path.join(logs, "5_2_route.json"),
                     ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    if route != routed["detailedroute__route__drc_errors"]:
        raise FlowError(f"the router's report holds {route} violations and its log "
                        f"{routed['detailedroute__route__drc_errors']}")
    antenna = int(routed["detailedroute__antenna__violating__nets"])
    drc = drc_violations(os.path.join(reports, "6_drc.lyrdb"))

    # worst over both corners, as timed by the final report with extracted parasitics
    timing = metrics(os.path.join(logs, "6_report.json"),
                     ["finish__timing__setup__ws", "finish__timing__hold__ws"])
    return {
        "violations": route + antenna + drc,
        "setup_slack_ns": timing["finish__timing__setup__ws"],
        "hold_slack_ns": timing["finish__timing__hold__ws"],
    }


# ===========================================================================
# Runs
# ===========================================================================
def check_setup():
    for name in TOOLS:
        if not shutil.which(name):
            raise FlowError(f"{name} is not installed")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")


def run_flow(work, log_path):
    if os.path.isdir(work):
        shutil.rmtree(work)
    os.makedirs(work)

    # Settings of a calling make (its jobs and variables) stay out of the stock flow.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}

    # make lvs is left out, because the kit's CDL as installed stops KLayout with a pin count mismatch.
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}",
               "finish", "drc"]
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, env=environment, stdout=log,
                                stderr=subprocess.STDOUT, timeout=3600)
    if result.returncode != 0:
        raise FlowError(f"the flow exited {result.returncode}; see {log_path}")


def gate_bench(netlist, folder):
    """Failed cases and unknown outputs of the controller bench on the netlist."""
    if not os.path.isfile(netlist):
        raise FlowError(f"{netlist}: no netlist")
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    image = os.path.join(folder, "gate_bench.vvp")

    # The cell models come last, because they set default_nettype none. Their UNIT_DELAY
    # stays empty, so that the cells switch without delay, as in the RTL bench.
    sources = [netlist, *(os.path.join(ROOT, path) for path in BENCH),
               os.path.join(models, "primitives.v"), os.path.join(models, "sky130_fd_sc_hd.v")]
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", logic.TOP,
                               "-o", image, *sources], capture_output=True, text=True, timeout=300)
    if compiled.returncode != 0:
        raise FlowError(f"iverilog exited {compiled.returncode}: {compiled.stderr.strip()[-2000:]}")
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise FlowError(f"vvp exited {result.returncode}: {result.stderr.strip()}")

    # The bench's own error lines stay in its log, as in the RTL bench.
    with open(os.path.join(folder, "gate_bench.log"), "w") as log:
        log.write(result.stdout)
    passed, failed = logic.summary(result.stdout)
    return failed, logic.unknown_outputs(result.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR", WORK + "_logs")
    os.makedirs(folder, exist_ok=True)
    check_setup()

    run_flow(WORK, os.path.join(folder, "flow.log"))
    results = figures(WORK)
    failed, unknown = gate_bench(os.path.join(WORK, "results", STAGE, "6_final.v"), folder)

    for name, value in results.items():
        wave.report(name, value)
    wave.report("gate_failures", failed)
    wave.report("gate_unknown_outputs", unknown)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
