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

    The input is read at each rising clock edge and the output just before
    the next one, where the decision of that edge is held.
    """
    edges = [edge for edge in clock_edges(time, clock, vdd) if edge > start]
    if len(edges) < count + 1:
        raise wave.WaveError(f"{len(edges)} decisions after {start:g} s, need {count}")
    errors = 0
    run = 0
    previous = None
    for edge in edges[:count]:
        level = symbol_level(wave.value_at(time, din, edge), swing)
        run = run + 1 if level == previous else 1
        previous = level
        if run > LONGEST_RUN:
            raise wave.WaveError(f"input holds level {level} for {run} symbols at {edge:g} s; the stream has ended")
        expected = 0 if level == 1 else 1
        output = wave.value_at(time, dout, edge + symbol_time - 100e-12)
        if vdd * 0.2 < output < vdd * 0.8:
            raise wave.WaveError(f"output {output:.3f} V is no logic level at {edge + symbol_time:g} s")
        errors += int((output > vdd / 2) != expected)
    return errors


def output_delay(time, clock, dout, vdd, edges):
    """Longest time from a rising clock edge to the DOUT change it causes.

    edges are the decisions counted. Where DOUT holds its value through a
    cycle there is nothing to time, so only cycles that change it count.
    """
    both = sorted(wave.crossings(time, dout, vdd / 2, rising=True)
                  + wave.crossings(time, dout, vdd / 2, rising=False))
    all_edges = clock_edges(time, clock, vdd)
    delays = []
    for edge in edges:
        following = bisect.bisect_right(all_edges, edge)
        if following == len(all_edges):
            break
        first = bisect.bisect_right(both, edge)
        if first < len(both) and both[first] <= all_edges[following]:
            delays.append(both[first] - edge)
    if not delays:
        raise wave.WaveError("DOUT never changes over the counted decisions")
    return max(delays)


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

    delay = output_delay(time, clock, wave.column(table, "v(dout)"), vdd, edges[:COUNTED])

    wave.report("errors", errors)
    wave.report("dout_delay_ns", delay * 1e9)
    wave.report("cal_cycles", cycles)
    wave.report("power_mw", power * 1e3)
    wave.report("trim_hi", codes["th"])
    wave.report("trim_lo", codes["tl"])


if __name__ == "__main__":
    try:
        main()
    except wave.WaveError as error:
        wave.fail(str(error))
