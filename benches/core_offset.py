#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# core_offset.py  trimmed comparator offset of the core alone
# ---------------------------------------------------------------------------
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset  # noqa: E402
from post.wave import report  # noqa: E402

SWING = 0.25
GATE = 1.1e3
OPEN = 1e12
BRACKET = 4e-3

# NC unit current at each corner, from the startup testbench (schematic bias).
# The core's configuration holds drawn cells alone, so the reference itself
# cannot be simulated here.
TAIL_UA = {"tt": 9.85, "ss": 13.34, "ff": 8.28}

# Every input reaches the core through what drives it in the slicer: the tail
# pin from NC's current into a diode, the clock through 50 ohm, and each comparator input
# through the 200 ohm source and a gate of about 0.9 kohm. The source names
# follow the offset bench, whose methods drive this deck too.
DECK = """* surslice core offset bench
.include {header}
.include {netlist}

* supplies
VDD   VDD   0 {{vdd}}
VSS   VSS   0 0

* NC current into a diode
INC   VDD   NC {tail}
XMNC  NC    NC VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* clock through 50 ohm
VCK   CKS   0 {clock}
RCK   CKS   CLKC 50

* ladder ends
VTOP  TOPS  0 1.05
RTOP  TOPS  VTOP 50
VFL   FLS   0 {floor}
RFL   FLS   VFLOOR 100

* comparator inputs: data path, calibration path and reference path
VDHI  DHIS  0 1.0
RDHI  DHIS  INP_HI {gate}
RKHI  V75   INP_HI {open}
RRHI  V75   REF_HI {gate}
VDLO  DLOS  0 0.9
RDLO  DLOS  INP_LO {gate}
RKLO  V25   INP_LO {open}
RRLO  V25   REF_LO {gate}

* trim codes and calibration units
{codes}
VCAL  CAL   0 0

* core and its loads
XCORE VDD VSS VTOP VFLOOR V75 V25 INP_HI REF_HI INP_LO REF_LO CLKC NC Q_HI Q_LO
+ CODE_HI4 CODE_HI3 CODE_HI2 CODE_HI1 CODE_HI0 CODEN_HI4 CODEN_HI3 CODEN_HI2 CODEN_HI1 CODEN_HI0
+ CODE_LO4 CODE_LO3 CODE_LO2 CODE_LO1 CODE_LO0 CODEN_LO4 CODEN_LO3 CODEN_LO2 CODEN_LO1 CODEN_LO0 CAL surslice_core
CQHI  Q_HI  0 5f
CQLO  Q_LO  0 5f
.end
""".replace("{gate}", f"{GATE:g}").replace("{open}", f"{OPEN:g}")


def path_commands(calibrating, vdd):
    """alter lines that put each input on its tap or on its data source."""
    tap, data = (GATE, OPEN) if calibrating else (OPEN, GATE)
    lines = []
    for channel in offset.CHANNELS:
        lines.append(f"alter rk{channel} = {tap:g}")
        lines.append(f"alter rd{channel} = {data:g}")
    lines.append(f"alter vcal dc={vdd if calibrating else 0}")
    return "\n".join(lines)


class CoreBench(offset.Bench):
    """The core alone, with the calibration gate as a plain resistance."""

    def __init__(self, folder, header, netlist, vdd, tail):
        self.DECK = DECK.replace("{tail}", f"{tail:g}")
        super().__init__(folder, header, netlist, vdd)

    def set_cal(self, switches, unit):
        if switches != unit:
            raise ValueError("the core bench switches the path and the unit together")
        self.spice.command(path_commands(switches, self.vdd))


def tail_current(corner):
    """NC's unit current at a corner, in A."""
    if corner not in TAIL_UA:
        raise offset.SimulationError(f"no NC current for corner '{corner}'")
    return TAIL_UA[corner] * 1e-6


def largest_residual(trips):
    """Largest trip point magnitude in mV, with its sign, from {channel: volts}."""
    channel = max(trips, key=lambda name: abs(trips[name]))
    return trips[channel] * 1e3


def main():
    try:
        bench = CoreBench(*offset.environment(), tail_current(os.environ.get("SIGNOFF_CORNER", "")))
    except offset.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        bench.set_swing(SWING)

        # search with each input on its own tap
        bench.set_cal(True, True)

        def decide_codes(codes):
            bench.set_codes(codes)
            return bench.decide([0.0] * len(offset.CHANNELS))

        codes = offset.search(decide_codes, len(offset.CHANNELS))

        # one trip point in data mode
        bench.set_cal(False, False)
        values = bench.offsets(codes, [0.0] * len(offset.CHANNELS), BRACKET)
    except offset.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        bench.close()

    trips = dict(zip(offset.CHANNELS, values))
    for channel, code in zip(offset.CHANNELS, codes):
        report(f"code_{channel}", code)
        report(f"residual_{channel}_mv", trips[channel] * 1e3)
    report("residual_mv", abs(largest_residual(trips)))
    return offset.report_decisions(bench)


if __name__ == "__main__":
    sys.exit(main())
