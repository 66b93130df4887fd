#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# model.py  model parameters from block runs, model against transistors
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset  # noqa: E402
import stream  # noqa: E402
from post import thresholds, wave  # noqa: E402
from post.wave import report  # noqa: E402

FLOOR = 0.8
RATE = 250e6
TRANSITION = 1e-9
CHANNELS = ("hi", "lo")
DESIGN_RATIOS = {"hi": 0.75, "lo": 0.25}
ROLES = {"hi": 1, "lo": 2}
THRESHOLD_SWING = 0.25
PRBS_SWINGS = (0.25, 0.5)
PRBS_LENGTH = 32767
RELEASE_SYMBOLS = 125
COMPARED_CORNER = "tt"
SETTLE_SYMBOLS = 16
OVERDRIVE_LARGE = 50e-3
OVERDRIVE_SMALL = 1e-3
MODEL_SOURCES = ["rtl/surslice_cal.sv", "model/surslice_model.sv", "model/surslice_model_tb.sv"]
MODEL_TOP = "surslice_model_tb"


LOAD_FAILURE = re.compile(r"failed to load|cannot open|could not find", re.I)


class BenchError(Exception):
    """A block run, the model run or one of their records failed."""


# ---------------------------------------------------------------------------
# waveform figures
# ---------------------------------------------------------------------------
def window(time, values, start, stop):
    """(time, value) pairs with start <= time <= stop."""
    inside = [(t, v) for t, v in zip(time, values) if start <= t <= stop]
    if len(inside) < 2:
        raise BenchError(f"fewer than two samples between {start:g} and {stop:g} s")
    return inside


def largest_slope(time, values, start, stop, span=0.5e-9):
    """Largest rise of values over span inside the window, in V/s."""
    inside = window(time, values, start, stop)
    best = None
    for t, v in inside:
        if t + span > stop:
            break
        slope = (wave.value_at(time, values, t + span) - v) / span
        best = slope if best is None else max(best, slope)
    if best is None:
        raise BenchError("the window is shorter than the slope span")
    return best


def settling_time_constant(time, values, start, stop):
    """Time constant of a rise that runs from values at start towards its value at stop.

    It is the time to 63.2 % of the rise, which is exact for a first-order
    approach and is where the record's own target lies one time constant away.
    """
    first = wave.value_at(time, values, start)
    final = wave.value_at(time, values, stop)
    if final - first <= 0:
        raise BenchError(f"no rise between {start:g} and {stop:g} s")
    level = first + (1 - math.exp(-1)) * (final - first)
    inside = window(time, values, start, stop)
    found = wave.crossings([t for t, _ in inside], [v for _, v in inside], level, rising=True)
    if not found:
        raise BenchError("the rise never reaches 63 % of its final value")
    return found[0] - start


def fall_rate(time, values, start, stop):
    """Mean fall of values over the window, in V/s (positive for a fall)."""
    return (wave.value_at(time, values, start) - wave.value_at(time, values, stop)) / (stop - start)


def mean_difference(time, first, second, start, stop):
    """Time average of first less second over the window."""
    difference = [a - b for a, b in zip(first, second)]
    return wave.average(time, difference, start, stop)


# ---------------------------------------------------------------------------
# detector and ladder run
# ---------------------------------------------------------------------------
# The analog path of the slicer without its controller, with codes at zero
# trim, run through the slicer's own sequence: DIN starts at the floor, CAL
# stays high for 400 ns (reset and calibration), and the thresholds
# testbench's probe groups follow in data mode. The held peak depends on that
# history, because once VPK lies above the top plus the detector's offset it
# falls only at the droop rate, and the comparators' kick reaches DIN only in
# data mode. DIN then takes one top at 500 mV followed by middle levels (the
# charge and the settling after it), a PRBS at 500 mV (the taps' own
# settling), and 32 symbols at the floor (the droop).
PATH_SEGMENTS = (("floor", 2), ("prbs_250", 98), ("probes_250", 3 * stream.PROBE_STEPS),
                 ("step", 1), ("middle_500", 10), ("prbs_500", 64), ("droop", 32))
CALIBRATION_SEGMENTS = ("floor", "prbs_250")
SETTLED_SYMBOLS = 60

PATH_DECK = """* surslice model bench, analog path
.include {header}
.include {netlist}
.include {root}/spice/surslice.spice

.param tsym={tsym} vfloor_in={floor}
VSUP    vdd     0   {{vdd}}
VDIN    din_src 0   pwl({din})
RDIN    din_src din 200
RFLOOR  vfl_src vfloor 100
VFLOOR  vfl_src 0   {{vfloor_in}}
VCLK    clk_src 0   pulse(0 {{vdd}} {{(tsym+1n)/2-50p}} 100p 100p {{tsym/2-100p}} {{tsym}})
RCLK    clk_src clk 50
VCAL    cal     0   pwl(0 {{vdd}} {release} {{vdd}} {release_end} 0)
{codes}
XDUT vdd 0 din vfloor clk dout clkl cal q_hi q_lo
+ code_hi4 code_hi3 code_hi2 code_hi1 code_hi0 coden_hi4 coden_hi3 coden_hi2 coden_hi1 coden_hi0
+ code_lo4 code_lo3 code_lo2 code_lo1 code_lo0 coden_lo4 coden_lo3 coden_lo2 coden_lo1 coden_lo0 surslice
CDOUT dout 0 20f

* numerical settings of the thresholds testbench, whose run this one stands beside
.options reltol=1e-3 klu
.tran 20p {stop} 0 1n

.control
set wr_singlescale
set wr_vecnames
save v(din) v(xdut.vpk) v(xdut.vtop) v(xdut.v75) v(xdut.v25)
run
wrdata path.txt v(din) v(xdut.vpk) v(xdut.vtop) v(xdut.v75) v(xdut.v25)
.endc
.end
"""


def segment_times(segments, symbol_time):
    """{name: (start, stop)} in seconds for consecutive segments of whole symbols."""
    times, symbol = {}, 0
    for name, count in segments:
        if count <= 0:
            raise ValueError(f"segment {name} has {count} symbols")
        times[name] = (symbol * symbol_time, (symbol + count) * symbol_time)
        symbol += count
    return times


def path_levels():
    """DIN in volts for every symbol of the path run."""
    bits = stream.prbs9(250)
    groups = stream.probe_shares(stream.precode(stream.prbs9(stream.PROBE_START)))
    shares = {"prbs_250": [level / 2 for level in stream.precode(bits[:150])],
              "probes_250": groups[stream.PROBE_START:],
              "prbs_500": [level / 2 for level in stream.precode(bits[150:])]}
    levels = []
    for name, count in PATH_SEGMENTS:
        if name in ("floor", "droop"):
            levels += [FLOOR] * count
        elif name == "step":
            levels += [FLOOR + 0.5] * count
        elif name == "middle_500":
            levels += [FLOOR + 0.25] * count
        else:
            swing = 0.5 if name.endswith("500") else 0.25
            levels += [FLOOR + share * swing for share in shares[name][:count]]
    return levels


def pwl_text(levels, symbol_time, transition=TRANSITION):
    """PWL points of a symbol stream whose transitions start at symbol edges."""
    points = []
    for index, previous, value in stream.pwl_points(levels):
        when = index * symbol_time + (transition if previous else 0)
        points.append(f"{when:.4e} {value:.5f}")
    return " ".join(points)


def code_text(code=16):
    lines = []
    levels, complements = offset.pin_levels(code)
    for channel in CHANNELS:
        for k in (4, 3, 2, 1, 0):
            lines.append(f"VC{channel}{k} code_{channel}{k} 0 {{{levels[k]}*vdd}}")
            lines.append(f"VN{channel}{k} coden_{channel}{k} 0 {{{complements[k]}*vdd}}")
    return "\n".join(lines)


def path_parameters(table, symbol_time):
    """Detector, buffer and tap settling parameters from the path run's table."""
    time = wave.column(table, "time")
    vpk = wave.column(table, "v(xdut.vpk)")
    vtop = wave.column(table, "v(xdut.vtop)")
    times = segment_times(PATH_SEGMENTS, symbol_time)
    settled = {name: (times[name][1] - SETTLED_SYMBOLS * symbol_time, times[name][1])
               for name in ("probes_250", "prbs_500")}
    parameters = {}

    for name, swing in (("probes_250", 0.25), ("prbs_500", 0.5)):
        parameters[f"PEAK_OFFSET_{int(swing * 1e3)}_MV"] = 1e3 * (
            wave.average(time, vpk, *settled[name]) - (FLOOR + swing))

    start, stop = times["step"]
    parameters["PEAK_CHARGE_V_PER_NS"] = 1e-9 * largest_slope(time, vpk, start, stop)
    parameters["PEAK_SETTLE_NS"] = 1e9 * settling_time_constant(time, vpk, stop,
                                                                 times["middle_500"][1])

    start, stop = times["droop"]
    parameters["PEAK_DROOP_MV_PER_US"] = 1e-3 * fall_rate(time, vpk, start + 4 * symbol_time, stop)
    parameters["BUFFER_OFFSET_MV"] = 1e3 * mean_difference(time, vtop, vpk, *settled["probes_250"])

    # taps: the settling after the step
    v75 = wave.column(table, "v(xdut.v75)")
    parameters["TAP_NS"] = 1e9 * settling_time_constant(time, v75, times["step"][0],
                                                         times["prbs_500"][1])
    return parameters


def run_path(folder, header, netlist):
    symbol_time = 1 / RATE
    levels = path_levels()
    stop = (len(levels) + 1) * symbol_time
    deck = os.path.join(folder, "path.sp")
    with open(deck, "w") as handle:
        release = segment_times(PATH_SEGMENTS, symbol_time)[CALIBRATION_SEGMENTS[-1]][1]
        handle.write(PATH_DECK.format(header=header, netlist=netlist, root=ROOT,
                                      tsym=symbol_time, floor=FLOOR,
                                      din=pwl_text(levels, symbol_time), codes=code_text(),
                                      release=f"{release:.4e}",
                                      release_end=f"{release + 100e-12:.4e}",
                                      stop=f"{stop:.4e}"))
    ngspice(deck, folder, "path.log")
    return wave.read_table(os.path.join(folder, "path.txt")), symbol_time


# ---------------------------------------------------------------------------
# comparator runs
# ---------------------------------------------------------------------------
def path_shift(final, trip, step, unit, above_without_unit):
    """Tap path shift from the calibration search's final code.

    In calibration mode the input is the tap plus the shift P, and the
    decision is 1 when P lies above the trip point, which the calibration unit
    raises by unit. The search ends on the largest code whose decision is 0,
    so P lies between the unit-in trip points of the code above and the final
    code. The decision at the final code with the unit out splits that band at
    its unit-out trip point. The middle of what is left is returned; at either
    end of the range the open side is taken one step wide.
    """
    def point(code):
        return trip - (code - 15.5) * step

    high = point(final) + unit if final > 0 else point(1) + unit + step
    low = point(final + 1) + unit if final < 31 else point(31) + unit - step
    split = point(final)
    if above_without_unit:
        low = max(low, split)
    else:
        high = min(high, split)
    if high <= low:
        raise BenchError(f"no tap path shift fits code {final}: {low * 1e3:.3f} to {high * 1e3:.3f} mV")
    return (low + high) / 2


# In the slicer both comparators and the detector hang on one DIN node behind
# the 200 ohm source, so each comparator's kick reaches the other's input. The
# shared deck feeds both input switches from the DIN_HI source, and each trip
# point is found with the other comparator deciding as it does at that level.
class SharedBench(offset.Bench):
    """The offset bench's deck with one DIN node for both comparators."""

    DECK = offset.DECK.replace("VDLO  DLOS  0 0.9\nRDLO  DLOS  DIN_LO 200\n", "").replace(
        "XSWLO VDD VSS DIN_LO V25", "XSWLO VDD VSS DIN_HI V25")

    def decide_one(self, channel, difference):
        self.spice.command(f"alter vdhi dc={self.taps[channel] + difference}")
        levels = self.spice.values(offset.transient([channel]), [f"q{channel}"])
        self.transients += 1
        if 0.2 * self.vdd < levels[0] < 0.8 * self.vdd:
            self.unresolved += 1
        return levels[0] > self.vdd / 2

    def trip(self, channel, code, guess, half_width=3e-3):
        self.set_codes([code, code])
        return offset.bisect(lambda values: [self.decide_one(channel, values[0])], [guess],
                             half_width)[0]


def shared_shifts(folder, header, netlist, vdd, trips):
    """Trip point at search code 16 on one DIN node less that on separate inputs."""
    if "DIN_LO" in SharedBench.DECK.split("XSWLO", 1)[1].split("\n", 1)[0]:
        raise BenchError("the offset deck no longer has the expected DIN_LO source")
    shared = os.path.join(folder, "shared")
    os.makedirs(shared, exist_ok=True)
    bench = SharedBench(shared, header, netlist, vdd)
    try:
        bench.set_swing(THRESHOLD_SWING, tolerance=None)
        bench.set_cal(False, False)
        return {channel: bench.trip(channel, 16, trips[channel][16]) - trips[channel][16]
                for channel in CHANNELS}
    finally:
        bench.close()


def comparator_parameters(bench):
    """Trip point, step, calibration unit, tap path shift and ladder ratio of each comparator."""
    # The ratio is a figure here, so a tap far from its design value is measured, not refused.
    bench.set_swing(THRESHOLD_SWING, tolerance=None)
    ratios = {c: (bench.taps[c] - FLOOR) / THRESHOLD_SWING for c in CHANNELS}

    bench.set_cal(False, False)
    trips = {}
    for code, guesses, width in ((15, [0.0, 0.0], offset.FIRST_BRACKET), (16, None, 1.5e-3)):
        if guesses is None:
            guesses = [trips[c][15] - offset.STEP_GUESS for c in CHANNELS]
        for channel, value in zip(CHANNELS, bench.offsets([code, code], guesses, width)):
            trips.setdefault(channel, {})[code] = value
    for code in (0, 31):
        guesses = [trips[c][15] + (15 - code) * offset.STEP_GUESS for c in CHANNELS]
        for channel, value in zip(CHANNELS, bench.offsets([code, code], guesses, 40e-3)):
            trips[channel][code] = value

    bench.set_cal(False, True)
    guesses = [trips[c][16] + 1e-3 for c in CHANNELS]
    with_unit = dict(zip(CHANNELS, bench.offsets([16, 16], guesses, 3e-3)))

    bench.set_cal(True, True)

    def decide_codes(codes):
        bench.set_codes(codes)
        return bench.decide([0.0, 0.0])

    finals = dict(zip(CHANNELS, offset.search(decide_codes, len(CHANNELS))))
    bench.set_cal(True, False)
    bench.set_codes([finals[c] for c in CHANNELS])
    above = dict(zip(CHANNELS, bench.decide([0.0, 0.0])))

    parameters = {}
    for channel in CHANNELS:
        name = channel.upper()
        trip = (trips[channel][15] + trips[channel][16]) / 2
        step = (trips[channel][0] - trips[channel][31]) / 31
        unit = with_unit[channel] - trips[channel][16]
        if step <= 0 or unit <= 0:
            raise BenchError(f"{channel}: step {step * 1e3:.3f} mV, unit {unit * 1e3:.3f} mV")
        parameters[f"TRIP_{name}_MV"] = 1e3 * trip
        parameters[f"STEP_{name}_MV"] = 1e3 * step
        parameters[f"CAL_UNIT_{name}_MV"] = 1e3 * unit
        parameters[f"PATH_{name}_MV"] = 1e3 * path_shift(finals[channel], trip, step, unit,
                                                       above[channel])
    return parameters, ratios, finals, trips


# The delay deck is the offset bench's own with two clock cycles: the first
# decides against the input of the second, so that Q must change after the
# second rising edge.
DELAY_CLOCK = "pulse(0 {vdd} 0.25n 100p 100p 1.9n 4n)"
DELAY_STOP = "7.0n"
DELAY_EDGE = 4.3e-9


def zero_trim_sources(vdd):
    """Code pins at search code 16 for both comparators."""
    levels, complements = offset.pin_levels(16)
    lines = []
    for channel in CHANNELS:
        for k in (4, 3, 2, 1, 0):
            lines.append(f"VCODE_{channel}{k} CODE_{channel.upper()}{k} 0 {vdd * levels[k]}")
            lines.append(f"VCODEN_{channel}{k} CODEN_{channel.upper()}{k} 0 {vdd * complements[k]}")
    return "\n".join(lines)


def delay_deck(header, netlist, vdd):
    text = offset.DECK.format(header=header, netlist=netlist, root=ROOT,
                              clock=DELAY_CLOCK.format(vdd=vdd), floor=offset.FLOOR,
                              codes=zero_trim_sources(vdd))
    source = "VDHI  DHIS  0 1.0"
    if source not in text:
        raise BenchError("the offset deck no longer has the expected DIN_HI source")
    return text.replace(source, "VDHI  DHIS  0 pwl(0 {first} 4n {first} 4.1n {second})")


def measure_delay(folder, header, netlist, vdd, tap, trip):
    """Clock edge to Q_HI at a large and a small overdrive, in seconds."""
    delays = []
    for overdrive in (OVERDRIVE_LARGE, OVERDRIVE_SMALL):
        deck = os.path.join(folder, f"delay_{int(overdrive * 1e3)}mv.sp")
        with open(deck, "w") as handle:
            text = delay_deck(header, netlist, vdd)
            text = text.replace("{first}", f"{tap + trip - OVERDRIVE_LARGE:.6f}")
            text = text.replace("{second}", f"{tap + trip + overdrive:.6f}")
            text = text.replace(".end\n", f".tran 20p {DELAY_STOP} 0 20p\n.control\nrun\n"
                                f"meas tran tq when v(q_hi)={vdd / 2} td={DELAY_EDGE - 0.1e-9:.3e} rise=1\n"
                                ".endc\n.end\n")
            handle.write(text)
        output = ngspice(deck, folder, os.path.basename(deck)[:-3] + ".log")
        found = re.findall(r"^\s*tq\s*=\s*(\S+)", output, re.M)
        if len(found) != 1:
            raise BenchError(f"Q_HI does not rise after the second edge at {overdrive * 1e3:g} mV")
        delays.append(float(found[0]) - DELAY_EDGE)
    return delays


# The kick deck is the offset bench's own, with the ladder top held at 250 mV
# of swing, codes at zero trim, and the comparators clocked at 250 Mb/s on a
# PRBS at both inputs. Each tap's shift from its unclocked operating point is
# averaged once the taps have settled (about 85 ns).
KICK_SYMBOLS = 75
KICK_WINDOW = (200e-9, 300e-9)


def kick_deck(header, netlist, vdd):
    text = offset.DECK.format(header=header, netlist=netlist, root=ROOT,
                              clock=f"pulse(0 {vdd} 2n 100p 100p 1.9n 4n)", floor=offset.FLOOR,
                              codes=zero_trim_sources(vdd))
    levels = [FLOOR + THRESHOLD_SWING * level / 2
              for level in stream.precode(stream.prbs9(KICK_SYMBOLS))]
    din = pwl_text(levels, 1 / RATE)
    for source in ("VDHI  DHIS  0 1.0", "VDLO  DLOS  0 0.9", "VTOP  TOPS  0 1.05"):
        if source not in text:
            raise BenchError(f"the offset deck no longer has the source {source.split()[0]}")
    text = text.replace("VDHI  DHIS  0 1.0", f"VDHI  DHIS  0 pwl({din})")
    text = text.replace("VDLO  DLOS  0 0.9", f"VDLO  DLOS  0 pwl({din})")
    text = text.replace("VTOP  TOPS  0 1.05", f"VTOP  TOPS  0 {FLOOR + THRESHOLD_SWING}")
    start, stop = KICK_WINDOW
    return text.replace(".end\n", f"""
.options reltol=1e-3 klu
.control
op
print v(v75) v(v25)
tran 20p {stop:.4e} 0 1n
meas tran clocked75 avg v(v75) from={start:.4e} to={stop:.4e}
meas tran clocked25 avg v(v25) from={start:.4e} to={stop:.4e}
.endc
.end
""")


def tap_kicks(output):
    """Clocked tap less unclocked tap, {channel: volts}, from the kick deck's output."""
    found = {}
    for name in ("v(v75)", "v(v25)", "clocked75", "clocked25"):
        values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", output, re.M)
        if len(values) != 1:
            raise BenchError(f"the kick run printed {len(values)} values of {name}")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"garbled value of {name}: {values[0]}") from None
    return {"hi": found["clocked75"] - found["v(v75)"], "lo": found["clocked25"] - found["v(v25)"]}


def measure_kicks(folder, header, netlist, vdd):
    deck = os.path.join(folder, "kick.sp")
    with open(deck, "w") as handle:
        handle.write(kick_deck(header, netlist, vdd))
    return tap_kicks(ngspice(deck, folder, "kick.log"))


# ---------------------------------------------------------------------------
# transistor thresholds
# ---------------------------------------------------------------------------
def thresholds_deck(header, netlist):
    """The thresholds bench's deck on this bench's cells, at 250 mV swing.

    Its project includes are written in place, with $ROOT resolved inside
    them too, because ngspice leaves $ROOT in an included file as it stands.
    """
    with open(os.path.join(ROOT, "benches", "thresholds.sp")) as handle:
        text = handle.read()
    core = ".include $ROOT/spice/surslice_core.spice\n"
    if core not in text or ".param swing=0.25 rate=250e6" not in text:
        raise BenchError("the thresholds deck no longer has the expected core include and swing")
    title, rest = text.split("\n", 1)
    lines = []
    for line in rest.replace(core, "").splitlines():
        if line.startswith(".include $ROOT/"):
            with open(os.path.join(ROOT, line.split("$ROOT/", 1)[1].strip())) as handle:
                line = handle.read().rstrip("\n")
        lines.append(line.replace("$ROOT", ROOT))
    return "\n".join([title, f".include {header}", f".include {netlist}", *lines]) + "\n"


def transistor_thresholds(folder, header, netlist):
    """Input level at which each comparator's decision turns to 1, in volts."""
    deck = os.path.join(folder, "thresholds.sp")
    with open(deck, "w") as handle:
        handle.write(thresholds_deck(header, netlist))
    ngspice(deck, folder, "thresholds.log")
    table = wave.read_table(os.path.join(folder, "thresholds.txt"))
    time = wave.column(table, "time")
    clock = wave.column(table, "v(clk_src)")
    vdd = max(clock)
    symbol_time = 1e-9 / wave.column(table, "v(prm_rate)")[0]
    din = wave.column(table, "v(din_src)")
    finishes = wave.crossings(time, wave.column(table, "v(done)"), vdd / 2, rising=True)
    if not finishes or finishes[0] > (stream.PROBE_START - 2) * symbol_time:
        raise BenchError("calibration did not finish before the probes")
    found = {}
    for channel in CHANNELS:
        probes = thresholds.collect(time, clock, din, wave.column(table, f"v(q_{channel})"), vdd,
                                    symbol_time, stream.PROBE_START, ROLES[channel])
        found[channel] = thresholds.threshold(probes)[0]
    return found


# ---------------------------------------------------------------------------
# model runs
# ---------------------------------------------------------------------------
EDGE = re.compile(r"^edge (\d+) din (\S+) hi ([01xz]) lo ([01xz]) dout ([01xz]) done ([01xz])$")
CODES = re.compile(r"^codes hi (\d+) lo (\d+) done_cycle (\d+)$")


def parse_model_output(text):
    """Edge records and closing codes of one model run.

    Returns ([(edge, din, hi, lo, dout, done)], {hi, lo, done_cycle}). An
    unknown output, a missing edge, a line that cannot be read or a missing
    end is an error.
    """
    edges, codes, ended = [], None, False
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        if line.startswith("error"):
            raise BenchError(f"model: {line}")
        if ended:
            raise BenchError(f"model line {number} after the end: {line}")
        match = EDGE.match(line)
        if match:
            index = int(match.group(1))
            if index != len(edges):
                raise BenchError(f"model line {number}: edge {index}, expected {len(edges)}")
            bits = match.group(3, 4, 5, 6)
            if any(bit not in "01" for bit in bits):
                raise BenchError(f"model line {number}: unknown output in {line}")
            edges.append((index, float(match.group(2)), *(bit == "1" for bit in bits)))
            continue
        match = CODES.match(line)
        if match:
            codes = dict(zip(("hi", "lo", "done_cycle"), (int(v) for v in match.groups())))
            continue
        if line == "end":
            ended = True
            continue
        if line.startswith(("VCD", "$finish", "model/", "tb:")) or "$finish" in line:
            continue
        raise BenchError(f"model line {number} cannot be read: {line}")
    if not ended or codes is None:
        raise BenchError("the model run stopped before its closing lines")
    if not edges:
        raise BenchError("the model run printed no edges")
    return edges, codes


def model_threshold(edges, channel, first=stream.PROBE_START):
    """Threshold of one comparator from the model's probe symbols, in volts."""
    probes = [(din, hi if channel == "hi" else lo)
              for index, din, hi, lo, _, _ in edges
              if index >= first and (index - first) % 3 == ROLES[channel]]
    if len(probes) < stream.PROBE_STEPS:
        raise BenchError(f"{len(probes)} model probes of {channel}, {stream.PROBE_STEPS} sent")
    return thresholds.threshold(probes)[0]


LATENCY = 1


def count_errors(edges, levels, start):
    """Decision errors of DOUT against the bits the levels carry, from edge start on.

    DOUT is read before the next edge and carries the decision of the edge
    before, so the line of edge k is held against level k - 1.
    """
    if start >= len(edges):
        raise BenchError(f"no edges after {start}")
    if start < LATENCY:
        raise BenchError(f"edge {start} has no decision before it")
    errors = 0
    for index, _, _, _, dout, _ in edges[start:]:
        if index - LATENCY >= len(levels):
            raise BenchError(f"edge {index} has no symbol")
        errors += dout != bool(stream.decode(levels[index - LATENCY]))
    return errors


def compile_model(folder, parameters):
    for name in ("iverilog", "vvp"):
        if not shutil.which(name):
            raise BenchError(f"{name} is not installed")
    image = os.path.join(folder, "model.vvp")
    command = ["iverilog", "-g2012", "-s", MODEL_TOP, "-o", image]
    for name, value in sorted(parameters.items()):
        command.append(f"-P{MODEL_TOP}.{name}={value:.6g}")
    command += [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()[:2000]}")
    return image


def run_model(folder, image, name, shares, swing):
    path = os.path.join(folder, f"{name}.stream")
    with open(path, "w") as handle:
        handle.write("".join(f"{share:.5f}\n" for share in shares))
    result = subprocess.run(["vvp", "-n", image, f"+stream={path}", f"+swing={swing}",
                             f"+rate={RATE:g}", f"+release={RELEASE_SYMBOLS}"],
                            capture_output=True, text=True, timeout=1800)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited {result.returncode} on {name}")
    return parse_model_output(result.stdout)


# ---------------------------------------------------------------------------
# run
# ---------------------------------------------------------------------------
def ngspice(deck, folder, log):
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            timeout=3600)
    output = result.stdout + result.stderr
    with open(os.path.join(folder, log), "w") as handle:
        handle.write(output)
    bad = [line for line in output.splitlines()
           if offset.Spice.FATAL.search(line) or LOAD_FAILURE.search(line)]
    if result.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {os.path.basename(deck)}: {' '.join(bad[:3])}")
    return output


def main():
    folder, header, netlist, vdd = offset.environment()

    bench = offset.Bench(folder, header, netlist, vdd)
    try:
        parameters, ratios, finals, trips = comparator_parameters(bench)
    finally:
        bench.close()
    # The shared node moves the data-mode trip point only. The model compares
    # PATH with the same trip point in calibration, so PATH moves with it.
    for channel, shift in shared_shifts(folder, header, netlist, vdd, trips).items():
        parameters[f"TRIP_{channel.upper()}_MV"] += 1e3 * shift
        parameters[f"PATH_{channel.upper()}_MV"] += 1e3 * shift
        report(f"shared_shift_{channel}_mv", 1e3 * shift)
    # The delay deck has separate inputs, so it takes the trip point measured there.
    delay_large, delay_small = measure_delay(
        folder, header, netlist, vdd, FLOOR + ratios["hi"] * THRESHOLD_SWING, trips["hi"][16])
    if delay_small < delay_large:
        raise BenchError(f"Q_HI came sooner at {OVERDRIVE_SMALL * 1e3:g} mV than at "
                         f"{OVERDRIVE_LARGE * 1e3:g} mV of overdrive")
    parameters["DELAY_NS"] = 1e9 * delay_large
    parameters["OVERDRIVE_MV"] = 1e3 * OVERDRIVE_LARGE
    parameters["REGEN_NS"] = 1e9 * (delay_small - delay_large) / math.log(
        OVERDRIVE_LARGE / OVERDRIVE_SMALL)

    for channel, kick in measure_kicks(folder, header, netlist, vdd).items():
        parameters[f"TAP_KICK_{channel.upper()}_MV"] = 1e3 * kick

    table, symbol_time = run_path(folder, header, netlist)
    parameters.update(path_parameters(table, symbol_time))

    for name, value in sorted(parameters.items()):
        report(name.lower(), value)
    for channel in CHANNELS:
        report(f"tap_ratio_{channel}", ratios[channel])
        report(f"block_code_{channel}", finals[channel])

    image = compile_model(folder, parameters)
    levels = stream.precode(stream.prbs9(stream.SYMBOLS))
    edges, codes = run_model(folder, image, "probe", stream.probe_shares(levels), THRESHOLD_SWING)
    modelled = {channel: model_threshold(edges, channel) for channel in CHANNELS}
    for channel in CHANNELS:
        report(f"model_threshold_{channel}_mv", 1e3 * modelled[channel])
        report(f"model_code_{channel}", codes[channel])

    # The specification compares the model with the transistors at the typical
    # corner, and the whole-slicer run that this takes is the bench's largest,
    # so CI makes it there alone; make model asks for it at the other corners.
    if os.environ.get("SIGNOFF_CORNER") == COMPARED_CORNER or compare_requested():
        measured = transistor_thresholds(folder, header, netlist)
        for channel in CHANNELS:
            report(f"threshold_{channel}_mv", 1e3 * measured[channel])
        report("threshold_error_mv",
               1e3 * max(abs(modelled[channel] - measured[channel]) for channel in CHANNELS))

    # long pattern
    total = 0
    for swing in PRBS_SWINGS:
        count = RELEASE_SYMBOLS + 64 + SETTLE_SYMBOLS + PRBS_LENGTH
        levels = stream.precode(stream.prbs15(count))
        edges, codes = run_model(folder, image, f"prbs15_{int(swing * 1e3)}",
                                 [level / 2 for level in levels], swing)
        start = RELEASE_SYMBOLS + codes["done_cycle"] + SETTLE_SYMBOLS
        if len(edges) - start < PRBS_LENGTH:
            raise BenchError(f"{len(edges) - start} symbols after calibration, {PRBS_LENGTH} needed")
        found = count_errors(edges[:start + PRBS_LENGTH], levels, start)
        report(f"prbs15_errors_{int(swing * 1e3)}", found)
        total += found
    report("prbs15_errors", total)
    return 0


def compare_requested():
    """True where the run's parameter compare is set and not zero."""
    text = os.environ.get("SIGNOFF_COMPARE", "")
    if not text:
        return False
    try:
        return float(text) != 0
    except ValueError:
        raise BenchError(f"compare parameter '{text}' is not a number") from None


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, offset.SimulationError, wave.WaveError, ValueError, OSError,
            subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
