#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tail.py  comparator tail headroom while integrating
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from post import wave  # noqa: E402

SOURCE = "@m.xcmp.xmcs.msky130_fd_pr__nfet_01v8"
SWITCH = "@m.xcmp.xmsw.msky130_fd_pr__nfet_01v8"
CLOCK_FULL = 0.9


def integration_window(time, clock, first, second, vdd):
    """Start and end of the first integration in the record.

    It opens when the comparator clock reaches 90 % of the supply and closes
    when the first of the two integrating nodes falls through half of it.
    """
    rises = wave.crossings(time, clock, CLOCK_FULL * vdd, rising=True)
    if not rises:
        raise wave.WaveError("the comparator clock never rises")
    start = rises[0]
    falls = [t for node in (first, second)
             for t in wave.crossings(time, node, vdd / 2, rising=False) if t > start]
    if not falls:
        raise wave.WaveError("neither integrating node falls after the clock edge")
    return start, min(falls)


def headroom(time, vds, vdsat, start, stop):
    """Smallest V_DS - V_DSAT between start and stop, in volts."""
    inside = [d - s for t, d, s in zip(time, vds, vdsat) if start <= t <= stop]
    if not inside:
        raise wave.WaveError("no sample inside the integration window")
    return min(inside)


def largest(time, values, start, stop):
    inside = [v for t, v in zip(time, values) if start <= t <= stop]
    if not inside:
        raise wave.WaveError("no sample inside the integration window")
    return max(inside)


def main():
    try:
        table = wave.read_table(os.path.join(wave.run_dir(), "tail.txt"))
        time = wave.column(table, "time")
        clock = wave.column(table, "v(clkc)")
        vdd = max(clock)
        if vdd < 1.0:
            raise wave.WaveError(f"clock peaks at {vdd:.3f} V")
        start, stop = integration_window(time, clock, wave.column(table, "v(dinp)"),
                                         wave.column(table, "v(dref)"), vdd)
        room = headroom(time, wave.column(table, SOURCE + "[vds]"),
                        wave.column(table, SOURCE + "[vdsat]"), start, stop)
        drop = largest(time, wave.column(table, SWITCH + "[vds]"), start, stop)
        current = wave.average(time, wave.column(table, SOURCE + "[id]"), start, stop)
    except wave.WaveError as error:
        wave.fail(str(error))
    wave.report("tail_headroom_mv", room * 1e3)
    wave.report("switch_drop_mv", drop * 1e3)
    wave.report("tail_current_ua", current * 1e6)
    wave.report("integration_ns", (stop - start) * 1e9)


if __name__ == "__main__":
    main()
