#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# startup.py  settling of the NB and NC references
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from post import wave  # noqa: E402

BAND = 0.05
FINAL_WINDOW = 1e-6
SMALLEST = 1e-6


def settle_time(time, current, band=BAND, window=FINAL_WINDOW, smallest=SMALLEST):
    """Time from the record's start after which current stays within band of its final value.

    The final value is the average over the last window of the record, which
    must be steady there and at least smallest amperes (a bias that never
    started fails rather than settling at zero).
    """
    if len(time) < 2 or time[-1] - time[0] <= window:
        raise wave.WaveError("record shorter than the final window")
    final = wave.average(time, current, time[-1] - window, time[-1])
    if abs(final) < smallest:
        raise wave.WaveError(f"final current {final:.3g} A: the bias did not start")
    tail = [value for t, value in zip(time, current) if t >= time[-1] - window]
    if max(abs(value - final) for value in tail) > band * abs(final) / 2:
        raise wave.WaveError("current still moving at the end of the record")

    limit = band * abs(final)
    last = None
    for k, value in enumerate(current):
        if abs(value - final) > limit:
            last = k
    if last is None:
        return time[0]
    if last + 1 >= len(time):
        raise wave.WaveError("current leaves the band at the end of the record")

    before, after = current[last] - final, current[last + 1] - final
    edge = limit if before > 0 else -limit
    share = (edge - before) / (after - before)
    return time[last] + share * (time[last + 1] - time[last])


def main():
    try:
        table = wave.read_table(os.path.join(wave.run_dir(), "startup.txt"))
        time = wave.column(table, "time")
        settles, finals = [], []
        for name in ("i(vmon)", "i(vmnc)"):
            current = wave.column(table, name)
            try:
                settles.append(settle_time(time, current))
            except wave.WaveError as error:
                raise wave.WaveError(f"{name}: {error}") from None
            finals.append(wave.average(time, current, time[-1] - FINAL_WINDOW, time[-1]))
    except wave.WaveError as error:
        wave.fail(str(error))
    wave.report("settle_us", (max(settles) - time[0]) * 1e6)
    wave.report("reference_ua", abs(finals[0]) * 1e6)
    wave.report("nc_ua", abs(finals[1]) * 1e6)


if __name__ == "__main__":
    main()
