# ---------------------------------------------------------------------------
# wave.py  waveform table reader and figure printer
# ---------------------------------------------------------------------------
"""Read tables written by ngspice's wrdata with wr_vecnames and wr_singlescale."""

import math
import os
import sys


class WaveError(Exception):
    """A table is missing, empty or garbled."""


def read_table(path):
    """Return {name: [values]} from a wrdata file; the first column is the scale."""
    if not os.path.isfile(path):
        raise WaveError(f"{path}: no such table")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise WaveError(f"{path}: no data rows")

    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: value is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def column(table, name):
    """One column by its vector name, case-insensitive."""
    for key, values in table.items():
        if key.lower() == name.lower():
            return values
    raise WaveError(f"no column {name}; have {', '.join(table)}")


def run_dir():
    """The bench's run folder, where the deck wrote its tables."""
    return os.environ.get("SIGNOFF_DIR", ".")


def report(name, value):
    print(f"{name} = {value:.6g}")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def crossings(time, values, level, rising=True):
    """Times at which values cross level in one direction, linearly interpolated."""
    if len(time) != len(values):
        raise WaveError("time and values differ in length")
    found = []
    for index in range(1, len(time)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


def value_at(time, values, when):
    """values linearly interpolated at one instant inside the record."""
    if not time or when < time[0] or when > time[-1]:
        raise WaveError(f"{when:g} s lies outside the record")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    if span <= 0:
        return values[low]
    return values[low] + (when - time[low]) / span * (values[high] - values[low])


def average(time, values, start, stop):
    """Time average of values between start and stop (trapezoids)."""
    if not time or start < time[0] or stop > time[-1] or stop <= start:
        raise WaveError(f"window {start:g} to {stop:g} s lies outside the record")
    area = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        left, right = max(t0, start), min(t1, stop)
        if right <= left:
            continue
        slope = (values[index] - values[index - 1]) / (t1 - t0)
        value_left = values[index - 1] + slope * (left - t0)
        value_right = values[index - 1] + slope * (right - t0)
        area += 0.5 * (value_left + value_right) * (right - left)
    return area / (stop - start)


def stream_run(name):
    """Time, pad clock, supply, swing and symbol time of a whole-circuit run's table."""
    table = read_table(os.path.join(run_dir(), name))
    clock = column(table, "v(clk_src)")
    swing = column(table, "v(prm_swing)")[0]
    symbol_time = 1e-9 / column(table, "v(prm_rate)")[0]
    return table, column(table, "time"), clock, max(clock), swing, symbol_time
