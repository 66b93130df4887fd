#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# slicer_offset.py  trimmed offset in the top level's wiring
# ---------------------------------------------------------------------------
"""Command bench of the offset_slicer row.

The top level's own lines, without the peak detector, run one continuous
transient: reset, the controller's search, then each comparator's trip point
on the shared DIN node, placed by a coarse bisection and read on a rising
staircase, with the clock running.
"""

import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset  # noqa: E402
from post import slicer, wave  # noqa: E402

FLOOR = 0.8
SWING = 0.25
CHANNELS = ("hi", "lo")
TAP_NODES = {"hi": "v(xdut.v75)", "lo": "v(xdut.v25)"}
SOURCES = (200, 1)

# clock and sequence
PERIOD = 4e-9
FIRST_EDGE = 2.05e-9
RELEASE = 40e-9
SEARCH_END = 150e-9
HOLD_PERIODS = 3
STOP = 2e-6
MAX_STEP = 250e-12
READ_BEFORE_EDGE = 0.5e-9

# trip point, in volts at DIN against the tap: a coarse bisection, then a
# rising staircase of 0.5 mV steps from below
HALF_WIDTH = 8e-3
COARSE_RESOLUTION = 1e-3
LIMIT = 200e-3
STAIR_STEP = 0.5e-3
STAIR_BELOW = 1.5e-3
STAIR_LEVELS = 16
STAIR_RETRIES = 3

# Each controller output reaches its net through the cell that the routed
# controller would place there; buf_1 is the weakest the flow uses.
DRIVER = "sky130_fd_sc_hd__buf_1"
DRIVEN = re.compile(r"^(cal|coden?_(hi|lo)\d)$")
CELL_LIBRARY = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    """The bench's sources are not as expected, or a run cannot be read."""


class StairError(BenchError):
    """A staircase started above the trip point."""


# ---------------------------------------------------------------------------
# netlist pieces from the project's own files
# ---------------------------------------------------------------------------
def top_without_peak(text):
    """The top level's subcircuit with the peak detector out and VPK a port."""
    match = re.search(r"^\.subckt surslice (.*?)^\.ends surslice", text, re.M | re.S)
    if not match:
        raise BenchError("no subcircuit surslice in the top level")
    body = match.group(1)
    lines = body.split("\n")
    peak = [index for index, line in enumerate(lines) if re.match(r"XPEAK\s", line)]
    if len(peak) != 1 or lines[peak[0] + 1].startswith("+"):
        raise BenchError("the top level holds no single-line XPEAK instance")
    del lines[peak[0]]
    last_port = 0
    while lines[last_port + 1].startswith("+"):
        last_port += 1
    lines[last_port] += " VPK"
    return ".subckt surslice_nopeak " + "\n".join(lines) + ".ends surslice_nopeak\n"


def driven_controller(text):
    """The controller's lines with each analog output on its own driver cell."""
    match = re.search(r"^ABROUT (\[.*?\])\s*\n\+ (\[.*?\]) bridge_out", text, re.M | re.S)
    if not match:
        raise BenchError("the controller has no ABROUT bridge")
    nets = match.group(2).strip("[]").replace("+", " ").split()
    driven = [net for net in nets if DRIVEN.match(net)]
    if len(driven) != 21:
        raise BenchError(f"{len(driven)} controller outputs to drive, expected 21")
    renamed = " ".join(f"{net}_cell" if DRIVEN.match(net) else net for net in nets)
    start, end = match.span(2)
    text = text[:start] + "[" + renamed + "]" + text[end:]
    cells = [f"XDRV_{net} {net}_cell 0 0 vdd vdd {net} {DRIVER}" for net in driven]
    return text + "\n* output cells\n" + "\n".join(cells) + "\n"


# the slicer, its loads and the solver settings, shared with the trim_reach testbench
STAGES = """* slicer
XDUT vdd 0 din vfloor clk dout clkl cal q_hi q_lo
+ code_hi4 code_hi3 code_hi2 code_hi1 code_hi0 coden_hi4 coden_hi3 coden_hi2 coden_hi1 coden_hi0
+ code_lo4 code_lo3 code_lo2 code_lo1 code_lo0 coden_lo4 coden_lo3 coden_lo2 coden_lo1 coden_lo0 vpk surslice_nopeak

* next stages
XLDOUT dout 0 0 vdd vdd dout_n sky130_fd_sc_hd__inv_1
XLQHI  q_hi 0 0 vdd vdd q_hi_n sky130_fd_sc_hd__inv_1
XLQLO  q_lo 0 0 vdd vdd q_lo_n sky130_fd_sc_hd__inv_1
"""

SETTINGS = """* reltol 1e-3 with KLU halves the run against 1e-4; at tt every offset
* moved by less than 3 uV, and a 20 ps step cap moved none by more.
.options reltol=1e-3 klu

* The NC servo's operating point otherwise takes gmin stepping.
.nodeset v(xdut.xbias.sr)=0.13 v(xdut.xbias.vb)=0.75 v(xdut.xbias.pn)=0.6 v(xdut.xbias.gr)=0.8 v(xdut.xbias.fx)=0.75
"""

DECK = """* surslice trimmed offset in the top level's wiring
.include {header}
.include {netlist}
.include {cells}

{top}
{controller}

* supplies and references
VSUP  vdd     0 {{vdd}}
VFL   vfl_src 0 {floor}
RFL   vfl_src vfloor 100
VPKS  vpk_src 0 {peak}
RPK   vpk_src vpk 10k
XCPK  vpk 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* clock through a kit buffer, reset, data
VCKS  cks     0 pulse(0 {{vdd}} {edge} 100p 100p {high} {period})
XCKD  cks 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
VRST  rst_n   0 pwl(0 {{vdd}} 200p {{vdd}} 300p 0 {release} 0 {release_end} {{vdd}})
VDIN  din_src 0 dc {middle}
RDIN  din_src din {ohms}

"""

DECK += STAGES + "\n" + SETTINGS + ".end\n"

SAVED = ("v(clk) v(q_hi) v(q_lo) v(done) v(xdut.v75) v(xdut.v25) "
         "v(th4) v(th3) v(th2) v(th1) v(th0) v(tl4) v(tl3) v(tl2) v(tl1) v(tl0)")


def deck_text(header, netlist, swing, ohms=SOURCES[0]):
    with open(os.path.join(ROOT, "spice", "surslice.spice")) as handle:
        top = top_without_peak(handle.read())
    with open(os.path.join(ROOT, "benches", "controller.inc")) as handle:
        controller = driven_controller(handle.read().replace("$ROOT", ROOT))
    return DECK.format(header=header, netlist=netlist, cells=CELL_LIBRARY.replace("$PDK_ROOT", os.environ["PDK_ROOT"]),
                       top=top, controller=controller, floor=FLOOR, peak=FLOOR + swing,
                       edge=f"{FIRST_EDGE - 50e-12:.4g}", high=f"{PERIOD / 2 - 100e-12:.4g}",
                       period=f"{PERIOD:.4g}", release=f"{RELEASE:.4g}",
                       release_end=f"{RELEASE + 0.1e-9:.4g}", middle=FLOOR + swing / 2, ohms=ohms)


# ---------------------------------------------------------------------------
# reading the run
# ---------------------------------------------------------------------------
def logic_level(level, vdd, name):
    if not -0.1 * vdd < level < 1.1 * vdd:
        raise BenchError(f"{name} at {level:.3f} V, outside the supply")
    if 0.2 * vdd < level < 0.8 * vdd:
        raise BenchError(f"{name} at {level:.3f} V is no logic level")
    return level > vdd / 2


def edge_times(time, clock, vdd, start, stop):
    """Rising crossings of half the supply on the clock pin between start and stop."""
    return [when for when in slicer.clock_edges(time, clock, vdd) if start <= when <= stop]


def tap_at_edges(time, tap, edges):
    """Mean tap voltage at the given clock edges."""
    if not edges:
        raise BenchError("no clock edge to read the tap at")
    return sum(wave.value_at(time, tap, when) for when in edges) / len(edges)


class Run:
    """One continuous transient, stopped before each read."""

    def __init__(self, folder, header, netlist, vdd, swing):
        self.vdd = vdd
        self.folder = folder
        deck = os.path.join(folder, "slicer_offset.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(header, netlist, swing))
        self.spice = offset.Spice(deck, os.path.join(folder, "ngspice.log"))
        self.now = 0.0
        self.spice.command(f"save {SAVED}")
        self.started = False
        self.reads = []

    def advance(self, until):
        """Run on to the first time point after until."""
        self.spice.command(f"delete all\nstop when time > {until:.6e}")
        self.spice.command("resume" if self.started else f"tran 20p {STOP:.4g} 0 {MAX_STEP:.4g}")
        self.started = True
        (self.now,) = self.spice.values("let tnow = time[length(time)-1]\nprint tnow", ["tnow"])
        if self.now < until:
            raise BenchError(f"the run stopped at {self.now:.4e} s, before {until:.4e} s")

    def last(self, vector):
        (value,) = self.spice.values(f"let last = {vector}[length(time)-1]\nprint last", ["last"])
        return value

    def codes(self):
        codes = {}
        for channel, prefix in (("hi", "th"), ("lo", "tl")):
            bits = [logic_level(self.last(f"v({prefix}{bit})"), self.vdd, f"{prefix}{bit}")
                    for bit in (4, 3, 2, 1, 0)]
            codes[channel] = slicer.trim_code(bits)
        if not logic_level(self.last("v(done)"), self.vdd, "DONE"):
            raise BenchError("DONE is still low after the search")
        return codes

    def set_source(self, ohms):
        self.spice.command(f"alter rdin = {ohms:g}")

    def decide(self, channel, level):
        """DIN at level for HOLD_PERIODS edges; Q of the channel after the last one."""
        self.spice.command(f"alter vdin dc={level:.6f}")
        start = self.now
        edges = next_edges(self.now, HOLD_PERIODS)
        self.advance(edges[-1] + PERIOD - READ_BEFORE_EDGE)
        high = logic_level(self.last(f"v(q_{channel})"), self.vdd, f"Q_{channel.upper()}")
        self.reads.append((channel, start, edges[-1], level, high))
        return high

    def table(self):
        path = os.path.join(self.folder, "slicer_offset.txt")
        self.spice.command("set wr_singlescale\nset wr_vecnames\n"
                           f"wrdata {path} v(clk) v(xdut.v75) v(xdut.v25) v(q_hi) v(q_lo)")
        return wave.read_table(path)

    def close(self):
        self.spice.close()


def next_edges(now, count):
    """The next count rising edges of the clock source after now."""
    index = max(0, math.floor((now - FIRST_EDGE) / PERIOD + 1e-6) + 1)
    first = FIRST_EDGE + PERIOD * index
    return [first + PERIOD * index for index in range(count)]


def rising_trip(decide, start, step=STAIR_STEP, levels=STAIR_LEVELS):
    """Level midway between the last decision 0 and the first 1 of a rising staircase."""
    for index in range(levels):
        level = start + index * step
        if decide(level):
            if index == 0:
                raise StairError(f"the staircase from {start:.5f} V starts above the trip point")
            return level - step / 2
    raise BenchError(f"no decision 1 within {levels} steps above {start:.5f} V")


def trip_point(decide, tap, guess=None, half_width=HALF_WIDTH, limit=LIMIT):
    """DIN level at which the decision turns to Q = 1.

    A coarse bisection about the tap, or a guess from an earlier reading,
    places a rising staircase, so that the trip point is always read from
    below, where a comparator with memory of its last decisions would
    otherwise give a point that depends on the order of the probes.
    """
    def differences(values):
        return [decide(tap + values[0])]

    if guess is None:
        (coarse,) = offset.bisect(differences, [0.0], half_width, COARSE_RESOLUTION, limit)
        guess = tap + coarse
    start = guess - STAIR_BELOW
    for _ in range(STAIR_RETRIES):
        try:
            return rising_trip(decide, start)
        except StairError:
            start -= STAIR_BELOW
    raise BenchError(f"no staircase starts below the trip point near {guess:.5f} V")


def offsets_from_reads(table, trips, vdd):
    """Trip point less the tap at the decisions that were read, {(channel, ohms): V}."""
    time = wave.column(table, "time")
    clock = wave.column(table, "v(clk)")
    found = {}
    for (channel, ohms), (level, windows) in trips.items():
        edges = [when for start, stop in windows for when in edge_times(time, clock, vdd, start, stop)]
        tap = tap_at_edges(time, wave.column(table, TAP_NODES[channel]), edges)
        found[channel, ohms] = level - tap
    return found


def main():
    folder, header, netlist, vdd = offset.environment()
    swing = float(os.environ.get("SIGNOFF_SWING") or SWING)

    run = Run(folder, header, netlist, vdd, swing)
    trips = {}
    try:
        run.advance(SEARCH_END)
        codes = run.codes()
        for ohms in SOURCES:
            run.set_source(ohms)
            for channel in CHANNELS:
                tap = FLOOR + offset.TAP_RATIOS[channel] * swing
                first = len(run.reads)
                guess = trips[channel, SOURCES[0]][0] if ohms != SOURCES[0] else None
                level = trip_point(lambda value: run.decide(channel, value), tap, guess)
                windows = [(edge - 0.05e-9, edge + 0.5e-9) for _, _, edge, _, _ in run.reads[first:]]
                trips[channel, ohms] = (level, windows)
        table = run.table()
    finally:
        run.close()

    found = offsets_from_reads(table, trips, vdd)
    for channel in CHANNELS:
        wave.report(f"trim_{channel}", codes[channel])
        for ohms in SOURCES:
            wave.report(f"offset_{channel}_{ohms}_mv", 1e3 * found[channel, ohms])
    wave.report("reads", len(run.reads))
    wave.report("residual_mv", 1e3 * max(abs(value) for value in found.values()))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, OSError, offset.SimulationError, wave.WaveError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
