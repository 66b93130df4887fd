#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plots.py  datasheet curves from a sign-off run folder
# ---------------------------------------------------------------------------
"""Draw the datasheet's curves from a run folder that holds spec/BENCH/CORNER.

    python3 doc/plots.py build/signoff/surslice --label "CI run at 5dee5a3"
    python3 doc/plots.py build/runs/peak peak --out /tmp
"""

import argparse
import csv
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset as offset_bench  # noqa: E402
import stream  # noqa: E402
from post import peak, thresholds, wave  # noqa: E402

HERE = os.path.join(ROOT, "doc")
CORNERS = ("tt", "ss", "ff")
SWINGS = ("0.25", "0.5")
COMPARATORS = (("hi", 250), ("hi", 500), ("lo", 250), ("lo", 500))
COLOURS = {"tt": "tab:blue", "ss": "tab:orange", "ff": "tab:green"}

# 600 x 400 px
SIZE = (6.67, 4.45)
DPI = 90


# ===========================================================================
# Readers
# ===========================================================================
def bench_folder(run, bench, corner):
    path = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(path):
        raise wave.WaveError(f"{path}: no such run folder")
    return path


def read_figures(path):
    """Figures a bench printed as 'name = value' lines, {name: value}."""
    if not os.path.isfile(path):
        raise wave.WaveError(f"{path}: no such file")
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, text = line.partition("=")
            name = name.strip()
            if not equals or not name or " " in name:
                raise wave.WaveError(f"{path}:{number}: no figure on this line")
            try:
                value = float(text)
            except ValueError:
                raise wave.WaveError(f"{path}:{number}: {text.strip()!r} is no number") from None
            if not math.isfinite(value):
                raise wave.WaveError(f"{path}:{number}: {name} is not finite")
            figures[name] = value
    if not figures:
        raise wave.WaveError(f"{path}: no figures")
    return figures


def peak_traces(table):
    """Droop and step error of VPK in % of span, each as [(ns after its event, %)].

    The droop counts down from VPK at the top's clock edge over the 32 symbols
    after it, for the droop copy with the larger droop figure. The step error
    is VPK less the new input peak, signed, for the step copy with the largest
    judged error.
    """
    time = wave.column(table, "time")
    floor = wave.value_at(time, wave.column(table, "v(fsrc)"), 0.0)
    event = peak.event_time()
    if time[-1] < peak.record_end() - peak.SYMBOL:
        raise wave.WaveError(f"record ends before {peak.record_end() * 1e9:.0f} ns")

    droops = peak.droop_figures(table, time, floor)
    name, node = next((name, node) for name, node, _ in peak.droop_copies()
                      if droops[name] == max(droops.values()))
    vpk = wave.column(table, f"v({name}.vpk)")
    lead_peak = peak.check_dc_point(time, vpk, wave.column(table, f"v({node})"))
    start = event + peak.CLOCK
    stop = start + peak.DROOP * peak.SYMBOL
    held = wave.value_at(time, vpk, start)
    droop = [((moment - start) * 1e9, 100 * (held - value) / (lead_peak - floor))
             for moment, value in zip(time, vpk) if start <= moment <= stop]

    start = peak.worst(peak.step_errors(table, time, floor))[0]
    name, node = next((name, node) for name, node, copy in peak.step_copies() if copy == start)
    vpk = wave.column(table, f"v({name}.vpk)")
    source = wave.column(table, f"v({node})")
    new_peak = max(value for moment, value in zip(time, source) if moment >= event)
    after = [((moment - event) * 1e9, 100 * (value - new_peak) / (new_peak - floor))
             for moment, value in zip(time, vpk) if moment >= event]
    return droop, after


def probe_points(table):
    """Probe decisions around each tap, {name: ([(% of span from the tap, decision)], threshold %)}."""
    time = wave.column(table, "time")
    clock = wave.column(table, "v(clk_src)")
    din = wave.column(table, "v(din_src)")
    vdd = max(clock)
    swing = wave.column(table, "v(prm_swing)")[0]
    symbol_time = 1e-9 / wave.column(table, "v(prm_rate)")[0]

    result = {}
    for name, role in (("hi", 1), ("lo", 2)):
        probes = thresholds.collect(time, clock, din, wave.column(table, f"v(q_{name})"), vdd,
                                    symbol_time, stream.PROBE_START, role)
        ideal = thresholds.FLOOR + thresholds.TAPS[name] * swing
        points = [(100 * (level - ideal) / swing, decision) for level, decision in probes]
        middle = thresholds.threshold(probes)[0]
        result[name] = (points, 100 * (middle - ideal) / swing)
    return result


def offset_samples(run, corner="tt"):
    """Offset before and after trim of each mismatch sample, {sample: {(channel, swing): (mV, mV)}}."""
    folder = os.path.join(run, "spec", "offset")
    if not os.path.isdir(folder):
        raise wave.WaveError(f"{folder}: no such run folder")
    prefix = f"{corner}_sample_"
    numbers = sorted(int(name[len(prefix):]) for name in os.listdir(folder)
                     if name.startswith(prefix) and name[len(prefix):].isdigit())
    if not numbers:
        raise wave.WaveError(f"{folder}: no {prefix}N runs")
    if numbers != list(range(1, len(numbers) + 1)):
        raise wave.WaveError(f"{folder}: samples {numbers} are not 1 to {len(numbers)}")

    samples = {}
    for number in numbers:
        path = os.path.join(folder, f"{prefix}{number}", "command.log")
        figures = read_figures(path)
        try:
            samples[number] = {
                (channel, swing): (figures[f"offset0_{channel}_{swing}_mv"],
                                   figures[f"residual_{channel}_{swing}_mv"])
                for channel, swing in COMPARATORS}
        except KeyError as error:
            raise wave.WaveError(f"{path}: no figure {error}") from None
    return samples


def worst_residual(samples):
    """Largest residual magnitude as (mV, sample, (channel, swing)), signed mV."""
    if not samples:
        raise wave.WaveError("no samples")
    return max(((offsets[1], number, key) for number, channel in samples.items()
                for key, offsets in channel.items()), key=lambda entry: abs(entry[0]))


def trim_curves(path):
    """Offset against search code from an offset bench's offsets.csv, {(channel, swing): {code: mV}}."""
    if not os.path.isfile(path):
        raise wave.WaveError(f"{path}: no such file")
    curves = {}
    with open(path, newline="") as handle:
        rows = csv.reader(handle)
        if next(rows, None) != ["swing_mv", "channel", "code", "offset_mv"]:
            raise wave.WaveError(f"{path}: header is not swing_mv,channel,code,offset_mv")
        for number, row in enumerate(rows, start=2):
            if len(row) != 4 or row[1] not in ("hi", "lo"):
                raise wave.WaveError(f"{path}:{number}: garbled row")
            try:
                swing, code, value = int(row[0]), int(row[2]), float(row[3])
            except ValueError:
                raise wave.WaveError(f"{path}:{number}: garbled number") from None
            if not math.isfinite(value):
                raise wave.WaveError(f"{path}:{number}: offset is not finite")
            curves.setdefault((row[1], swing), {})[code] = value
    if not curves:
        raise wave.WaveError(f"{path}: no rows")
    return curves


def trim_shift(offsets):
    """Trip point shift from zero trim at each code, [(code, mV)], rising with the code."""
    try:
        zero = offset_bench.zero_trim(offsets)
    except KeyError as error:
        raise wave.WaveError(str(error)) from None
    return [(code, zero - offsets[code]) for code in sorted(offsets)]


# ===========================================================================
# Drawing
# ===========================================================================
def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise wave.WaveError("matplotlib is not installed (pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def title(text, label):
    return f"{text} ({label})" if label else text


def save(figure, out, name):
    figure.tight_layout()
    path = os.path.join(out, name)
    figure.savefig(path, dpi=DPI)
    return path


def peak_plot(run, out, label):
    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    for corner in CORNERS:
        table = wave.read_table(os.path.join(bench_folder(run, "peak", corner), "peak.txt"))
        droop, after = peak_traces(table)
        left.plot(*zip(*droop), lw=1, color=COLOURS[corner], label=corner)
        right.plot(*zip(*after), lw=1, color=COLOURS[corner], label=corner)
    left.axhline(2, ls="--", lw=0.8, color="0.3")
    left.set_ylim(-0.5, 2.5)
    left.set_xlabel("time after the top symbol's clock edge (ns)")
    left.set_ylabel("droop (% of span)")
    left.set_title("droop", fontsize=9)
    left.legend(loc="upper left", fontsize=8)
    for limit in (-2, 2):
        right.axhline(limit, ls="--", lw=0.8, color="0.3")
    right.set_ylim(-8, 4)
    right.set_xlabel("time after the step (ns)")
    right.set_ylabel("VPK less input peak (% of span)")
    right.set_title("250 to 500 mV step, worst start", fontsize=9)
    figure.suptitle(title("Peak detector, schematic", label), fontsize=9)
    return save(figure, out, "peak.png")


def acquisition_plot(run, out, label, corner="ss"):
    plt = pyplot()
    table = wave.read_table(os.path.join(bench_folder(run, "peak", corner), "peak.txt"))
    time = [moment * 1e9 for moment in wave.column(table, "time")]
    levels = peak.pattern()
    name, _, start = peak.step_copies()[1]
    top = peak.event_time() * 1e9 + 4 * peak.first_top(levels, start)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                          gridspec_kw={"height_ratios": [3, 2]})
    upper.plot(time, wave.column(table, f"v({name}.din)"), lw=0.8, color="0.55", label="DIN")
    upper.plot(time, wave.column(table, f"v({name}.vch)"), lw=0.8, label="VCH")
    upper.plot(time, wave.column(table, f"v({name}.vpk)"), lw=1.3, label="VPK")
    upper.set_ylabel("V")
    upper.set_ylim(0.95, 1.35)
    upper.legend(loc="lower right", ncol=3, fontsize=8)
    lower.plot(time, wave.column(table, f"v({name}.xp.out)"), lw=1.1, label="OTA output")
    lower.plot(time, wave.column(table, f"v({name}.xp.vx)"), lw=1.1, label="VX")
    lower.set_ylabel("V")
    lower.set_xlabel("time after the top symbol starts (ns)")
    lower.legend(loc="lower right", ncol=2, fontsize=8)
    upper.set_xlim(top - 4, top + 16)
    ticks = [top + offset for offset in range(-4, 17, 4)]
    lower.set_xticks(ticks)
    lower.set_xticklabels([f"{tick - top:.0f}" for tick in ticks])
    figure.suptitle(title(f"Peak detector at the single top symbol after the step, {corner}, schematic",
                          label), fontsize=9)
    return save(figure, out, f"peak_{corner}.png")


def probes_plot(run, out, label):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    rows = [(corner, swing) for corner in CORNERS for swing in SWINGS]
    for row, (corner, swing) in enumerate(rows):
        table = wave.read_table(os.path.join(bench_folder(run, "thresholds", f"{corner}_swing_{swing}"),
                                             "thresholds.txt"))
        for axis, (name, (points, middle)) in zip(axes, probe_points(table).items()):
            ones = [level for level, decision in points if decision]
            zeros = [level for level, decision in points if not decision]
            axis.plot(zeros, [row] * len(zeros), "o", ms=3.5, mfc="none", color=COLOURS[corner])
            axis.plot(ones, [row] * len(ones), "o", ms=3.5, color=COLOURS[corner])
            axis.plot([middle] * 2, [row - 0.35, row + 0.35], color="k", lw=1.2)
    for axis, text in zip(axes, ("comparator HI at V75", "comparator LO at V25")):
        for limit in (-5, 5):
            axis.axvline(limit, ls="--", lw=0.8, color="0.3")
        axis.set_xlim(-13.5, 13.5)
        axis.set_xlabel("input less ideal tap (% of span)")
        axis.set_title(text, fontsize=9)
    axes[0].set_yticks(range(len(rows)))
    axes[0].set_yticklabels([f"{corner} {float(swing) * 1e3:.0f} mV" for corner, swing in rows])
    axes[0].set_ylim(len(rows) - 0.5, -0.5)
    figure.suptitle(title("Decisions on the probes (filled: 1), extracted core, schematic front end",
                          label),
                    fontsize=9)
    return save(figure, out, "probes.png")


def calibration_plot(run, out, label, corner="tt", swing="0.25"):
    plt = pyplot()
    table = wave.read_table(os.path.join(bench_folder(run, "thresholds", f"{corner}_swing_{swing}"),
                                         "thresholds.txt"))
    time = [moment * 1e9 for moment in wave.column(table, "time")]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, sharex=True,
                                         gridspec_kw={"height_ratios": [3, 1.4]})
    top.plot(time, wave.column(table, "v(din_src)"), lw=0.7, color="0.55", label="DIN")
    top.plot(time, wave.column(table, "v(xdut.v75)"), lw=1.2, label="V75")
    top.plot(time, wave.column(table, "v(xdut.v25)"), lw=1.2, label="V25")
    top.set_ylabel("V")
    top.legend(loc="upper left", ncol=3, fontsize=8)
    bottom.plot(time, wave.column(table, "v(q_hi)"), lw=0.7, label="Q_HI")
    bottom.plot(time, wave.column(table, "v(q_lo)"), lw=0.7, label="Q_LO")
    bottom.plot(time, wave.column(table, "v(done)"), lw=1.5, color="k", label="DONE")
    bottom.set_ylabel("V")
    bottom.set_ylim(-0.2, 3.0)
    bottom.set_xlabel("time (ns)")
    bottom.legend(loc="upper left", ncol=3, fontsize=8)
    top.set_xlim(480, 880)
    top.set_ylim(0.75, 1.1)
    figure.suptitle(title(f"Calibration and first probes, {corner}, {float(swing) * 1e3:.0f} mV swing",
                          label), fontsize=9)
    return save(figure, out, "calibration.png")


def offsets_plot(run, out, label):
    plt = pyplot()
    samples = offset_samples(run)
    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    markers = {("hi", 250): "o", ("hi", 500): "s", ("lo", 250): "^", ("lo", 500): "v"}
    numbers = sorted(samples)
    for index, key in enumerate(COMPARATORS):
        shift = (index - 1.5) * 0.12
        xs = [number + shift for number in numbers]
        text = f"{key[0].upper()} {key[1]} mV"
        left.plot(xs, [samples[number][key][0] for number in numbers], markers[key], ms=4, label=text)
        right.plot(xs, [samples[number][key][1] for number in numbers], markers[key], ms=4, label=text)
    for limit in (-3, 3):
        right.axhline(limit, ls="--", lw=0.8, color="0.3")
    worst, number, key = worst_residual(samples)
    right.annotate(f"{worst:+.2f} mV", (number + (COMPARATORS.index(key) - 1.5) * 0.12, worst),
                   textcoords="offset points", xytext=(-40, 8), fontsize=8)
    left.set_title("before trim", fontsize=9)
    right.set_title("after trim", fontsize=9)
    for axis in (left, right):
        axis.axhline(0, lw=0.5, color="0.6")
        axis.set_xticks(numbers)
        axis.set_xlabel("mismatch sample")
    left.set_ylabel("offset (mV)")
    right.set_ylim(-4, 4)
    left.legend(loc="lower right", fontsize=7)
    figure.suptitle(title("Comparator offsets, tt, extracted core", label), fontsize=9)
    return save(figure, out, "offsets.png")


def trim_plot(run, out, label):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for corner in CORNERS:
        curves = trim_curves(os.path.join(bench_folder(run, "offset", corner), "offsets.csv"))
        for axis, channel in zip(axes, ("hi", "lo")):
            for swing, style in ((250, "-"), (500, ":")):
                if (channel, swing) not in curves:
                    raise wave.WaveError(f"offset {corner}: no {channel} curve at {swing} mV")
                points = trim_shift(curves[(channel, swing)])
                axis.plot(*zip(*points), style, lw=1, color=COLOURS[corner],
                          label=f"{corner} {swing} mV")
    for axis, text in zip(axes, ("comparator HI", "comparator LO")):
        for limit in (-45, 45):
            axis.axhline(limit, ls="--", lw=0.8, color="0.3")
        axis.axvline(15.5, lw=0.5, color="0.6")
        axis.set_xlabel("search code")
        axis.set_title(text, fontsize=9)
    axes[0].set_ylabel("trip point shift from zero trim (mV)")
    axes[1].legend(loc="upper left", fontsize=7)
    figure.suptitle(title("Trim against search code, nominal devices, extracted core", label), fontsize=9)
    return save(figure, out, "trim.png")


FIGURES = {
    "peak": peak_plot,
    "acquisition": acquisition_plot,
    "probes": probes_plot,
    "calibration": calibration_plot,
    "offsets": offsets_plot,
    "trim": trim_plot,
}


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from a run folder.")
    parser.add_argument("run", help="folder that holds spec/BENCH/CORNER")
    parser.add_argument("figures", nargs="*", metavar="FIGURE",
                        help=f"one of {', '.join(FIGURES)}; all by default")
    parser.add_argument("--label", default="", help="run named in each title")
    parser.add_argument("--out", default=HERE, help="folder for the PNGs")
    arguments = parser.parse_args()

    unknown = [name for name in arguments.figures if name not in FIGURES]
    if unknown:
        parser.error(f"unknown figure {', '.join(unknown)}")
    if not os.path.isdir(os.path.join(arguments.run, "spec")):
        sys.exit(f"error: {arguments.run} holds no spec folder")
    try:
        for name in arguments.figures or FIGURES:
            print(FIGURES[name](arguments.run, arguments.out, arguments.label))
    except wave.WaveError as error:
        sys.exit(f"error: {error}")


if __name__ == "__main__":
    main()
