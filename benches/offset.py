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
SWEEP_RESOLUTION = 0.2e-3
FIRST_BRACKET = 0.1
BRACKET_LIMIT = 0.4
UNRESOLVED_LIMIT = 0.05

CODES = 32
ZERO_CODES = (15, 16)
STEP_GUESS = 4e-3
CAL_GUESS = 0.42
SWEEP_BRACKET = 0.8e-3
NEAR_BRACKET = 1.5e-3
FINAL_BRACKET = 3e-3

SOURCE_OHMS = 200
STIFF_OHMS = 1


class SimulationError(Exception):
    """ngspice failed or printed something that cannot be read."""


# ---------------------------------------------------------------------------
# trim code
# ---------------------------------------------------------------------------
def applied_trim(code):
    """Offset-binary search code 0..31 to the trim it applies in data mode, in steps."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} out of range")
    return code - 15.5


def pin_levels(code):
    """Levels of the array pins for a code: ({k: C_k}, {k: CN_k}), as 0 or 1."""
    if not 0 <= code < CODES:
        raise ValueError(f"code {code} out of range")
    levels = {k: (code >> k) & 1 for k in range(5)}
    return levels, {k: 1 - level for k, level in levels.items()}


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
def zero_trim(offsets):
    """Offset at zero trim, midway between the two codes beside it."""
    for code in ZERO_CODES:
        if code not in offsets:
            raise KeyError(f"no offset at code {code}")
    return sum(offsets[code] for code in ZERO_CODES) / len(ZERO_CODES)


def reach(offsets):
    """Offset change from zero trim to code 31 and to code 0, both positive when right.

    Higher codes make Q = 1 more likely, so they move the trip point down.
    """
    for code in (0, CODES - 1):
        if code not in offsets:
            raise KeyError(f"no offset at code {code}")
    zero = zero_trim(offsets)
    return zero - offsets[CODES - 1], offsets[0] - zero


def steps(offsets):
    """Trip point fall from each measured code to the next one up, {code: mV}."""
    found = {code: offsets[code] - offsets[code + 1] for code in offsets if code + 1 in offsets}
    if not found:
        raise ValueError("no adjacent codes measured")
    return found


def largest_step(offsets):
    """Largest offset change between adjacent codes that were both measured."""
    return max(abs(step) for step in steps(offsets).values())


def mean_step(offsets):
    """Mean trip point fall per code, from code 0 to code 31."""
    up, down = reach(offsets)
    if up + down <= 0:
        raise ValueError("the trim does not move the trip point down as the code rises")
    return (up + down) / (CODES - 1)


def graded_step(offsets):
    """Largest step of one sweep over its mean step."""
    return largest_step(offsets) / mean_step(offsets)


# ---------------------------------------------------------------------------
# trim window
# ---------------------------------------------------------------------------
# A comparator's lower tap is the one at the lower swing (V25 or V75 at
# 250 mV). The window's product divides the largest step at the fast corner
# and the higher tap by the mean step at the slow corner and the lower tap,
# and must stay at or below 1.65 for the reach and the trimmed offset to hold
# together.
LOW_TAP, HIGH_TAP = 250, 500


def tap_spread(sweeps):
    """Mean step at the higher tap over the one at the lower tap, {channel: ratio}.

    sweeps is {(swing_mv, channel): {code: mV}} of one corner.
    """
    return {channel: mean_step(sweeps[HIGH_TAP, channel]) / mean_step(sweeps[LOW_TAP, channel])
            for channel in CHANNELS}


def corner_spread(slow, fast):
    """Mean step at the fast corner over the slow one, {(swing_mv, channel): ratio}."""
    return {key: mean_step(fast[key]) / mean_step(slow[key]) for key in sorted(slow)}


def window_product(slow, fast):
    """Largest step at the fast corner and higher tap over the mean step at the
    slow corner and lower tap, {channel: ratio}."""
    return {channel: largest_step(fast[HIGH_TAP, channel]) / mean_step(slow[LOW_TAP, channel])
            for channel in CHANNELS}


def read_sweeps(path):
    """{(swing_mv, channel): {code: mV}} from an offsets.csv that holds whole sweeps."""
    if not os.path.isfile(path):
        raise SimulationError(f"{path}: no such table")
    sweeps = {}
    with open(path) as handle:
        header = handle.readline().strip()
        if header != "swing_mv,channel,code,offset_mv":
            raise SimulationError(f"{path}: unexpected header '{header}'")
        for number, line in enumerate(handle, start=2):
            fields = line.strip().split(",")
            try:
                swing, channel, code, value = int(fields[0]), fields[1], int(fields[2]), float(fields[3])
            except (ValueError, IndexError):
                raise SimulationError(f"{path}:{number}: garbled row '{line.strip()}'") from None
            if channel not in CHANNELS or len(fields) != 4:
                raise SimulationError(f"{path}:{number}: garbled row '{line.strip()}'")
            sweeps.setdefault((swing, channel), {})[code] = value
    for swing in (LOW_TAP, HIGH_TAP):
        for channel in CHANNELS:
            codes = sorted(sweeps.get((swing, channel), {}))
            if codes != list(range(CODES)):
                raise SimulationError(f"{path}: {channel} at {swing} mV holds no whole sweep")
    return sweeps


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
# cycle or more after the code and inputs changed. The clock is high for
# 1.9 ns, as at 250 Mb/s, and Q is read 0.65 ns after the falling edge, from
# the SR latch that holds what the comparator decided in the high phase.
CLOCK = "pwl(0 0 0.25n 0 0.35n {vdd} 2.25n {vdd} 2.35n 0)"
READ_AT = "3.0n"
STOP = "3.02n"

# Each transient stops once both comparators have regenerated and both
# latches hold the result, every node within a tenth of the supply of its
# rail, and Q is read there. The time steps up to that point are those of the
# whole run, so the decision is the one read at READ_AT would give. A decision
# that has not settled keeps running to STOP. At tt the bench took 211 CPU
# seconds against 355 (253 against 345 at ss), with every trip point the same.
LATCH_NODES = ("xcore.xcmp{channel}_{node}", "xcore.xcmp{channel}.{node}")
SETTLED = 0.1

DECK = """* surslice offset bench
.include {header}
.include {netlist}

* supplies and bias
VDD   VDD   0 {{vdd}}
VSS   VSS   0 0
XBIAS VDD   VSS NB PB NBL NC VFLOOR surslice_bias

* The NC servo's operating point otherwise takes gmin stepping (about 620
* Newton iterations against 34) before every decision, which doubled the
* cost of this bench.
.nodeset v(xbias.sr)=0.13 v(xbias.vb)=0.75 v(xbias.pn)=0.6 v(xbias.gr)=0.8 v(xbias.fx)=0.75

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
* The core's CAL pin (the calibration units) has its own source so that the
* unit can also be measured in data mode.
VCALS CALS  0 0
VCAL  CAL   0 0
XSWHI VDD VSS DIN_HI V75 INP_HI REF_HI CALS CLKC surslice_calswitch @switch_hi@
XSWLO VDD VSS DIN_LO V25 INP_LO REF_LO CALS CLKC surslice_calswitch @switch_lo@

* trim codes
{codes}

* core
XCORE VDD VSS VTOP VFLOOR V75 V25 INP_HI REF_HI INP_LO REF_LO CLKC NC Q_HI Q_LO
+ CODE_HI4 CODE_HI3 CODE_HI2 CODE_HI1 CODE_HI0 CODEN_HI4 CODEN_HI3 CODEN_HI2 CODEN_HI1 CODEN_HI0
+ CODE_LO4 CODE_LO3 CODE_LO2 CODE_LO1 CODE_LO0 CODEN_LO4 CODEN_LO3 CODEN_LO2 CODEN_LO1 CODEN_LO0 CAL surslice_core

* next stages: output gate and controller pins
XOUT  VDD VSS Q_HI Q_LO CLKL DOUT surslice_outgate
CDOUT DOUT  0 20f
CQHI  Q_HI  0 3f
CQLO  Q_LO  0 3f
.end
"""


def switch_parameters(text):
    """Instance parameters of the top level's two input switches, {'hi': ..., 'lo': ...}.

    Each comparator's kick cancellation is sized on its own switch, so every
    bench that wires the switches itself takes the sizes from the top level.
    """
    found = {}
    for channel, tap in (("hi", "V75"), ("lo", "V25")):
        side = channel.upper()
        match = re.search(rf"^XCAL{side} VDD VSS DIN {tap} INP_{side} REF_{side} CAL CLKC "
                          rf"surslice_calswitch((?: \w+=\S+)*)\s*$", text, re.M)
        if not match:
            raise SimulationError(f"no XCAL{side} switch line in the top level")
        found[channel] = match.group(1).strip()
    return found


def top_switches():
    with open(os.path.join(ROOT, "spice", "surslice.spice")) as handle:
        return switch_parameters(handle.read())


SWITCHES = top_switches()
DECK = DECK.replace("@switch_hi@", SWITCHES["hi"]).replace("@switch_lo@", SWITCHES["lo"])


def transient(channels):
    """One decision, with Q of each channel read at READ_AT or where the run stopped."""
    last = "[length(time)-1]"
    stopped = [f"let q{channel} = v(q_{channel}){last}" for channel in channels]
    names = " ".join(f"q{channel}" for channel in channels)
    whole = [f"meas tran q{channel} find v(q_{channel}) at={READ_AT}" for channel in channels]
    return "\n".join([f"tran 20p {STOP}", f"if time{last} lt {READ_AT}", *stopped,
                      f"print {names}", "else", *whole, "end", "destroy all"])


def code_sources():
    lines = []
    for channel in CHANNELS:
        for sense in ("CODE", "CODEN"):
            for k in (4, 3, 2, 1, 0):
                node = f"{sense}_{channel.upper()}{k}"
                lines.append(f"V{node:<10} {node:<10} 0 0")
    return "\n".join(lines)


class Bench:
    """The core with its switches, bias and clock, driven from Python."""

    DECK = DECK

    def __init__(self, folder, header, netlist, vdd):
        self.vdd = vdd
        deck = os.path.join(folder, "offset.sp")
        with open(deck, "w") as handle:
            handle.write(self.DECK.format(header=header, netlist=netlist, root=ROOT,
                                          clock=CLOCK.format(vdd=vdd), floor=FLOOR,
                                          codes=code_sources()))
        self.spice = Spice(deck, os.path.join(folder, "ngspice.log"))
        self.taps = {}
        self.codes = {}
        self.transients = 0
        self.unresolved = 0
        self.watch_latches()

    def watch_latches(self):
        """Stop points for a settled decision of both comparators.

        The extraction and the schematic name the latch nodes differently, so
        the names are tried on an operating point. Where neither is found,
        every transient runs to STOP.
        """
        found = None
        self.spice.command("op")
        for pattern in LATCH_NODES:
            names = {(channel, node): pattern.format(channel=channel, node=node)
                     for channel in CHANNELS for node in ("setn", "rstn")}
            names.update({(channel, "qb"): f"xcore.qb_{channel}" for channel in CHANNELS})
            try:
                self.spice.command("print " + " ".join(f"v({name})" for name in names.values()))
            except SimulationError:
                continue
            found = names
            break
        self.spice.command("destroy all")
        if found is None:
            return

        # one stop point for each pair of decisions
        low, high = SETTLED * self.vdd, (1 - SETTLED) * self.vdd
        stops = []
        for hi_set in (True, False):
            for lo_set in (True, False):
                conditions = []
                for channel, set_high in zip(CHANNELS, (hi_set, lo_set)):
                    asserted, released = ("setn", "rstn") if set_high else ("rstn", "setn")
                    q, qb = f"q_{channel}", found[channel, "qb"]
                    if not set_high:
                        q, qb = qb, q
                    conditions += [f"when v({found[channel, asserted]}) < {low:.4g}",
                                   f"when v({found[channel, released]}) > {high:.4g}",
                                   f"when v({q}) > {high:.4g}", f"when v({qb}) < {low:.4g}"]
                stops.append("stop " + " ".join(conditions))
        self.spice.command("option noinit\n" + "\n".join(stops))

    def set_swing(self, swing, tolerance=TAP_TOLERANCE):
        """Ladder top at the swing; taps further than tolerance of the swing from ideal fail."""
        self.spice.command(f"alter vtop dc={FLOOR + swing}")
        v75, v25 = self.spice.values("op\nprint v(v75) v(v25)", ["v(v75)", "v(v25)"])
        self.taps = {"hi": v75, "lo": v25}
        for channel, tap in self.taps.items():
            ideal = FLOOR + TAP_RATIOS[channel] * swing
            if tolerance is not None and abs(tap - ideal) > tolerance * swing:
                raise SimulationError(f"{channel} tap at {tap:.4f} V, expected {ideal:.4f} V")

    def set_cal(self, switches, unit):
        self.spice.command(f"alter vcals dc={self.vdd if switches else 0}\n"
                           f"alter vcal dc={self.vdd if unit else 0}")

    def set_codes(self, codes):
        commands = []
        for channel, code in zip(CHANNELS, codes):
            if self.codes.get(channel) == code:
                continue
            levels, complements = pin_levels(code)
            for k in range(5):
                commands.append(f"alter vcode_{channel}{k} dc={self.vdd * levels[k]}")
                commands.append(f"alter vcoden_{channel}{k} dc={self.vdd * complements[k]}")
            self.codes[channel] = code
        if commands:
            self.spice.command("\n".join(commands))

    def decide(self, differences):
        """Decisions of both comparators with DIN at tap plus difference."""
        commands = [f"alter vd{channel} dc={self.taps[channel] + difference}"
                    for channel, difference in zip(CHANNELS, differences)]
        commands.append(transient(["hi", "lo"]))
        self.transients += 1
        levels = self.spice.values("\n".join(commands), ["qhi", "qlo"])
        for level in levels:
            if not -0.1 * self.vdd < level < 1.1 * self.vdd:
                raise SimulationError(f"output at {level:.3f} V, outside the supply")
            if 0.2 * self.vdd < level < 0.8 * self.vdd:
                self.unresolved += 1
        return [level > self.vdd / 2 for level in levels]

    def set_source(self, ohms):
        """Resistance of both DIN sources."""
        self.spice.command("\n".join(f"alter rd{channel} = {ohms:g}" for channel in CHANNELS))

    def offsets(self, codes, centres, half_width, resolution=RESOLUTION):
        self.set_codes(codes)
        return bisect(self.decide, centres, half_width, resolution)

    def close(self):
        self.spice.close()


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------
def measure_swing(bench, swing, sweep):
    """Offsets in mV per channel, {channel: {code: mV}}, with the final codes and calibration units.

    With sweep, every code is measured, each from the trip point of the code
    below it less one step, and so is the calibration unit. Without it, only
    the codes beside zero trim and the final code are measured, and the units
    come back empty.
    """
    bench.set_swing(swing)
    bench.set_cal(False, False)
    measured = {channel: {} for channel in CHANNELS}

    def record(codes, values):
        for channel, code, value in zip(CHANNELS, codes, values):
            measured[channel][code] = value * 1e3

    def trip(channel, code):
        return measured[channel][code] * 1e-3

    def measure(code, guesses, half_width, resolution=RESOLUTION):
        if all(code in measured[channel] for channel in CHANNELS):
            return
        record([code] * len(CHANNELS),
               bench.offsets([code] * len(CHANNELS), guesses, half_width, resolution))

    # zero trim
    low, high = ZERO_CODES
    measure(low, [0.0] * len(CHANNELS), FIRST_BRACKET)
    measure(high, [trip(c, low) - STEP_GUESS for c in CHANNELS], NEAR_BRACKET)
    step = {c: trip(c, low) - trip(c, high) for c in CHANNELS}

    # every code and the calibration unit alone, in data mode
    # The sweep resolves 0.2 mV, against steps of 2 to 6 mV, to hold the
    # bench's CPU time; zero trim and the final codes keep 0.1 mV.
    units = {}
    if sweep:
        for code in range(high + 1, CODES):
            measure(code, [trip(c, code - 1) - step[c] for c in CHANNELS], SWEEP_BRACKET,
                    SWEEP_RESOLUTION)
            step = {c: trip(c, code - 1) - trip(c, code) for c in CHANNELS}
        step = {c: trip(c, low) - trip(c, high) for c in CHANNELS}
        for code in range(low - 1, -1, -1):
            measure(code, [trip(c, code + 1) + step[c] for c in CHANNELS], SWEEP_BRACKET,
                    SWEEP_RESOLUTION)
            step = {c: trip(c, code) - trip(c, code + 1) for c in CHANNELS}

        step = {c: trip(c, low) - trip(c, high) for c in CHANNELS}
        bench.set_cal(False, True)
        shifted = bench.offsets([high] * len(CHANNELS),
                                [trip(c, high) + CAL_GUESS * step[c] for c in CHANNELS], SWEEP_BRACKET)
        units = {c: value * 1e3 - measured[c][high] for c, value in zip(CHANNELS, shifted)}

    # controller search with the inputs shorted to the taps
    bench.set_cal(True, True)

    def decide_codes(codes):
        bench.set_codes(codes)
        return bench.decide([0.0] * len(CHANNELS))

    finals = search(decide_codes, len(CHANNELS))

    # final codes in data mode
    bench.set_cal(False, False)
    missing = [c for c, code in zip(CHANNELS, finals) if code not in measured[c]]
    if missing:
        guesses = [0.0] * len(CHANNELS)
        values = bench.offsets(finals, guesses, FINAL_BRACKET)
        for channel, code, value in zip(CHANNELS, finals, values):
            measured[channel].setdefault(code, value * 1e3)
    return measured, dict(zip(CHANNELS, finals)), units


def source_shift(bench, code, trips):
    """Trip point with a stiff DIN source less the one with the 200 ohm source, {channel: mV}.

    trips holds each channel's trip point at code with the 200 ohm source, in
    mV. Calibration never sees DIN's source, so the kick that the source lets
    through shows as this shift in data mode.
    """
    bench.set_cal(False, False)
    bench.set_source(STIFF_OHMS)
    try:
        values = bench.offsets([code] * len(CHANNELS), [trips[c] * 1e-3 for c in CHANNELS],
                               NEAR_BRACKET)
    finally:
        bench.set_source(SOURCE_OHMS)
    return {channel: value * 1e3 - trips[channel] for channel, value in zip(CHANNELS, values)}


def report_decisions(bench):
    """Print the decision counts; exit status 1 where too many stayed unresolved.

    A decision a few uV from the trip point may still be unresolved at the
    read time; many of them mean a comparator that does not regenerate.
    """
    report("transients", bench.transients)
    report("unresolved", bench.unresolved)
    if bench.unresolved > UNRESOLVED_LIMIT * bench.transients:
        print(f"error: {bench.unresolved} of {bench.transients} decisions unresolved",
              file=sys.stderr)
        return 1
    return 0


def environment():
    """Run folder, header, netlist and supply that signoff gives a command bench."""
    try:
        return (os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as error:
        raise SimulationError(f"bench environment: {error}") from None


def main():
    try:
        folder, header, netlist, vdd = environment()
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # A mismatch sample carries a seed. It skips the sweep, because its rows
    # read the residual and the offset before trim, not the steps.
    sweep = not os.environ.get("SIGNOFF_SEED", "")

    try:
        bench = Bench(folder, header, netlist, vdd)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    results, shifts = {}, {}
    try:
        for swing in SWINGS:
            results[swing] = measure_swing(bench, swing, sweep)
            if sweep:
                measured = results[swing][0]
                code = ZERO_CODES[1]
                shifts[swing] = source_shift(bench, code, {c: measured[c][code] for c in CHANNELS})
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        bench.close()

    # every trip point measured, for the design notes
    with open(os.path.join(folder, "offsets.csv"), "w") as handle:
        handle.write("swing_mv,channel,code,offset_mv\n")
        for swing, (measured, _, _) in results.items():
            for channel in CHANNELS:
                for code in sorted(measured[channel]):
                    handle.write(f"{swing * 1e3:.0f},{channel},{code},{measured[channel][code]:.4f}\n")

    untrimmed, residual, ranges, largest, smallest, graded = [], [], [], [], [], []
    for swing, (measured, finals, units) in results.items():
        tag = int(round(swing * 1e3))
        for channel in CHANNELS:
            offsets = measured[channel]
            zero = zero_trim(offsets)
            untrimmed.append(abs(zero))
            residual.append(abs(offsets[finals[channel]]))
            report(f"code_{channel}_{tag}", finals[channel])
            report(f"offset0_{channel}_{tag}_mv", zero)
            report(f"residual_{channel}_{tag}_mv", offsets[finals[channel]])
            if not sweep:
                continue
            up, down = reach(offsets)
            fall = steps(offsets)
            mean = mean_step(offsets)
            ranges.append(min(up, down))
            largest.append(largest_step(offsets))
            smallest.append(min(fall.values()))
            graded.append(largest[-1] / mean)
            report(f"step_{channel}_{tag}_mv", largest[-1])
            report(f"step_min_{channel}_{tag}_mv", smallest[-1])
            report(f"step_mean_{channel}_{tag}_mv", mean)
            report(f"range_{channel}_{tag}_mv", min(up, down))
            report(f"half_{channel}_{tag}_mv", units[channel])
            report(f"half_{channel}_{tag}_steps", units[channel] / mean)
            report(f"source_shift_{channel}_{tag}_mv", shifts[swing][channel])

    report("untrimmed_mv", max(untrimmed))
    report("residual_mv", max(residual))
    if sweep:
        report("trim_range_mv", min(ranges))
        report("trim_step_mv", max(largest))
        report("trim_step_min_mv", min(smallest))
        sweeps = {(int(round(swing * 1e3)), channel): measured[channel]
                  for swing, (measured, _, _) in results.items() for channel in CHANNELS}
        spreads = tap_spread(sweeps)
        for channel in CHANNELS:
            report(f"tap_spread_{channel}", spreads[channel])
        report("tap_spread", max(spreads.values()))
        report("graded_step", max(graded))
        report("source_shift_mv", max(abs(shift) for by_channel in shifts.values()
                                      for shift in by_channel.values()))
    report("swept", int(sweep))
    return report_decisions(bench)


if __name__ == "__main__":
    sys.exit(main())
