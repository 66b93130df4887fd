#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# offset.py  comparator offset, trim reach and trim search
# ---------------------------------------------------------------------------
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from post.wave import report  # noqa: E402

SWINGS = (0.25, 0.5)
FLOOR = 0.8
CHANNELS = ("hi", "lo")
TAP_RATIOS = {"hi": 0.75, "lo": 0.25}
TAP_TOLERANCE = 0.02

RESOLUTION = 0.1e-3
FIRST_BRACKET = 0.1
BRACKET_LIMIT = 0.4
MAX_TRIM = 15
UNRESOLVED_LIMIT = 0.05


class SimulationError(Exception):
    """ngspice failed or printed something that cannot be read."""


# ---------------------------------------------------------------------------
# trim code
# ---------------------------------------------------------------------------
def applied_trim(code):
    """Offset-binary search code 0..31 to the trim the array applies."""
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} out of range")
    return max(code - 16, -MAX_TRIM)


def enables(trim):
    """Sign and magnitude: ({bit: ER level}, {bit: EI level}, as 0 or 1)."""
    if not -MAX_TRIM <= trim <= MAX_TRIM:
        raise ValueError(f"trim {trim} out of range")
    magnitude = abs(trim)
    bits = {k: (magnitude >> k) & 1 for k in range(4)}
    positive = {k: bits[k] if trim > 0 else 0 for k in range(4)}
    negative = {k: bits[k] if trim < 0 else 0 for k in range(4)}
    return positive, negative


def search(decide, count):
    """Binary search of the controller, most significant bit first.

    decide(codes) returns, for each channel, True when the comparator decides
    Q = 1 at that search code. A trial bit is kept unless the decision is 1,
    so the search ends on the largest code whose decision is Q = 0.
    """
    codes = [0] * count
    for bit in range(4, -1, -1):
        trial = [code | (1 << bit) for code in codes]
        decisions = decide(trial)
        if len(decisions) != count:
            raise SimulationError(f"{len(decisions)} decisions for {count} channels")
        codes = [code if high else candidate
                 for code, candidate, high in zip(codes, trial, decisions)]
    return codes


# ---------------------------------------------------------------------------
# trip point
# ---------------------------------------------------------------------------
def bisect(decide, centres, half_width=FIRST_BRACKET, resolution=RESOLUTION,
           limit=BRACKET_LIMIT):
    """Input difference at which each channel's decision turns to Q = 1.

    decide(differences) returns one decision per channel. The decision must
    be 0 below the trip point and 1 above it. A bracket that turns out not to
    hold the trip point is widened until limit, then the search fails.
    """
    count = len(centres)
    low = [centre - half_width for centre in centres]
    high = [centre + half_width for centre in centres]

    while True:
        width = max(h - l for l, h in zip(low, high))
        start_low, start_high = list(low), list(high)
        while width > resolution:
            middle = [(l + h) / 2 for l, h in zip(low, high)]
            decisions = decide(middle)
            if len(decisions) != count:
                raise SimulationError(f"{len(decisions)} decisions for {count} channels")
            for i, high_decision in enumerate(decisions):
                if high_decision:
                    high[i] = middle[i]
                else:
                    low[i] = middle[i]
            width = max(h - l for l, h in zip(low, high))

        # an end that never moved may not bracket the trip point
        stuck = [i for i in range(count)
                 if low[i] == start_low[i] or high[i] == start_high[i]]
        if not stuck:
            return [(l + h) / 2 for l, h in zip(low, high)]
        checks_low = decide(start_low)
        checks_high = decide(start_high)
        widened = False
        for i in stuck:
            span = start_high[i] - start_low[i]
            if checks_low[i]:
                low[i], high[i] = start_low[i] - 2 * span, start_low[i]
                widened = True
            elif not checks_high[i]:
                low[i], high[i] = start_high[i], start_high[i] + 2 * span
                widened = True
            if abs(low[i]) > limit or abs(high[i]) > limit:
                raise SimulationError(f"channel {i}: no trip point within {limit * 1e3:g} mV")
        if not widened:
            return [(l + h) / 2 for l, h in zip(low, high)]


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def reach(offsets):
    """Offset change from trim 0 to +15 and to -15, both positive when right.

    Positive trims make Q = 1 more likely, so they move the trip point down.
    """
    for trim in (0, MAX_TRIM, -MAX_TRIM):
        if trim not in offsets:
            raise KeyError(f"no offset at trim {trim}")
    return offsets[0] - offsets[MAX_TRIM], offsets[-MAX_TRIM] - offsets[0]


def largest_step(offsets):
    """Largest offset change between adjacent trims that were both measured."""
    steps = [abs(offsets[t + 1] - offsets[t]) for t in offsets if t + 1 in offsets]
    if not steps:
        raise ValueError("no adjacent trims measured")
    return max(steps)


# ---------------------------------------------------------------------------
# simulator
# ---------------------------------------------------------------------------
class Spice:
    """ngspice in pipe mode; each command's output is read up to a marker."""

    MARK = "@@end-of-command"
    FATAL = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|"
                       r"circuit not parsed|no such vector|not available|"
                       r"timestep too small|singular matrix", re.I)

    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("echo loaded")

    def command(self, text):
        self.process.stdin.write(text + "\necho " + self.MARK + "\n")
        self.process.stdin.flush()
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise SimulationError("ngspice stopped: " + "".join(lines[-20:]))
            self.log.write(line)
            if line.strip() == self.MARK:
                break
            lines.append(line)
        bad = [line for line in lines if self.FATAL.search(line)]
        if bad:
            raise SimulationError("".join(bad[:5]).strip())
        return lines

    def values(self, text, names):
        found = {}
        for line in self.command(text):
            match = re.match(r"\s*([\w.()]+)\s*=\s*(\S+)", line)
            if match and match.group(1).lower() in names:
                try:
                    found[match.group(1).lower()] = float(match.group(2))
                except ValueError:
                    raise SimulationError(f"garbled value: {line.strip()}") from None
        missing = [name for name in names if name not in found]
        if missing:
            raise SimulationError(f"no value for {', '.join(missing)}")
        return [found[name] for name in names]

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait(timeout=60)
        self.log.close()


# ---------------------------------------------------------------------------
# bench deck
# ---------------------------------------------------------------------------
# Each decision starts from the precharged operating point, a full clock
# cycle or more after the code and inputs changed, and is read 1.9 ns after
# the rising edge, late enough for a near-balanced latch to resolve.
CLOCK = "pwl(0 0 0.25n 0 0.35n {vdd} 2.25n {vdd} 2.35n 0)"
READ_AT = "2.2n"
STOP = "2.22n"

DECK = """* surslice offset bench
.include {header}
.include {netlist}
.include {root}/spice/surslice_core.spice

* supplies and bias
VDD   VDD   0 {{vdd}}
VSS   VSS   0 0
XBIAS VDD   VSS NB PB NBL surslice_bias

* clock from the pad through 50 ohm
VCK   CKS   0 {clock}
RCK   CKS   CLK 50
XCLK  VDD   VSS CLK CLKC CLKL surslice_clkbuf
CCLKL CLKL  0 10f

* ladder ends
VTOP  TOPS  0 1.05
RTOP  TOPS  VTOP 50
VFL   FLS   0 {floor}
RFL   FLS   VFLOOR 100

* data inputs through 200 ohm, one per comparator
VDHI  DHIS  0 1.0
RDHI  DHIS  DIN_HI 200
VDLO  DLOS  0 0.9
RDLO  DLOS  DIN_LO 200

* input switches
* The core's CAL pin (the half units) has its own source so that the half
* unit can also be measured in data mode.
VCALS CALS  0 0
VCAL  CAL   0 0
XSWHI VDD VSS DIN_HI V75 INP_HI REF_HI CALS surslice_calswitch
XSWLO VDD VSS DIN_LO V25 INP_LO REF_LO CALS surslice_calswitch

* trim enables
{enables}

* core
XCORE VDD VSS VTOP VFLOOR V75 V25 INP_HI REF_HI INP_LO REF_LO CLKC NB Q_HI Q_LO
+ ER_HI3 ER_HI2 ER_HI1 ER_HI0 EI_HI3 EI_HI2 EI_HI1 EI_HI0
+ ER_LO3 ER_LO2 ER_LO1 ER_LO0 EI_LO3 EI_LO2 EI_LO1 EI_LO0 CAL surslice_core

* next stages: output gate and controller pins
XOUT  VDD VSS Q_HI Q_LO DOUT surslice_outgate
CDOUT DOUT  0 20f
CQHI  Q_HI  0 3f
CQLO  Q_LO  0 3f
.end
"""


def enable_sources():
    lines = []
    for channel in CHANNELS:
        for side in ("R", "I"):
            for k in (3, 2, 1, 0):
                node = f"E{side}_{channel.upper()}{k}"
                lines.append(f"V{node:<8} {node:<7} 0 0")
    return "\n".join(lines)


class Bench:
    """The core with its switches, bias and clock, driven from Python."""

    def __init__(self, folder, header, netlist, vdd):
        self.vdd = vdd
        deck = os.path.join(folder, "offset.sp")
        with open(deck, "w") as handle:
            handle.write(DECK.format(header=header, netlist=netlist, root=ROOT,
                                     clock=CLOCK.format(vdd=vdd), floor=FLOOR,
                                     enables=enable_sources()))
        self.spice = Spice(deck, os.path.join(folder, "ngspice.log"))
        self.taps = {}
        self.trims = {}
        self.transients = 0
        self.unresolved = 0

    def set_swing(self, swing):
        self.spice.command(f"alter vtop dc={FLOOR + swing}")
        v75, v25 = self.spice.values("op\nprint v(v75) v(v25)", ["v(v75)", "v(v25)"])
        self.taps = {"hi": v75, "lo": v25}
        for channel, tap in self.taps.items():
            ideal = FLOOR + TAP_RATIOS[channel] * swing
            if abs(tap - ideal) > TAP_TOLERANCE * swing:
                raise SimulationError(f"{channel} tap at {tap:.4f} V, expected {ideal:.4f} V")

    def set_cal(self, switches, half):
        self.spice.command(f"alter vcals dc={self.vdd if switches else 0}\n"
                           f"alter vcal dc={self.vdd if half else 0}")

    def set_trims(self, trims):
        commands = []
        for channel, trim in zip(CHANNELS, trims):
            if self.trims.get(channel) == trim:
                continue
            positive, negative = enables(trim)
            for k in range(4):
                commands.append(f"alter ver_{channel}{k} dc={self.vdd * positive[k]}")
                commands.append(f"alter vei_{channel}{k} dc={self.vdd * negative[k]}")
            self.trims[channel] = trim
        if commands:
            self.spice.command("\n".join(commands))

    def decide(self, differences):
        """Decisions of both comparators with DIN at tap plus difference."""
        commands = [f"alter vd{channel} dc={self.taps[channel] + difference}"
                    for channel, difference in zip(CHANNELS, differences)]
        commands.append(f"tran 20p {STOP}")
        commands.append(f"meas tran qhi find v(q_hi) at={READ_AT}")
        commands.append(f"meas tran qlo find v(q_lo) at={READ_AT}")
        self.transients += 1
        commands.append("destroy all")
        levels = self.spice.values("\n".join(commands), ["qhi", "qlo"])
        for level in levels:
            if not -0.1 * self.vdd < level < 1.1 * self.vdd:
                raise SimulationError(f"output at {level:.3f} V, outside the supply")
            if 0.2 * self.vdd < level < 0.8 * self.vdd:
                self.unresolved += 1
        return [level > self.vdd / 2 for level in levels]

    def offsets(self, trims, centres, half_width):
        self.set_trims(trims)
        return bisect(self.decide, centres, half_width)

    def close(self):
        self.spice.close()


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------
def measure_swing(bench, swing):
    """Offsets in mV per channel: {channel: {trim: mV}}, untrimmed, final."""
    bench.set_swing(swing)
    bench.set_cal(False, False)
    measured = {channel: {} for channel in CHANNELS}

    def record(trims, values):
        for channel, trim, value in zip(CHANNELS, trims, values):
            measured[channel][trim] = value * 1e3

    untrimmed = bench.offsets([0, 0], [0.0, 0.0], FIRST_BRACKET)
    record([0, 0], untrimmed)

    for trim in (1, -1):
        guess = [measured[c][0] * 1e-3 - trim * 5e-3 for c in CHANNELS]
        record([trim, trim], bench.offsets([trim, trim], guess, 8e-3))
    for trim in (MAX_TRIM, -MAX_TRIM):
        guess = [measured[c][0] * 1e-3 - trim * 4e-3 for c in CHANNELS]
        record([trim, trim], bench.offsets([trim, trim], guess, 40e-3))

    # half unit alone, in data mode
    bench.set_cal(False, True)
    shifted = bench.offsets([0, 0], [measured[c][0] * 1e-3 + 2e-3 for c in CHANNELS], 8e-3)
    halves = {c: value * 1e3 - measured[c][0] for c, value in zip(CHANNELS, shifted)}

    # controller search with the inputs shorted to the taps
    bench.set_cal(True, True)
    bench.set_trims([0, 0])

    def decide_codes(codes):
        bench.set_trims([applied_trim(code) for code in codes])
        return bench.decide([0.0, 0.0])

    codes = search(decide_codes, len(CHANNELS))
    finals = [applied_trim(code) for code in codes]

    bench.set_cal(False, False)
    guess = [0.0, 0.0]
    record(finals, bench.offsets(finals, guess, 8e-3))
    for delta in (1, -1):
        trims = [max(-MAX_TRIM, min(MAX_TRIM, t + delta)) for t in finals]
        guess = [measured[c][t] * 1e-3 - delta * 5e-3 for c, t in zip(CHANNELS, finals)]
        record(trims, bench.offsets(trims, guess, 8e-3))
    return measured, dict(zip(CHANNELS, finals)), halves


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"error: bench environment: {error}", file=sys.stderr)
        return 1

    try:
        bench = Bench(folder, header, netlist, vdd)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    results = {}
    try:
        for swing in SWINGS:
            results[swing] = measure_swing(bench, swing)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        bench.close()

    untrimmed, residual, ranges, steps = [], [], [], []
    for swing, (measured, finals, halves) in results.items():
        tag = int(round(swing * 1e3))
        for channel in CHANNELS:
            offsets = measured[channel]
            up, down = reach(offsets)
            step = largest_step(offsets)
            untrimmed.append(abs(offsets[0]))
            residual.append(abs(offsets[finals[channel]]))
            ranges.append(min(up, down))
            steps.append(step)
            report(f"step_{channel}_{tag}_mv", step)
            report(f"range_{channel}_{tag}_mv", min(up, down))
            report(f"code_{channel}_{tag}", finals[channel])
            report(f"offset0_{channel}_{tag}_mv", offsets[0])
            report(f"residual_{channel}_{tag}_mv", offsets[finals[channel]])
            report(f"half_{channel}_{tag}_mv", halves[channel])

    report("untrimmed_mv", max(untrimmed))
    report("residual_mv", max(residual))
    report("trim_range_mv", min(ranges))
    report("trim_step_mv", max(steps))
    report("transients", bench.transients)

    # A decision a few uV from the trip point may still be unresolved at the
    # read time; many of them mean a comparator that does not regenerate.
    report("unresolved", bench.unresolved)
    if bench.unresolved > UNRESOLVED_LIMIT * bench.transients:
        print(f"error: {bench.unresolved} of {bench.transients} decisions unresolved",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
