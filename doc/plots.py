#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  datasheet plots from bench tables
# ---------------------------------------------------------------------------
"""Draw the datasheet's plots from a signoff run's tables.

    python3 doc/plots.py build/signoff/surslice/spec
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from post import wave  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))


def thresholds_plot(spec, corner="tt", swing="0.25"):
    """Input, taps and decisions around the end of calibration and the probes."""
    table = wave.read_table(os.path.join(spec, "thresholds", f"{corner}_swing_{swing}", "thresholds.txt"))
    time = [t * 1e9 for t in wave.column(table, "time")]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.2), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1.4]})
    top.plot(time, wave.column(table, "v(din_src)"), lw=0.7, color="0.55", label="DIN")
    top.plot(time, wave.column(table, "v(xdut.v75)"), lw=1.2, label="V75")
    top.plot(time, wave.column(table, "v(xdut.v25)"), lw=1.2, label="V25")
    top.set_ylabel("V")
    top.legend(loc="upper left", ncol=3, fontsize=8)
    bottom.plot(time, wave.column(table, "v(done)"), lw=1, label="DONE")
    bottom.plot(time, wave.column(table, "v(q_hi)"), lw=0.7, label="Q_HI")
    bottom.plot(time, wave.column(table, "v(q_lo)"), lw=0.7, label="Q_LO")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper left", ncol=3, fontsize=8)
    top.set_xlim(560, 900)
    top.set_ylim(0.75, 1.1)
    figure.suptitle(f"Calibration and threshold probes, {corner}, {float(swing) * 1e3:.0f} mV swing "
                    "(extracted core, schematic front end)", fontsize=9)
    figure.tight_layout()
    path = os.path.join(HERE, f"thresholds_{corner}.png")
    figure.savefig(path, dpi=90)
    return path


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: plots.py SPEC_FOLDER")
    print(thresholds_plot(sys.argv[1]))


if __name__ == "__main__":
    main()
