#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power.py  supply power of each block in data mode
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from post import wave  # noqa: E402

TOP = os.path.join(ROOT, "spice", "surslice.spice")
SWING = 0.5
RATE = 250e6
SETTLE = 500e-9
SYMBOLS = 64


class BenchError(Exception):
    """The top level cannot be split or the run failed."""


# ---------------------------------------------------------------------------
# top level split by block
# ---------------------------------------------------------------------------
def top_body(text):
    """Ports and body lines of the subcircuit surslice, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(r"^\.subckt\s+surslice\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise BenchError("no subcircuit surslice")
    return match.group(1).split(), [line for line in match.group(2).splitlines()
                                     if line.strip() and not line.lstrip().startswith("*")]


def split_supplies(text):
    """The top level flattened, each instance fed through its own 0 V source.

    Returns the deck lines and the instance names. Every instance's first node
    must be VDD, as in the rest of the project.
    """
    ports, body = top_body(text)
    if "VDD" not in ports:
        raise BenchError("surslice has no VDD port")
    lines, blocks = [], []
    for line in body:
        fields = line.split()
        if fields[0][0].upper() != "X":
            lines.append(line)
            continue
        if fields[1].upper() != "VDD":
            raise BenchError(f"{fields[0]}: first node {fields[1]}, not VDD")
        name = fields[0].upper()
        blocks.append(name)
        lines.append(f"VP_{name} VDD VDD_{name} 0")
        lines.append(" ".join([fields[0], f"VDD_{name}"] + fields[2:]))
    if not blocks:
        raise BenchError("surslice holds no instance")
    return lines, blocks


DECK = """* surslice power by block
.include {header}
.include {netlist}
.param swing={swing} rate={rate} tsym={{1/rate}} ttran=1n vfloor_in=0.8
.include {root}/benches/stream.inc

* sources
VSUP  VDD     0 {vdd}
VSS   VSS     0 0
RDIN  din_src DIN 200
RFL   vfl_src VFLOOR 100
VFL   vfl_src 0 0.8
VCLK  clk_src 0 pulse(0 {vdd} {{(tsym+ttran)/2-50p}} 100p 100p {{tsym/2-100p}} {{tsym}})
RCLK  clk_src CLK 50

* data mode at zero trim, codes at 16
VCAL  CAL 0 0
{codes}
CDOUT DOUT 0 20f
CCLKL CLKL 0 10f

* top level, one supply a block
{top}

.options reltol=1e-3 klu
.tran 20p {stop} 0 1n
.control
set wr_singlescale
set wr_vecnames
save i(vsup) {currents}
run
wrdata power.txt i(vsup) {currents}
.endc
.end
"""


def code_sources(vdd):
    lines = []
    for side in ("HI", "LO"):
        for k in range(5):
            level = vdd if k == 4 else 0
            lines.append(f"VC_{side}{k} CODE_{side}{k} 0 {level}")
            lines.append(f"VN_{side}{k} CODEN_{side}{k} 0 {vdd - level}")
    return "\n".join(lines)


def block_power(table, blocks, vdd, start, stop):
    """{block: uW} and the total from the supply, averaged over start to stop."""
    time = wave.column(table, "time")
    power = {}
    for block in blocks:
        current = wave.column(table, f"i(vp_{block.lower()})")
        power[block] = vdd * wave.average(time, current, start, stop) * 1e6
    total = -vdd * wave.average(time, wave.column(table, "i(vsup)"), start, stop) * 1e6
    return power, total


def main():
    try:
        folder, header, netlist = (os.environ[name] for name in
                                   ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        vdd = float(os.environ["SIGNOFF_VDD"])
        with open(TOP) as handle:
            lines, blocks = split_supplies(handle.read())
    except (KeyError, ValueError, OSError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    stop = SETTLE + SYMBOLS / RATE
    deck = os.path.join(folder, "power.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=header, netlist=netlist, root=ROOT, swing=SWING, rate=RATE,
                                 vdd=vdd, codes=code_sources(vdd), top="\n".join(lines),
                                 stop=f"{stop:.4g}",
                                 currents=" ".join(f"i(vp_{b.lower()})" for b in blocks)))
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*error", result.stdout + result.stderr, re.M | re.I):
        print("error: ngspice failed, see ngspice.log", file=sys.stderr)
        return 1

    try:
        table = wave.read_table(os.path.join(folder, "power.txt"))
        power, total = block_power(table, blocks, vdd, SETTLE, stop)
    except wave.WaveError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for block, microwatts in power.items():
        wave.report(f"power_{block.lower()}_uw", microwatts)
    wave.report("power_blocks_uw", sum(power.values()))
    wave.report("power_uw", total)
    return 0


if __name__ == "__main__":
    sys.exit(main())
