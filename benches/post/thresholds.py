#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thresholds.py  comparator thresholds from the probe symbols
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import stream  # noqa: E402
from post import wave  # noqa: E402

FLOOR = 0.8
TAPS = {"hi": 0.75, "lo": 0.25}


def threshold(probes):
    """Input level at which the decision turns from 0 to 1, and how far it is from monotonic.

    probes is a list of (input level, decision). The threshold is the middle of
    the band between the highest level decided 0 and the lowest decided 1; where
    those two overlap, the band width is returned as well, so that the caller can
    take the worse edge.
    """
    zeros = [level for level, decision in probes if not decision]
    ones = [level for level, decision in probes if decision]
    if not zeros or not ones:
        raise wave.WaveError("the decision never changes over the probes")
    low_edge, high_edge = max(zeros), min(ones)
    return (low_edge + high_edge) / 2, low_edge, high_edge


def threshold_error(probes, ideal):
    """Largest distance of the threshold band from the ideal tap, signed."""
    middle, low_edge, high_edge = threshold(probes)
    if low_edge < high_edge:
        return middle - ideal
    worst = max((low_edge, high_edge), key=lambda edge: abs(edge - ideal))
    return worst - ideal


def collect(time, clock, din, decisions, vdd, symbol_time, first_symbol, role):
    """(input, decision) of every probe symbol of one role (1 high, 2 low)."""
    probes = []
    for edge in wave.crossings(time, clock, vdd / 2, rising=True):
        symbol = int(edge // symbol_time) - first_symbol
        if symbol < 0 or symbol % 3 != role:
            continue
        if edge + symbol_time > time[-1]:
            break
        level = wave.value_at(time, din, edge)
        output = wave.value_at(time, decisions, edge + symbol_time - 100e-12)
        if vdd * 0.2 < output < vdd * 0.8:
            raise wave.WaveError(f"decision {output:.3f} V is no logic level at {edge:g} s")
        probes.append((level, output > vdd / 2))
    if len(probes) < stream.PROBE_STEPS:
        raise wave.WaveError(f"{len(probes)} probes found, {stream.PROBE_STEPS} sent")
    return probes


def tap_dip(time, tap, start, stop):
    """Mean of a tap over a window less its lowest value there."""
    inside = [value for t, value in zip(time, tap) if start <= t <= stop]
    if not inside:
        raise wave.WaveError("no tap samples in the probe window")
    return wave.average(time, tap, start, stop) - min(inside)


def main():
    table, time, clock, vdd, swing, symbol_time = wave.stream_run("thresholds.txt")
    din = wave.column(table, "v(din_src)")
    start = stream.PROBE_START * symbol_time

    finishes = wave.crossings(time, wave.column(table, "v(done)"), vdd / 2, rising=True)
    if not finishes or finishes[0] > start - 2 * symbol_time:
        raise wave.WaveError("calibration did not finish before the probes")
    finish = finishes[0]

    worst = {}
    for name, role in (("hi", 1), ("lo", 2)):
        tap = wave.column(table, f"v(xdut.v{int(TAPS[name] * 100)})")
        probes = collect(time, clock, din, wave.column(table, f"v(q_{name})"), vdd,
                         symbol_time, stream.PROBE_START, role)
        ideal = FLOOR + TAPS[name] * swing
        error = threshold_error(probes, ideal)
        middle = threshold(probes)[0]
        null = wave.value_at(time, tap, finish)
        dip = tap_dip(time, tap, start, time[-1])
        wave.report(f"error_{name}_pct", 100 * error / swing)
        wave.report(f"null_shift_{name}_mv", 1e3 * (middle - null))
        wave.report(f"tap_dip_{name}_mv", 1e3 * dip)
        worst[name] = (abs(100 * error / swing), abs(1e3 * (middle - null)), 1e3 * dip)

    wave.report("error_pct", max(value[0] for value in worst.values()))
    wave.report("null_shift_mv", max(value[1] for value in worst.values()))
    wave.report("tap_dip_mv", max(value[2] for value in worst.values()))


if __name__ == "__main__":
    try:
        main()
    except wave.WaveError as error:
        wave.fail(str(error))
