#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# trim_reach.py  trim reach in the top level's wiring
# ---------------------------------------------------------------------------
"""Command bench of the trim_reach_slicer row.

The top level's own lines, without the peak detector, run one continuous
transient with the clock running and CAL low. Each code bit and its
complement come from a kit buf_1, held at codes 0, 15, 16 and 31 in turn,
and at each code each comparator's trip point on the shared DIN node is
read on a rising staircase, one comparator after the other. The reach is
the trip's move from zero trim, midway between codes 15 and 16, to code 31
and to code 0, as the offset testbench defines it.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset  # noqa: E402
import slicer_offset  # noqa: E402
from post import wave  # noqa: E402
from slicer_offset import BenchError  # noqa: E402

FLOOR = slicer_offset.FLOOR
SWING = 0.25
CHANNELS = slicer_offset.CHANNELS
CODES = (15, 16, 0, 31)
SOURCE_OHMS = 200

# sequence: each probe is one symbol; DIN moves SET_AFTER_EDGE after a rising
# edge of the clock source, and a decision is read READ_BEFORE_EDGE before the
# edge after its own; each comparator is probed in turn, while the other one
# sees DIN far from its tap
SETTLE = 300e-9
SET_AFTER_EDGE = 1.5e-9
READ_BEFORE_EDGE = 0.5e-9
SETTLE_SYMBOLS = 2

# trip point: a coarse rising staircase of 2 mV steps from 8 mV below the
# expected trip, then a fine one of 0.25 mV steps from 2 mV below the last
# coarse level with decision 0
STEP_GUESS = 3.1e-3
HALF_WIDTH = 8e-3
COARSE_STEP = 2e-3
COARSE_LEVELS = 12
WIDENINGS = 3
STAIR_STEP = 0.25e-3
STAIR_BELOW = 2e-3
STAIR_LEVELS = 32
STAIR_RETRIES = 3

DRIVER = slicer_offset.DRIVER
CODE_NETS = [f"code{polarity}_{channel}{bit}" for channel in CHANNELS
             for polarity in ("", "n") for bit in (4, 3, 2, 1, 0)]

DECK = """* surslice trim reach in the top level's wiring
.include {header}
.include {netlist}
.include {cells}

{top}

* supplies and references
VSUP  vdd     0 {{vdd}}
VFL   vfl_src 0 {floor}
RFL   vfl_src vfloor 100
VPKS  vpk_src 0 {peak}
RPK   vpk_src vpk 10k
XCPK  vpk 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* clock through a kit buffer, data
VCKS  cks     0 pulse(0 {{vdd}} {edge} 100p 100p {high} {period})
XCKD  cks 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
VDIN  din_src 0 dc {middle}
RDIN  din_src din {ohms}

* CAL and each code bit and its complement from the cell a controller
* output would have; the bench sets the cells' inputs
{drivers}

"""

DECK += slicer_offset.STAGES + "\n" + slicer_offset.SETTINGS + ".end\n"


def pin_levels(codes):
    """{net: 0 or 1} of all 20 code pins for {channel: code}."""
    found = {}
    for channel in CHANNELS:
        levels, complements = offset.pin_levels(codes[channel])
        for bit in range(5):
            found[f"code_{channel}{bit}"] = levels[bit]
            found[f"coden_{channel}{bit}"] = complements[bit]
    return found


def drivers(start_code):
    lines = ["VCAL cal_in 0 dc 0",
             f"XDRV_cal cal_in 0 0 vdd vdd cal {DRIVER}"]
    levels = pin_levels({channel: start_code for channel in CHANNELS})
    for net in CODE_NETS:
        level = "{vdd}" if levels[net] else "0"
        lines.append(f"VC_{net} {net}_in 0 dc {level}")
        lines.append(f"XDRV_{net} {net}_in 0 0 vdd vdd {net} {DRIVER}")
    return "\n".join(lines)


def deck_text(header, netlist, swing, start_code=CODES[0], ohms=SOURCE_OHMS):
    with open(os.path.join(ROOT, "spice", "surslice.spice")) as handle:
        top = slicer_offset.top_without_peak(handle.read())
    period = slicer_offset.PERIOD
    return DECK.format(header=header, netlist=netlist,
                       cells=slicer_offset.CELL_LIBRARY.replace("$PDK_ROOT", os.environ["PDK_ROOT"]),
                       top=top, floor=FLOOR, peak=FLOOR + swing,
                       edge=f"{slicer_offset.FIRST_EDGE - 50e-12:.4g}",
                       high=f"{period / 2 - 100e-12:.4g}", period=f"{period:.4g}",
                       middle=FLOOR + swing / 2, ohms=ohms,
                       drivers=drivers(start_code))


def expected_offset(code):
    """A first guess of the trip against the tap at a code, from a typical step."""
    return -offset.applied_trim(code) * STEP_GUESS


def coarse_levels(start):
    return [start + index * COARSE_STEP for index in range(COARSE_LEVELS)]


def fine_levels(start):
    return [start + index * STAIR_STEP for index in range(STAIR_LEVELS)]


def trip_point(stair, guess):
    """DIN level at which the decision turns to 1, read on rising staircases.

    stair(levels) plays the levels one probe symbol each and returns the
    index of the first decision 1, or None. A coarse staircase from
    HALF_WIDTH below the guess, started lower when its first decision is
    already 1 and continued from its top when it ends without one, finds
    the first coarse level with decision 1. A fine
    staircase then starts STAIR_BELOW under the last coarse level with
    decision 0, and again lower when its first decision is 1. Both only
    rise, because the comparators remember their last decisions. Returns the
    level midway between the last decision 0 and the first decision 1.
    """
    start = guess - HALF_WIDTH
    for _ in range(WIDENINGS + 1):
        levels = coarse_levels(start)
        first = stair(levels)
        if first is None:
            start = levels[-1]
        elif first > 0:
            break
        else:
            start -= 2 * HALF_WIDTH
    else:
        raise BenchError(f"no coarse staircase about {guess:.5f} V holds the trip point "
                         f"within {WIDENINGS} moves")
    start = levels[first - 1] - STAIR_BELOW
    for _ in range(STAIR_RETRIES):
        levels = fine_levels(start)
        first = stair(levels)
        if first is None:
            raise BenchError(f"no decision 1 within {STAIR_LEVELS} steps above {start:.5f} V")
        if first > 0:
            return levels[first] - STAIR_STEP / 2
        start -= STAIR_BELOW
    raise BenchError(f"no fine staircase starts below the trip point near {start:.5f} V")


class Run(slicer_offset.Run):
    """One continuous transient with the codes held by the driver cells."""

    def __init__(self, folder, header, netlist, vdd, swing):
        self.vdd = vdd
        self.folder = folder
        deck = os.path.join(folder, "trim_reach.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(header, netlist, swing))
        self.spice = offset.Spice(deck, os.path.join(folder, "ngspice.log"))
        self.now = 0.0
        self.spice.command(f"save {slicer_offset.SAVED}")
        self.started = False
        self.reads = []
        self.levels = pin_levels({channel: CODES[0] for channel in CHANNELS})
        self.edge = None

    def set_codes(self, codes):
        """Both comparators' codes, at once."""
        levels = pin_levels(codes)
        for net, level in levels.items():
            if level != self.levels[net]:
                self.spice.command(f"alter vc_{net} dc={self.vdd if level else 0:g}")
        self.levels = levels

    def check_codes(self, codes):
        """The code pins as the cells drive them, against the codes asked."""
        for net, level in pin_levels(codes).items():
            read = slicer_offset.logic_level(self.last(f"v({net})"), self.vdd, net)
            if read != bool(level):
                raise BenchError(f"{net} reads {int(read)}, expected {level}")

    def set_din(self, level):
        self.spice.command(f"alter vdin dc={level:.6f}")

    def start_probes(self):
        """Place the next probe symbol: DIN moves SET_AFTER_EDGE after the next edge."""
        (edge,) = slicer_offset.next_edges(self.now + slicer_offset.PERIOD - SET_AFTER_EDGE, 1)
        self.edge = edge
        self.advance(edge - slicer_offset.PERIOD + SET_AFTER_EDGE)

    def stair(self, channel, levels):
        """Play levels one probe symbol each; index of the first decision 1, or None.

        The level of symbol n is on DIN at its edge E_n, and its decision is
        read READ_BEFORE_EDGE before E_(n+1), after the level of symbol n + 1
        went onto DIN. So one more level is played after the first decision
        1; it lies higher and is not counted.
        """
        period = slicer_offset.PERIOD
        edge = self.edge
        self.set_din(levels[0])
        for index, level in enumerate(levels):
            self.advance(edge + SET_AFTER_EDGE)
            if index + 1 < len(levels):
                self.set_din(levels[index + 1])
            self.advance(edge + period - READ_BEFORE_EDGE)
            high = slicer_offset.logic_level(self.last(f"v(q_{channel})"), self.vdd,
                                             f"Q_{channel.upper()}")
            self.reads.append((channel, edge, edge, level, high))
            if high or index + 1 == len(levels):
                # the symbol after this one is on DIN; the next one is placed next
                self.edge = edge + 2 * period
                self.advance(edge + period + SET_AFTER_EDGE)
                return index if high else None
            edge += period
        raise BenchError("a staircase without levels")

    def probe(self, channel, guess):
        """Trip level of one comparator near guess, and the windows of its decisions."""
        first = len(self.reads)
        self.start_probes()
        self.stair(channel, [guess - HALF_WIDTH] * SETTLE_SYMBOLS)
        settle = len(self.reads)
        level = trip_point(lambda levels: self.stair(channel, levels), guess)
        del self.reads[first:settle]
        windows = [(edge - 0.05e-9, edge + 0.5e-9) for _, _, edge, _, _ in self.reads[first:]]
        return level, windows

    def table(self):
        path = os.path.join(self.folder, "trim_reach.txt")
        self.spice.command("set wr_singlescale\nset wr_vecnames\n"
                           f"wrdata {path} v(clk) v(xdut.v75) v(xdut.v25) v(q_hi) v(q_lo)")
        return wave.read_table(path)


def reaches(offsets):
    """{(channel, side): V} from {(channel, code): V}, side 'to0' or 'to31'."""
    found = {}
    for channel in CHANNELS:
        table = {code: offsets[channel, code] for code in CODES if (channel, code) in offsets}
        to31, to0 = offset.reach(table)
        found[channel, "to31"] = to31
        found[channel, "to0"] = to0
    return found


def main():
    folder, header, netlist, vdd = offset.environment()
    swing = float(os.environ.get("SIGNOFF_SWING") or SWING)

    run = Run(folder, header, netlist, vdd, swing)
    trips = {}
    try:
        run.advance(SETTLE)
        for code in CODES:
            codes = {channel: code for channel in CHANNELS}
            run.set_codes(codes)
            taps = {channel: FLOOR + offset.TAP_RATIOS[channel] * swing for channel in CHANNELS}
            for channel in CHANNELS:
                trips[channel, code] = run.probe(channel, taps[channel] + expected_offset(code))
            run.check_codes(codes)
        table = run.table()
    finally:
        run.close()
        # every probe, for the design notes and a run that fails
        with open(os.path.join(folder, "probes.csv"), "w") as handle:
            handle.write("channel,edge_ns,din_v,decision\n")
            for channel, _, edge, level, high in run.reads:
                handle.write(f"{channel},{edge * 1e9:.3f},{level:.6f},{int(high)}\n")

    found = slicer_offset.offsets_from_reads(table, trips, vdd)
    for channel in CHANNELS:
        for code in CODES:
            wave.report(f"offset_{channel}_{code}_mv", 1e3 * found[channel, code])
    sides = reaches(found)
    for (channel, side), value in sorted(sides.items()):
        wave.report(f"reach_{channel}_{side}_mv", 1e3 * value)
    wave.report("reads", len(run.reads))
    wave.report("reach_mv", 1e3 * min(sides.values()))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, OSError, offset.SimulationError, wave.WaveError, BenchError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
