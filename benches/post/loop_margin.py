#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# loop_margin.py  phase margin from loop-gain tables
# ---------------------------------------------------------------------------
"""Phase margin of every loop_<case>.txt table in the run folder.

Each table holds frequency, tr and ti, the real and imaginary parts of the
loop gain T. points.txt lists each case's DC input and fed-back node.
"""

import glob
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from post import wave  # noqa: E402

REGULATION = 0.1


def unwrapped_phase(real, imag):
    """Phase in degrees, unwrapped from the first point."""
    phase = []
    for a, b in zip(real, imag):
        angle = math.degrees(math.atan2(b, a))
        if phase:
            while angle - phase[-1] > 180:
                angle -= 360
            while angle - phase[-1] < -180:
                angle += 360
        phase.append(angle)
    return phase


def crossover(frequency, real, imag):
    """(unity-gain frequency, phase margin in degrees) of T = real + j imag.

    The crossover is the first fall of |T| through 1, interpolated on log
    scales. With negative feedback the phase at the lowest frequency lies
    between 0 (flat gain) and -90 degrees (an integrator); a start beyond
    -135 or +45 degrees means a sign error in the bench.
    """
    if not len(frequency) == len(real) == len(imag) or len(frequency) < 2:
        raise wave.WaveError("a loop table needs two points or more")
    if frequency[0] <= 0 or any(b <= a for a, b in zip(frequency, frequency[1:])):
        raise wave.WaveError("frequencies must be positive and rising")
    magnitude = [math.hypot(a, b) for a, b in zip(real, imag)]
    if min(magnitude) == 0:
        raise wave.WaveError("the loop gain is zero at some frequency")
    phase = unwrapped_phase(real, imag)
    if not -135 <= phase[0] <= 45:
        raise wave.WaveError(f"the loop gain starts at {phase[0]:.0f} degrees")
    if magnitude[0] <= 1:
        raise wave.WaveError(f"the loop gain is {magnitude[0]:.3g} at the lowest frequency")

    for k in range(1, len(frequency)):
        if magnitude[k] <= 1 < magnitude[k - 1]:
            high, low = math.log(magnitude[k - 1]), math.log(magnitude[k])
            share = high / (high - low)
            start, stop = math.log(frequency[k - 1]), math.log(frequency[k])
            unity = math.exp(start + share * (stop - start))
            return unity, 180 + phase[k - 1] + share * (phase[k] - phase[k - 1])
    raise wave.WaveError("the loop gain never falls through 1")


def margin_of(path):
    table = wave.read_table(path)
    return crossover(wave.column(table, "frequency"), wave.column(table, "tr"),
                     wave.column(table, "ti"))


def check_points(path):
    """{case: fed-back node minus input} of points.txt.

    A case whose fed-back node is REGULATION or more from its input has a
    saturated amplifier, and its loop gain would mean nothing.
    """
    if not os.path.isfile(path):
        raise wave.WaveError(f"{path}: no such file")
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()][1:]
    if not rows:
        raise wave.WaveError(f"{path}: no operating points")
    errors = {}
    for row in rows:
        if len(row) != 3:
            raise wave.WaveError(f"{path}: garbled row {' '.join(row)}")
        try:
            value_in, value_out = float(row[1]), float(row[2])
        except ValueError:
            raise wave.WaveError(f"{path}: garbled row {' '.join(row)}") from None
        if abs(value_out - value_in) > REGULATION:
            raise wave.WaveError(f"case {row[0]} is out of regulation: "
                                 f"{value_out:.4f} V against {value_in:.4f} V")
        errors[row[0]] = value_out - value_in
    return errors


def main():
    folder = wave.run_dir()
    try:
        errors = check_points(os.path.join(folder, "points.txt"))
        tables = sorted(glob.glob(os.path.join(folder, "loop_*.txt")))
        names = [os.path.basename(path)[len("loop_"):-len(".txt")] for path in tables]
        if sorted(errors) != names:
            raise wave.WaveError(f"cases {', '.join(errors)} but tables {', '.join(names)}")
        margins = []
        for name, path in zip(names, tables):
            unity, margin = margin_of(path)
            wave.report(f"unity_{name}_mhz", unity / 1e6)
            wave.report(f"phase_margin_{name}_deg", margin)
            wave.report(f"error_{name}_mv", 1000 * errors[name])
            margins.append(margin)
    except wave.WaveError as error:
        wave.fail(str(error))
    wave.report("phase_margin_deg", min(margins))


if __name__ == "__main__":
    main()
