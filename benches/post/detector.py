#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# detector.py  error of the buffered peak against the input peak
# ---------------------------------------------------------------------------
"""Stimulus and figure of the detector bench.

    python3 benches/post/detector.py pwl    prints the DIN source of benches/detector.sp
    python3 benches/post/detector.py        reads detector.txt in the run folder
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from post import peak, wave  # noqa: E402
from stream import precode, prbs9  # noqa: E402

LEAD = 5
SYMBOLS = 80
AVERAGED = 32
SWING = 0.25


def stimulus():
    """Top symbols for the DC point, then the PRBS9 pattern at 250 mV swing."""
    levels = precode(prbs9(SYMBOLS))
    return [(peak.TOP, SWING)] * LEAD + [(level, SWING) for level in levels]


def detector_error(time, top, source, symbol=peak.SYMBOL, averaged=AVERAGED):
    """Average of VTOP over the last averaged symbols minus the input peak, in volts."""
    if not time:
        raise wave.WaveError("empty record")
    if abs(top[0] - max(source)) > peak.DC_POINT:
        raise wave.WaveError(f"VTOP starts at {top[0]:.4f} V against a {max(source):.4f} V peak: no DC point")
    stop = time[-1]
    start = stop - averaged * symbol
    if start < time[0]:
        raise wave.WaveError("record shorter than the averaging window")
    return wave.average(time, top, start, stop) - max(source)


def main():
    if sys.argv[1:] == ["pwl"]:
        sys.stdout.write(peak.pwl_text("VDIN", "DSRC", peak.pwl_points(stimulus())))
        return
    if sys.argv[1:]:
        wave.fail(f"unknown argument {' '.join(sys.argv[1:])}")

    try:
        table = wave.read_table(os.path.join(wave.run_dir(), "detector.txt"))
        error = detector_error(wave.column(table, "time"), wave.column(table, "v(vtop)"),
                               wave.column(table, "v(dsrc)"))
    except wave.WaveError as error:
        wave.fail(str(error))
    wave.report("error_mv", 1000 * error)


if __name__ == "__main__":
    main()
