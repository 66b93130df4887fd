#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# peak.py  peak detector step error, droop and overshoot
# ---------------------------------------------------------------------------
"""Stimulus and figures of the peak bench.

    python3 benches/post/peak.py pwl    prints the DIN sources of benches/peak.sp
    python3 benches/post/peak.py        reads peak.txt in the run folder

The deck holds two copies of the detector. The first sees the step where the
window after it holds the fewest top symbols of the pattern, the second where
it holds the median count.
"""

import os
import statistics
import sys

BENCHES = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, BENCHES)

from post import wave  # noqa: E402
from stream import precode, prbs9  # noqa: E402

SYMBOL = 4e-9
EDGE = 1e-9
FLOOR = 0.8
TOP = 2

# stimulus layout, in symbols
LEAD = 5
DROOP = 32
SETTLE = 50
WINDOW = 25
AFTER = 35
SWING_BEFORE = 0.25
SWING_AFTER = 0.5
PATTERN = 1022
DC_POINT = 0.05
CHARGE_ID = "@m.xp.xmch.msky130_fd_pr__pfet_01v8_lvt[id]"
BLEED_ID = "@m.xp.xmbl.msky130_fd_pr__nfet_01v8[id]"


# ===========================================================================
# Stimulus
# ===========================================================================
def fewest_tops(levels, window, first, last):
    """First start in [first, last] whose window holds the fewest top symbols."""
    if first > last or last + window > len(levels):
        raise ValueError("window range lies outside the pattern")
    best, best_count = None, None
    for start in range(first, last + 1):
        count = sum(1 for level in levels[start:start + window] if level == TOP)
        if best_count is None or count < best_count:
            best, best_count = start, count
    return best, best_count


def median_tops(levels, window, first, last):
    """First start in [first, last] whose window holds the median count of top symbols.

    The median is taken over every start in the range, the lower one of an
    even count.
    """
    if first > last or last + window > len(levels):
        raise ValueError("window range lies outside the pattern")
    counts = [sum(1 for level in levels[start:start + window] if level == TOP)
              for start in range(first, last + 1)]
    middle = statistics.median_low(counts)
    return first + counts.index(middle), middle


def droop_levels(count):
    """A run of middle and low symbols, taken from the PRBS bits."""
    return prbs9(count, seed=0x0F5)


def step_stimulus(place=fewest_tops):
    """Symbols as (level, swing), and the top count of the window after the step.

    A lead-in of top symbols fixes the DC point at the 250 mV peak, a run of
    DROOP symbols without a top measures the droop, and SETTLE pattern symbols
    at 250 mV lead to the step, placed by place() on the next WINDOW symbols.
    """
    levels = precode(prbs9(PATTERN))
    step, tops = place(levels, WINDOW, SETTLE, len(levels) - AFTER)
    symbols = [(TOP, SWING_BEFORE)] * LEAD
    symbols += [(level, SWING_BEFORE) for level in droop_levels(DROOP)]
    symbols += [(level, SWING_BEFORE) for level in levels[step - SETTLE:step]]
    symbols += [(level, SWING_AFTER) for level in levels[step:step + AFTER]]
    return symbols, tops


def step_time():
    return (LEAD + DROOP + SETTLE) * SYMBOL


def droop_window():
    return LEAD * SYMBOL, (LEAD + DROOP) * SYMBOL


def pwl_points(symbols):
    """Breakpoints of a source whose transitions start at symbol edges."""
    values = [FLOOR + level * swing / 2 for level, swing in symbols]
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            points.append((index * SYMBOL, values[index - 1]))
            points.append((index * SYMBOL + EDGE, values[index]))
    points.append((len(values) * SYMBOL, values[-1]))
    return points


def pwl_text(name, node, points):
    lines = [f"{name} {node} 0 pwl("]
    for time, value in points:
        lines.append(f"+ {time * 1e9:.3f}n {value:.4f}")
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# ===========================================================================
# Figures
# ===========================================================================
def peak_figures(time, vpk, source, floor):
    """error_pct, droop_pct and overshoot_mv of one run.

    The input peak and the span come from the ideal DIN source, so a drop
    across the 200 ohm source resistor counts as detector error.
    """
    start, stop = droop_window()
    lead_peak = max(v for t, v in zip(time, source) if t <= start)
    if abs(vpk[0] - lead_peak) > DC_POINT:
        raise wave.WaveError(f"VPK starts at {vpk[0]:.4f} V against a {lead_peak:.4f} V peak: no DC point")
    droop = wave.value_at(time, vpk, start) - wave.value_at(time, vpk, stop)
    droop_pct = 100 * droop / (lead_peak - floor)

    step = step_time()
    after = [(t, v, s) for t, v, s in zip(time, vpk, source) if t >= step]
    if not after or after[-1][0] < step + WINDOW * SYMBOL:
        raise wave.WaveError(f"record ends before {(step + WINDOW * SYMBOL) * 1e9:.0f} ns")
    peak = max(s for _, _, s in after)
    if peak - lead_peak < 0.5 * (SWING_AFTER - SWING_BEFORE):
        raise wave.WaveError("the input swing does not step up")
    span = peak - floor
    settled = wave.value_at(time, vpk, step + WINDOW * SYMBOL)
    error_pct = 100 * abs(settled - peak) / span
    overshoot_mv = 1000 * (max(v for _, v, _ in after) - peak)
    return error_pct, droop_pct, overshoot_mv


def rest_figures(time, vpk, vx, source):
    """VPK less the input peak and VX at the end of the lead-in, lowest VX in the window."""
    start = droop_window()[0]
    lead_peak = max(v for t, v in zip(time, source) if t <= start)
    rest_error = wave.value_at(time, vpk, start) - lead_peak
    step = step_time()
    window = [v for t, v in zip(time, vx) if step <= t <= step + WINDOW * SYMBOL]
    if not window:
        raise wave.WaveError("no VX samples after the step")
    return rest_error, wave.value_at(time, vx, start), min(window)


def hold_currents(time, charge_id, bleed_id):
    """Charge device leakage into VPK and bleed out of it, averaged over the second half of the droop.

    Both are in amperes. ngspice gives a PMOS drain current as positive when it
    flows from source to drain, so the charge device's leakage into the hold
    node is its drain current as printed. The first half of the droop window is
    left out because DIN's edges still settle there.
    """
    start, stop = droop_window()
    middle = 0.5 * (start + stop)
    leakage = wave.average(time, charge_id, middle, stop)
    bleed = wave.average(time, bleed_id, middle, stop)
    if bleed <= 0:
        raise wave.WaveError(f"the bleed carries {bleed:.3g} A: no sink on VPK")
    return leakage, bleed


def main():
    if sys.argv[1:] == ["pwl"]:
        symbols, _ = step_stimulus()
        sys.stdout.write(pwl_text("VDIN", "DSRC", pwl_points(symbols)))
        symbols, _ = step_stimulus(median_tops)
        sys.stdout.write(pwl_text("VDINM", "DSRCM", pwl_points(symbols)))
        return
    if sys.argv[1:]:
        wave.fail(f"unknown argument {' '.join(sys.argv[1:])}")

    try:
        table = wave.read_table(os.path.join(wave.run_dir(), "peak.txt"))
        time = wave.column(table, "time")
        floor = wave.value_at(time, wave.column(table, "v(fsrc)"), 0.0)
        vpk, source = wave.column(table, "v(vpk)"), wave.column(table, "v(dsrc)")
        error_pct, droop_pct, overshoot_mv = peak_figures(time, vpk, source, floor)
        rest_error, vx_rest, vx_low = rest_figures(time, vpk, wave.column(table, "v(xp.vx)"), source)
        error_median_pct, _, overshoot_median_mv = peak_figures(
            time, wave.column(table, "v(vpkm)"), wave.column(table, "v(dsrcm)"), floor)
        leakage, bleed = hold_currents(time, wave.column(table, CHARGE_ID), wave.column(table, BLEED_ID))
    except wave.WaveError as error:
        wave.fail(str(error))
    _, tops = step_stimulus()
    _, tops_median = step_stimulus(median_tops)
    wave.report("error_pct", error_pct)
    wave.report("droop_pct", droop_pct)
    wave.report("overshoot_mv", overshoot_mv)
    wave.report("top_symbols", tops)
    wave.report("error_median_pct", error_median_pct)
    wave.report("overshoot_median_mv", overshoot_median_mv)
    wave.report("top_symbols_median", tops_median)
    wave.report("rest_error_mv", 1000 * rest_error)
    wave.report("vx_v", vx_rest)
    wave.report("vx_low_v", vx_low)
    wave.report("hold_leakage_na", 1e9 * leakage)
    wave.report("bleed_na", 1e9 * bleed)


if __name__ == "__main__":
    main()
