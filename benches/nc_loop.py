#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# nc_loop.py  loop gain of the NC source hold
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from post import loop_margin, wave  # noqa: E402

CELL = "surslice_bias"
OPENED = "surslice_bias_open"
INPUT = "XOM"
HELD = "SR"
BROKEN = "SRB"

# The servo holds SR, a node inside the cell, so the bench opens the loop in
# a copy of the cell taken from the netlist under test. The copy moves the
# gate of the amplifier input XOM from SR onto a new port, SRB, which takes
# a few fF off SR and nothing else.
DECK = """* surslice NC source hold loop gain
.include {header}
.include {netlist}

{opened}

* supplies and floor
VDD   VDD  0 {vdd}
VFL   FSRC 0 0.8
RFL   FSRC VFL 100

* reference, tail decoupling as in the core, and NC monitor
XB    VDD 0 NB PB NBL NC VFL SR SRB {opened_name}
CNC   NC   0 2.4p
XMNC  MNC  NC 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
VMNC  MNCS MNC 0
VMNCS MNCS 0 0.9

* loop break
LBRK  SR   SRB 1e3
CBRK  SRB  VAC 1e3
VAC   VAC  0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
echo "case input output" > points.txt
echo "servo $&v(xb.vr) $&v(sr)" >> points.txt
let nc_ua = 1e6*i(vmnc)
let supply_ua = 1e6*(@m.xb.xpa.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xb.xpb.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xb.xpc.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xb.xot.msky130_fd_pr__pfet_01v8[id] + @m.xb.xfi.msky130_fd_pr__pfet_01v8[id] + @m.xb.xs2.msky130_fd_pr__pfet_01v8[id])
echo "nc_ua supply_ua" > currents.txt
echo "$&nc_ua $&supply_ua" >> currents.txt
ac dec 40 1e3 1e10
let tr = real(-v(sr)/v(srb))
let ti = imag(-v(sr)/v(srb))
wrdata loop_servo.txt tr ti
.endc
.end
"""


class BenchError(Exception):
    """The cell or the run cannot give a loop gain."""


def opened_cell(netlist):
    """The bias subcircuit from netlist text, renamed and with the loop opened at XOM's gate."""
    match = re.search(rf"^\.subckt\s+{CELL}\s(.*?)^\.ends", netlist, re.I | re.M | re.S)
    if not match:
        raise BenchError(f"no subcircuit {CELL} in the netlist")
    lines = match.group(0).splitlines()
    header = lines[0].split()
    params = [field for field in header[2:] if "=" in field]
    ports = [field for field in header[2:] if "=" not in field]
    lines[0] = " ".join([".subckt", OPENED] + ports + [HELD, BROKEN] + params)

    opened = 0
    for index, line in enumerate(lines[1:], start=1):
        fields = line.split()
        if fields and fields[0].upper() == INPUT:
            if len(fields) < 5 or fields[2].upper() != HELD:
                raise BenchError(f"{INPUT} does not have its gate on {HELD}: {line}")
            fields[2] = BROKEN
            lines[index] = " ".join(fields)
            opened += 1
    if opened != 1:
        raise BenchError(f"{opened} devices named {INPUT} in {CELL}")
    lines[-1] = f".ends {OPENED}"
    return "\n".join(lines)


def read_currents(path):
    """(nc_ua, supply_ua) from the two-line table the deck writes."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    if len(rows) != 2 or rows[0] != ["nc_ua", "supply_ua"] or len(rows[1]) != 2:
        raise BenchError(f"{path}: garbled")
    try:
        nc, supply = (float(value) for value in rows[1])
    except ValueError:
        raise BenchError(f"{path}: garbled") from None
    if not nc > 0 or not supply > 0:
        raise BenchError(f"NC at {nc:g} uA and supply at {supply:g} uA: the reference is off")
    return nc, supply


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        wave.fail(f"bench environment: {error}")

    try:
        with open(netlist) as handle:
            opened = opened_cell(handle.read())
        deck = os.path.join(folder, "nc_loop.sp")
        with open(deck, "w") as handle:
            handle.write(DECK.format(header=header, netlist=netlist, opened=opened,
                                     opened_name=OPENED, vdd=vdd))
        with open(os.path.join(folder, "ngspice.log"), "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise BenchError(f"ngspice ended with status {result.returncode}")

        nc, supply = read_currents(os.path.join(folder, "currents.txt"))
        errors = loop_margin.check_points(os.path.join(folder, "points.txt"))
        unity, margin = loop_margin.margin_of(os.path.join(folder, "loop_servo.txt"))
    except (BenchError, wave.WaveError, OSError) as error:
        wave.fail(str(error))

    wave.report("nc_ua", nc)
    wave.report("supply_ua", supply)
    wave.report("error_mv", 1000 * errors["servo"])
    wave.report("unity_mhz", unity / 1e6)
    wave.report("phase_margin_deg", margin)


if __name__ == "__main__":
    main()
