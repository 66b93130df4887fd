#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# powerup.py  trim codes after a minimum reset and a long one
# ---------------------------------------------------------------------------
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from post import slicer, wave  # noqa: E402

CHANNELS = (("hi", "th"), ("lo", "tl"))
FIRST_EDGE = 1e-9


def codes_at(time, table, when, vdd):
    """Two's complement trim codes of both comparators at one instant."""
    codes = {}
    for channel, prefix in CHANNELS:
        bits = []
        for bit in (4, 3, 2, 1, 0):
            level = wave.value_at(time, wave.column(table, f"v({prefix}{bit})"), when)
            if 0.2 * vdd < level < 0.8 * vdd:
                raise wave.WaveError(f"{prefix}{bit} at {level:.3f} V is no logic level at {when:g} s")
            bits.append(level > vdd / 2)
        codes[channel] = slicer.trim_code(bits)
    return codes


def calibrations(time, reset_n, done, vdd):
    """(release, DONE rise, next reset fall or end) of each calibration.

    The bench pulses RST_N high for a moment at time zero so that the
    controller's asynchronous reset acts, so edges before FIRST_EDGE are
    not releases.
    """
    releases = [t for t in wave.crossings(time, reset_n, vdd / 2, rising=True) if t > FIRST_EDGE]
    falls = [t for t in wave.crossings(time, reset_n, vdd / 2, rising=False) if t > FIRST_EDGE]
    finishes = wave.crossings(time, done, vdd / 2, rising=True)
    if len(releases) != 2:
        raise wave.WaveError(f"{len(releases)} reset releases, expected 2")
    runs = []
    for release in releases:
        end = next((t for t in falls if t > release), time[-1])
        finish = next((t for t in finishes if release < t < end), None)
        if finish is None:
            raise wave.WaveError(f"DONE does not rise after the release at {release:g} s")
        runs.append((release, finish, end))
    return runs


def main():
    table = wave.read_table(os.path.join(wave.run_dir(), "powerup.txt"))
    time = wave.column(table, "time")
    vdd = wave.column(table, "v(prm_vdd)")[-1]
    runs = calibrations(time, wave.column(table, "v(rst_n)"), wave.column(table, "v(done)"), vdd)

    # codes just before the long reset and at the end of the record
    (_, _, short_end), (_, _, long_end) = runs
    short = codes_at(time, table, short_end - 50e-12, vdd)
    long = codes_at(time, table, long_end, vdd)

    clock = wave.column(table, "v(clk_src)")
    cycles = slicer.calibration_cycles(time, clock, wave.column(table, "v(rst_n)"),
                                       wave.column(table, "v(done)"), vdd)
    for channel, _ in CHANNELS:
        wave.report(f"code_{channel}_short", short[channel])
        wave.report(f"code_{channel}_long", long[channel])
    wave.report("cal_cycles", cycles)
    wave.report("code_shift_steps", max(abs(short[c] - long[c]) for c, _ in CHANNELS))


if __name__ == "__main__":
    try:
        main()
    except wave.WaveError as error:
        wave.fail(str(error))
