#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# swing_fall.py  tap recovery after the swing falls
# ---------------------------------------------------------------------------
import os
import sys

BENCHES = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, BENCHES)

from post import wave  # noqa: E402

SWING_AFTER = 0.25
TAP_RATIOS = (0.75, 0.25)
THRESHOLD_PCT = 5.0
SETTLED_WINDOW = 1e-6


class NotRecovered(wave.WaveError):
    """A tap is still outside its window at the end of the record."""


def fall_time(time, marker):
    """Instant at which the fall marker rises through half its step."""
    edges = wave.crossings(time, marker, 0.5, rising=True)
    if len(edges) != 1:
        raise wave.WaveError(f"the fall marker rises {len(edges)} times, expected once")
    return edges[0]


def last_outside(time, values, low, high, start):
    """Last instant after start at which values lie outside [low, high].

    Returns start if they never do. Fails if they are still outside at the end
    of the record, because the recovery then lies beyond it.
    """
    if values[-1] < low or values[-1] > high:
        raise NotRecovered("still outside the window at the end of the record")
    last = start
    for t, value in zip(time, values):
        if t >= start and (value < low or value > high):
            last = t
    return last


def recovery(time, v75, v25, floor, fall, swing=SWING_AFTER):
    """Seconds after the fall until both taps stay within 5 % of span of their ideal values,
    and until V75 stays below the top level and V25 below the middle level."""
    window = THRESHOLD_PCT / 100 * swing
    settled = fall
    for values, ratio in zip((v75, v25), TAP_RATIOS):
        ideal = floor + ratio * swing
        settled = max(settled, last_outside(time, values, ideal - window, ideal + window, fall))
    return settled - fall, open_time(time, v75, v25, floor, fall, swing)


def open_time(time, v75, v25, floor, fall, swing=SWING_AFTER):
    """Seconds after the fall until V75 stays below the top level and V25 below the middle level."""
    open_at = max(last_outside(time, v75, float("-inf"), floor + swing, fall),
                  last_outside(time, v25, float("-inf"), floor + swing / 2, fall))
    return open_at - fall


def settled_error(time, v75, v25, floor, swing=SWING_AFTER, window=SETTLED_WINDOW):
    """Tap error of larger size, averaged over the last window of the record, in % of span."""
    stop = time[-1]
    errors = []
    for values, ratio in zip((v75, v25), TAP_RATIOS):
        mean = wave.average(time, values, stop - window, stop)
        errors.append(100 * (mean - floor - ratio * swing) / swing)
    return max(errors, key=abs)


def main():
    if sys.argv[1:]:
        wave.fail(f"unknown argument {' '.join(sys.argv[1:])}")
    try:
        table = wave.read_table(os.path.join(wave.run_dir(), "swing_fall.txt"))
        time = wave.column(table, "time")
        floor = wave.value_at(time, wave.column(table, "v(fsrc)"), 0.0)
        fall = fall_time(time, wave.column(table, "v(fall)"))
        v75, v25 = wave.column(table, "v(v75)"), wave.column(table, "v(v25)")
        settled = settled_error(time, v75, v25, floor)
        vtop_fall = wave.value_at(time, wave.column(table, "v(vtop)"), fall)
    except wave.WaveError as error:
        wave.fail(str(error))
    recovery_time = opened = None
    try:
        recovery_time, opened = recovery(time, v75, v25, floor, fall)
    except NotRecovered:
        try:
            opened = open_time(time, v75, v25, floor, fall)
        except NotRecovered:
            pass
    except wave.WaveError as error:
        wave.fail(str(error))
    wave.report("vtop_at_fall_v", vtop_fall)
    wave.report("settled_error_pct", settled)
    wave.report("recovered", int(recovery_time is not None))
    wave.report("opened", int(opened is not None))
    if recovery_time is not None:
        wave.report("recovery_us", recovery_time * 1e6)
    if opened is not None:
        wave.report("open_us", opened * 1e6)


if __name__ == "__main__":
    main()
