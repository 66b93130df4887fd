#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# peak.py  peak detector step, droop and rest in a running stream
# ---------------------------------------------------------------------------
"""Stimulus and figures of the peak bench.

    python3 benches/post/peak.py pwl > benches/peak.inc
    python3 benches/post/peak.py        reads peak.txt in the run folder

Every copy of the front end starts from a DC point at the 250 mV peak and runs
the precoded PRBS7 pattern at 250 mV swing. Two droop copies then see a top
symbol and 32 symbols without a top: one a single top, one symbol after the
pattern's longest run of tops, the other that run's last top itself. The
droop figure is the larger of the two. Each step copy sees the swing double at its own start of the
pattern while the pattern runs on, and is judged from 100 ns after the step
to the end of the record.
"""

import os
import sys

BENCHES = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, BENCHES)

from post import wave  # noqa: E402
from stream import precode, prbs7, prbs9  # noqa: E402

SYMBOL = 4e-9
EDGE = 1e-9
CLOCK = 2.5e-9
FLOOR = 0.8
TOP = 2

# stimulus layout, in symbols
LEAD = 5
RUN = 100
DROOP = 32
WINDOW = 25
AFTER = 50
PERIOD = 254
SWING_BEFORE = 0.25
SWING_AFTER = 0.5
DC_POINT = 0.05

CHARGE_ID = "@m.xd.xp.xmch.msky130_fd_pr__pfet_01v8_lvt[id]"
BLEED_ID = "@m.xd.xp.xmbl.msky130_fd_pr__nfet_01v8[id]"


# ===========================================================================
# Stimulus
# ===========================================================================
def pattern():
    """One period of the precoded PRBS7 levels; the precoder inverts after 127 bits."""
    return precode(prbs7(PERIOD))


def window(levels, start, length=WINDOW):
    return [levels[(start + index) % len(levels)] for index in range(length)]


def top_count(levels, start):
    return window(levels, start).count(TOP)


def first_top(levels, start):
    """Symbols from the step to the window's first top, or None without one."""
    symbols = window(levels, start)
    return symbols.index(TOP) if TOP in symbols else None


def opening_run(levels, start):
    """Top symbols in a row from the step on."""
    count = 0
    for level in window(levels, start):
        if level != TOP:
            break
        count += 1
    return count


def step_starts(levels):
    """Pattern starts of the step copies, each the first that meets its rule.

    The rules are the most and the fewest top symbols in the window after
    the step, the latest first top, and the longest run of tops opening it.
    """
    starts = range(len(levels))
    with_top = [start for start in starts if first_top(levels, start) is not None]
    if not with_top:
        raise ValueError("no window of the pattern holds a top symbol")
    chosen = [
        max(starts, key=lambda start: (top_count(levels, start), -start)),
        min(with_top, key=lambda start: (top_count(levels, start), start)),
        max(with_top, key=lambda start: (first_top(levels, start), -start)),
        max(starts, key=lambda start: (opening_run(levels, start), -start)),
    ]
    return list(dict.fromkeys(chosen))


def step_symbols(levels, start):
    """(level, swing) of a step copy: lead, RUN symbols at 250 mV, AFTER at 500 mV."""
    before = window(levels, start - RUN, RUN)
    after = window(levels, start, AFTER)
    return ([(TOP, SWING_BEFORE)] * LEAD + [(level, SWING_BEFORE) for level in before]
            + [(level, SWING_AFTER) for level in after])


def droop_levels(count):
    """A run of middle and floor symbols, taken from the PRBS9 bits."""
    return prbs9(count, seed=0x0F5)


def longest_run_end(levels):
    """Index of the last top of the pattern's longest run of tops, the first such run on a tie."""
    best, end = 0, None
    for index in range(len(levels)):
        if levels[index] == TOP and levels[(index + 1) % len(levels)] != TOP:
            run = 1
            while run < len(levels) and levels[(index - run) % len(levels)] == TOP:
                run += 1
            if run > best:
                best, end = run, index
    if end is None:
        raise ValueError("the pattern holds no top symbol")
    return end


def droop_start(levels):
    """Start of the single-top droop copy's RUN symbols, which end one symbol after the longest run of tops.

    VPK then stands at its highest in the stream when the single top comes.
    """
    return (longest_run_end(levels) + 2 - RUN) % len(levels)


def run_droop_start(levels):
    """Start of the run droop copy's RUN symbols, which end one symbol before the longest run's last top.

    That last top is then the copy's top symbol, and the 32 symbols without a
    top follow the run directly.
    """
    return (longest_run_end(levels) - RUN) % len(levels)


def droop_symbols(levels, start):
    """(level, swing) of a droop copy: lead, RUN symbols from start, one top, DROOP without one, then the pattern."""
    before = window(levels, start, RUN)
    after = window(levels, start + RUN, AFTER - 1 - DROOP)
    levels_after = [TOP] + droop_levels(DROOP) + after
    return [(TOP, SWING_BEFORE)] * LEAD + [(level, SWING_BEFORE) for level in before + levels_after]


def droop_copies():
    """(instance, DIN source node, pattern start) of each droop copy, as benches/peak.sp names them.

    xd sees a single top one symbol after the longest run of tops, xr the last
    top of that run itself.
    """
    levels = pattern()
    return [("xd", "dsrcd", droop_start(levels)), ("xr", "dsrcr", run_droop_start(levels))]


def step_copies():
    """(instance, DIN source node, pattern start) of each step copy, as benches/peak.sp names them."""
    return [(f"xs{index}", f"dsrc{index}", start) for index, start in enumerate(step_starts(pattern()), 1)]


def event_time():
    """Start of the step, and of the droop copy's single top."""
    return (LEAD + RUN) * SYMBOL


def record_end():
    return (LEAD + RUN + AFTER) * SYMBOL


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


def include_text():
    levels = pattern()
    lines = ["* peak.inc  DIN sources of the peak bench",
             "* Generated by benches/post/peak.py pwl; do not edit."]
    text = "\n".join(lines) + "\n"
    for name, node, start in droop_copies():
        text += f"* droop copy {name[1:]}: pattern start {start}\n"
        text += pwl_text(f"VDIN{name[1:].upper()}", node.upper(), pwl_points(droop_symbols(levels, start)))
    for name, node, start in step_copies():
        text += f"* step copy {name[2:]}: pattern start {start}, tops in the window {top_count(levels, start)}\n"
        text += pwl_text(f"VDIN{name[2:]}", node.upper(), pwl_points(step_symbols(levels, start)))
    return text


# ===========================================================================
# Figures
# ===========================================================================
def check_dc_point(time, vpk, source):
    lead_peak = max(value for moment, value in zip(time, source) if moment <= LEAD * SYMBOL)
    if abs(vpk[0] - lead_peak) > DC_POINT:
        raise wave.WaveError(f"VPK starts at {vpk[0]:.4f} V against a {lead_peak:.4f} V peak: no DC point")
    return lead_peak


def step_error(time, vpk, source, floor):
    """Largest |VPK less the new peak| from 100 ns after the step to the end, % of span, and the overshoot in V."""
    check_dc_point(time, vpk, source)
    step = event_time()
    judged = step + WINDOW * SYMBOL
    if time[-1] < record_end() - SYMBOL:
        raise wave.WaveError(f"record ends at {time[-1] * 1e9:.0f} ns, before {record_end() * 1e9:.0f} ns")
    before = max(value for moment, value in zip(time, source) if moment < step)
    peak = max(value for moment, value in zip(time, source) if moment >= step)
    if peak - before < 0.5 * (SWING_AFTER - SWING_BEFORE):
        raise wave.WaveError("the input swing does not step up")
    span = peak - floor
    error = max(abs(value - peak) for moment, value in zip(time, vpk) if moment >= judged)
    error = max(error, abs(wave.value_at(time, vpk, judged) - peak))
    overshoot = max(value for moment, value in zip(time, vpk) if moment >= step) - peak
    return 100 * error / span, overshoot


def droop(time, vpk, source, floor):
    """VPK at the single top's clock edge less its lowest at the next DROOP edges, % of span."""
    lead_peak = check_dc_point(time, vpk, source)
    edges = [event_time() + CLOCK + index * SYMBOL for index in range(DROOP + 1)]
    if time[-1] < edges[-1]:
        raise wave.WaveError(f"record ends before the droop's last clock edge at {edges[-1] * 1e9:.1f} ns")
    if wave.value_at(time, source, edges[0]) < lead_peak - 0.01 * SWING_BEFORE:
        raise wave.WaveError("DIN is not at the top at the droop copy's top symbol")
    held = wave.value_at(time, vpk, edges[0])
    lowest = min(wave.value_at(time, vpk, edge) for edge in edges[1:])
    return 100 * (held - lowest) / (lead_peak - floor)


def rest_figures(time, vpk, vx, source):
    """VPK less the input peak and VX at the end of the lead."""
    end = LEAD * SYMBOL
    lead_peak = check_dc_point(time, vpk, source)
    return wave.value_at(time, vpk, end) - lead_peak, wave.value_at(time, vx, end)


def hold_currents(time, charge_id, bleed_id):
    """Charge device leakage into VPK and bleed out of it, averaged over the droop's second half.

    Both are in amperes. ngspice gives a PMOS drain current as positive when it
    flows from source to drain, so the charge device's leakage into the hold
    node is its drain current as printed. The first half of the droop is left
    out because the top symbol's charge still settles there.
    """
    start = event_time() + SYMBOL
    stop = start + DROOP * SYMBOL
    middle = 0.5 * (start + stop)
    leakage = wave.average(time, charge_id, middle, stop)
    bleed = wave.average(time, bleed_id, middle, stop)
    if bleed <= 0:
        raise wave.WaveError(f"the bleed carries {bleed:.3g} A: no sink on VPK")
    return leakage, bleed


def lowest_vx(time, vx):
    """Lowest VX in the window after the step."""
    step = event_time()
    values = [value for moment, value in zip(time, vx) if step <= moment <= step + WINDOW * SYMBOL]
    if not values:
        raise wave.WaveError("no VX samples after the step")
    return min(values)


def step_errors(table, time, floor):
    """{pattern start: (error %, overshoot V)} of every step copy in a table."""
    return {start: step_error(time, wave.column(table, f"v({name}.vpk)"), wave.column(table, f"v({node})"), floor)
            for name, node, start in step_copies()}


def droop_figures(table, time, floor):
    """{instance: droop %} of every droop copy in a table."""
    return {name: droop(time, wave.column(table, f"v({name}.vpk)"), wave.column(table, f"v({node})"), floor)
            for name, node, _ in droop_copies()}


def worst(errors):
    """(start, error %, overshoot V) of the largest error, from {start: (error %, overshoot V)}."""
    if not errors:
        raise wave.WaveError("no step copy")
    start = max(errors, key=lambda key: (errors[key][0], -key))
    return start, errors[start][0], max(overshoot for _, overshoot in errors.values())


def main():
    if sys.argv[1:] == ["pwl"]:
        sys.stdout.write(include_text())
        return
    if sys.argv[1:]:
        wave.fail(f"unknown argument {' '.join(sys.argv[1:])}")

    try:
        table = wave.read_table(os.path.join(wave.run_dir(), "peak.txt"))
        time = wave.column(table, "time")
        floor = wave.value_at(time, wave.column(table, "v(fsrc)"), 0.0)
        errors = step_errors(table, time, floor)
        vx_low = min(lowest_vx(time, wave.column(table, f"v({name}.xp.vx)")) for name, _, _ in step_copies())
        droops = droop_figures(table, time, floor)
        vpk, source = wave.column(table, "v(xd.vpk)"), wave.column(table, "v(dsrcd)")
        rest_error, vx_rest = rest_figures(time, vpk, wave.column(table, "v(xd.xp.vx)"), source)
        leakage, bleed = hold_currents(time, wave.column(table, CHARGE_ID), wave.column(table, BLEED_ID))
    except wave.WaveError as error:
        wave.fail(str(error))
    start, error_pct, overshoot = worst(errors)
    wave.report("error_pct", error_pct)
    wave.report("worst_start", start)
    wave.report("overshoot_mv", 1000 * overshoot)
    wave.report("droop_pct", max(droops.values()))
    wave.report("droop_single_pct", droops["xd"])
    wave.report("droop_run_pct", droops["xr"])
    wave.report("rest_error_mv", 1000 * rest_error)
    wave.report("vx_v", vx_rest)
    wave.report("vx_low_v", vx_low)
    wave.report("hold_leakage_na", 1e9 * leakage)
    wave.report("bleed_na", 1e9 * bleed)


if __name__ == "__main__":
    main()
