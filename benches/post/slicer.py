#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# slicer.py  decision errors, calibration length and power
# ---------------------------------------------------------------------------
import bisect
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from post import wave  # noqa: E402

COUNTED = 128
FLOOR = 0.8
SETTLE_SYMBOLS = 2
LATENCY = 1

# The precoded PRBS9 stream holds one level for 9 symbols at most. A longer
# run among the counted symbols means that the record has outlived the stream.
LONGEST_RUN = 9


def symbol_level(din, swing):
    """Nearest duobinary level (0, 1 or 2) of an input voltage."""
    level = round((din - FLOOR) / (swing / 2))
    if level not in (0, 1, 2) or abs(din - FLOOR - level * swing / 2) > swing / 8:
        raise wave.WaveError(f"input {din:.4f} V is no duobinary level at {swing} V swing")
    return level


def clock_edges(time, clock, vdd):
    return wave.crossings(time, clock, vdd / 2, rising=True)


def count_errors(time, clock, din, dout, vdd, swing, symbol_time, start, count=COUNTED):
    """Errors over count decisions whose clock edge lies after start.

    The input is read at each rising clock edge k. The flip-flop in the output
    gate moves that decision to DOUT at edge k + 1, so DOUT is read just before
    edge k + 2. The lag is fixed, never searched.
    """
    edges = [edge for edge in clock_edges(time, clock, vdd) if edge > start]
    if len(edges) < count + LATENCY + 1:
        raise wave.WaveError(f"{len(edges)} decisions after {start:g} s, need {count + LATENCY + 1}")
    errors = 0
    run = 0
    previous = None
    for index, edge in enumerate(edges[:count]):
        level = symbol_level(wave.value_at(time, din, edge), swing)
        run = run + 1 if level == previous else 1
        previous = level
        if run > LONGEST_RUN:
            raise wave.WaveError(f"input holds level {level} for {run} symbols at {edge:g} s; the stream has ended")
        expected = 0 if level == 1 else 1
        read = edges[index + LATENCY] + symbol_time - 100e-12
        output = wave.value_at(time, dout, read)
        if vdd * 0.2 < output < vdd * 0.8:
            raise wave.WaveError(f"output {output:.3f} V is no logic level at {read:g} s")
        errors += int((output > vdd / 2) != expected)
    return errors


def output_delays(time, clock, output, vdd, start, stop):
    """Shortest and longest time from the latest rising clock edge to each change of output.

    Only changes between start and stop count. A change before the first edge
    of the record has no edge to time it from and fails.
    """
    both = sorted(wave.crossings(time, output, vdd / 2, rising=True)
                  + wave.crossings(time, output, vdd / 2, rising=False))
    all_edges = clock_edges(time, clock, vdd)
    delays = []
    for change in both:
        if not start < change <= stop:
            continue
        latest = bisect.bisect_left(all_edges, change)
        if latest == 0:
            raise wave.WaveError(f"output changes at {change:g} s, before any clock edge")
        delays.append(change - all_edges[latest - 1])
    if not delays:
        raise wave.WaveError("the output never changes over the counted decisions")
    return min(delays), max(delays)


def calibration_cycles(time, clock, reset_n, done, vdd):
    """Rising clock edges from reset release up to and including DONE's rise."""
    releases = wave.crossings(time, reset_n, vdd / 2, rising=True)
    finishes = wave.crossings(time, done, vdd / 2, rising=True)
    if not releases:
        raise wave.WaveError("reset is never released")
    if not finishes:
        raise wave.WaveError("DONE never rises")
    release = releases[0]
    finish = next((t for t in finishes if t > release), None)
    if finish is None:
        raise wave.WaveError("DONE does not rise after reset release")
    return sum(1 for edge in clock_edges(time, clock, vdd) if release < edge <= finish)


def trim_code(bits):
    """Two's complement value of a list of logic levels, most significant first."""
    value = 0
    for bit in bits:
        value = value * 2 + int(bit)
    if bits and bits[0]:
        value -= 1 << len(bits)
    return value


def main():
    table, time, clock, vdd, swing, symbol_time = wave.stream_run("slicer.txt")
    done = wave.column(table, "v(done)")

    cycles = calibration_cycles(time, clock, wave.column(table, "v(rst_n)"), done, vdd)
    finish = wave.crossings(time, done, vdd / 2, rising=True)[-1]
    start = finish + SETTLE_SYMBOLS * symbol_time
    errors = count_errors(time, clock, wave.column(table, "v(din_src)"),
                          wave.column(table, "v(dout)"), vdd, swing, symbol_time, start)

    edges = [edge for edge in clock_edges(time, clock, vdd) if edge > start]
    supply = wave.column(table, "i(vsup)")
    power = -vdd * wave.average(time, supply, edges[0], edges[COUNTED])

    end = time[-1]
    codes = {}
    for name in ("th", "tl"):
        bits = [wave.value_at(time, wave.column(table, f"v({name}{bit})"), end) > vdd / 2
                for bit in (4, 3, 2, 1, 0)]
        codes[name] = trim_code(bits)

    window = (edges[0], edges[COUNTED + LATENCY])
    shortest, longest = output_delays(time, clock, wave.column(table, "v(dout)"), vdd, *window)
    decision_shortest, decision_longest = output_delays(
        time, clock, wave.column(table, "v(xdut.xout.d)"), vdd, *window)

    wave.report("errors", errors)
    wave.report("dout_delay_ns", longest * 1e9)
    wave.report("dout_min_delay_ns", shortest * 1e9)
    wave.report("decision_delay_ns", decision_longest * 1e9)
    wave.report("decision_min_delay_ns", decision_shortest * 1e9)
    wave.report("cal_cycles", cycles)
    wave.report("power_mw", power * 1e3)
    wave.report("trim_hi", codes["th"])
    wave.report("trim_lo", codes["tl"])


if __name__ == "__main__":
    try:
        main()
    except wave.WaveError as error:
        wave.fail(str(error))
