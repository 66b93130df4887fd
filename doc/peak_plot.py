#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# peak_plot.py  peak detector acquisition of the single top symbol
# ---------------------------------------------------------------------------
"""Draw DIN, VPK and the OTA output around the step of a peak bench run.

    python3 doc/peak_plot.py RUN_FOLDER [CORNER]
"""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from post import peak, wave  # noqa: E402


def acquisition_plot(table_path, corner):
    table = wave.read_table(table_path)
    time = [t * 1e9 for t in wave.column(table, "time")]
    step = peak.step_time() * 1e9
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.0), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    top.plot(time, wave.column(table, "v(din)"), lw=0.8, color="0.55", label="DIN")
    top.plot(time, wave.column(table, "v(vch)"), lw=0.8, label="VCH")
    top.plot(time, wave.column(table, "v(vpk)"), lw=1.3, label="VPK")
    top.set_ylabel("V")
    top.set_ylim(0.95, 1.35)
    top.legend(loc="lower right", ncol=3, fontsize=8)
    bottom.plot(time, wave.column(table, "v(xp.out)"), lw=1.1, label="OTA output")
    bottom.plot(time, wave.column(table, "v(xp.vx)"), lw=1.1, label="VX")
    bottom.set_ylabel("V")
    bottom.set_xlabel("time after the step (ns)")
    bottom.legend(loc="lower right", ncol=2, fontsize=8)
    top.set_xlim(step + 40, step + 60)
    ticks = range(int(step) + 40, int(step) + 61, 4)
    bottom.set_xticks(list(ticks))
    bottom.set_xticklabels([f"{tick - step:.0f}" for tick in ticks])
    figure.suptitle(f"Peak detector at the single top symbol, {corner} (schematic)", fontsize=9)
    figure.tight_layout()
    path = os.path.join(ROOT, "doc", f"peak_{corner}.png")
    figure.savefig(path, dpi=80)
    return path


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: peak_plot.py RUN_FOLDER [CORNER]")
    corner = sys.argv[2] if len(sys.argv) == 3 else "ss"
    table = os.path.join(sys.argv[1], "spec", "peak", corner, "peak.txt")
    try:
        print(acquisition_plot(table, corner))
    except wave.WaveError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
