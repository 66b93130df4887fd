#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# sweep.py  swing-by-rate error map of the slicer bench
# ---------------------------------------------------------------------------
"""Tabulate and draw a make sweep run.

    python3 doc/sweep.py build/sweep --swing 0.15,0.6 --rate 125e6,750e6 \\
        --csv doc/sweep_tt.csv --png doc/sweep_tt.png
"""

import argparse
import csv
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from post import slicer, wave  # noqa: E402

CONFIG = "signoff/surslice.toml"
BENCH = "slicer"
CORNER = "tt"
RUN_KEYS = ("commit", "command", "signoff", "corner", "date")
COLUMNS = ("swing_mv", "rate_mbps", "status", "errors", "cal_cycles", "done",
           "trim_hi", "trim_lo", "power_mw", "dout_delay_ns", "reason")
VIEW = "whole slicer on transistors: extracted core, schematic front end, controller RTL in d_cosim"

FIGURE_LINE = re.compile(r"^([a-z_]+) = (\S+)$")
SIGNOFF_LINE = re.compile(rf"^{BENCH} (\S+)((?: [a-z_]+=\S+)+): (.*)$")
FIGURE_LIST = re.compile(r"^[a-z_]+=\S+(?:, [a-z_]+=\S+)*$")


class SweepError(Exception):
    """A run record, log or values file is missing or garbled."""


# ---------------------------------------------------------------------------
# run record
# ---------------------------------------------------------------------------
def read_run(folder):
    """Commit, commands, corner, date and times of the run, from run.txt and time.txt."""
    path = os.path.join(folder, "run.txt")
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no run record")
    run = {}
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            key, colon, value = line.partition(":")
            if not colon or not value.strip():
                raise SweepError(f"{path}:{line_number}: no 'key: value' line")
            run[key.strip()] = value.strip()
    missing = [key for key in RUN_KEYS if key not in run]
    if missing:
        raise SweepError(f"{path}: no {', '.join(missing)}")

    path = os.path.join(folder, "time.txt")
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no time of the run")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    found = re.fullmatch(r"wall ([\d.]+) s, user ([\d.]+) s, system ([\d.]+) s", lines[-1] if lines else "")
    if not found:
        raise SweepError(f"{path}: no wall, user and system time")
    wall, user, system = (float(value) for value in found.groups())
    run["time"] = (f"{wall / 60:.1f} min wall, {(user + system) / 60:.1f} min CPU "
                   f"({user:.0f} s user, {system:.0f} s system)")
    return run


# ---------------------------------------------------------------------------
# sign-off output
# ---------------------------------------------------------------------------
def parse_where(text):
    """Corner and parameters of a run, from 'tt rate=1e8 swing=0.2' or 'tt_rate_1e8_swing_0.2'."""
    fields = text.replace("=", " ").split() if " " in text else text.split("_")
    if len(fields) % 2 != 1:
        raise SweepError(f"'{text}' is no corner with parameters")
    try:
        parameters = {name: float(value) for name, value in zip(fields[1::2], fields[2::2])}
    except ValueError:
        raise SweepError(f"'{text}' holds a parameter that is no number") from None
    return fields[0], parameters


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise SweepError(f"{where}: '{text}' is no number") from None
    if not math.isfinite(value):
        raise SweepError(f"{where}: '{text}' is not finite")
    return value


def row_figures(config=CONFIG):
    """Row name to figure for the rows on the slicer bench, from the configuration and its includes."""
    rows = {}
    pending = [config]
    while pending:
        with open(os.path.join(ROOT, pending.pop()), "rb") as handle:
            data = tomllib.load(handle)
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
        for spec in data.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            if bench == BENCH:
                rows[spec["name"]] = figure
    return rows


def read_values(spec):
    """{(corner, parameters): {figure: value}} from spec/values.csv, slicer rows only."""
    path = os.path.join(spec, "values.csv")
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no values file; the sign-off run did not finish")
    rows = row_figures()
    values = {}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise SweepError(f"{path}: header {header} is not that of a values file")
        for line_number, fields in enumerate(reader, start=2):
            if len(fields) != len(header):
                raise SweepError(f"{path}:{line_number}: {len(fields)} fields, expected {len(header)}")
            figure = rows.get(fields[0])
            if figure is None:
                continue
            corner, parameters = parse_where(fields[1])
            key = (corner, tuple(sorted(parameters.items())))
            value = to_number(fields[2], f"{path}:{line_number}")
            known = values.setdefault(key, {})
            if figure in known and not math.isclose(known[figure], value, rel_tol=1e-6):
                raise SweepError(f"{path}:{line_number}: {figure} is {value:g} here "
                                 f"and {known[figure]:g} in another row")
            known[figure] = value
    return values


def read_signoff_log(path):
    """{(corner, parameters): text} of the slicer's run lines in the sign-off output."""
    if not os.path.isfile(path):
        raise SweepError(f"{path}: no sign-off output")
    lines = {}
    with open(path) as handle:
        for line in handle:
            found = SIGNOFF_LINE.match(line.strip())
            if found:
                corner, parameters = parse_where(found.group(1) + found.group(2))
                lines[(corner, tuple(sorted(parameters.items())))] = found.group(3)
    return lines


def signoff_figures(text, where):
    figures = {}
    for item in text.split(", "):
        name, _, value = item.partition("=")
        figures[name] = to_number(value, where)
    return figures


def read_post(path):
    """Figures and error lines of one run's post.log."""
    figures, errors, other = {}, [], []
    if not os.path.isfile(path):
        return figures, errors, other
    with open(path) as handle:
        for line_number, line in enumerate(handle, start=1):
            line = line.strip()
            if not line:
                continue
            found = FIGURE_LINE.match(line)
            if found:
                figures[found.group(1)] = to_number(found.group(2), f"{path}:{line_number}")
            elif line.startswith("error:"):
                errors.append(line[len("error:"):].strip())
            else:
                other.append(f"{path}:{line_number}: {line}")
    return figures, errors, other


# ---------------------------------------------------------------------------
# table
# ---------------------------------------------------------------------------
def find(table, swing, rate):
    """The entry of table whose key is (CORNER, swing and rate)."""
    for (corner, parameters), entry in table.items():
        names = dict(parameters)
        if (corner == CORNER and set(names) == {"swing", "rate"}
                and math.isclose(names["swing"], swing, rel_tol=1e-9)
                and math.isclose(names["rate"], rate, rel_tol=1e-9)):
            return entry
    return None


def run_folders(spec):
    """{(corner, parameters): folder} of the slicer's runs."""
    bench = os.path.join(spec, BENCH)
    folders = {}
    if os.path.isdir(bench):
        for name in sorted(os.listdir(bench)):
            corner, parameters = parse_where(name)
            folders[(corner, tuple(sorted(parameters.items())))] = os.path.join(bench, name)
    return folders


def calibration(folder):
    """DONE, calibration cycles and final trim codes from a run's own table, where it holds them."""
    found = {}
    # A failed run's table may be missing or cut short. Whatever it holds is
    # recorded, and the rest stays blank, because the point is a failure anyway.
    try:
        table = wave.read_table(os.path.join(folder, "slicer.txt"))
        time = wave.column(table, "time")
        clock = wave.column(table, "v(clk_src)")
        done = wave.column(table, "v(done)")
        vdd = max(clock)
        found["done"] = "yes" if done[-1] > vdd / 2 else "no"
        for name, prefix in (("trim_hi", "th"), ("trim_lo", "tl")):
            bits = [wave.column(table, f"v({prefix}{bit})")[-1] > vdd / 2 for bit in (4, 3, 2, 1, 0)]
            found[name] = slicer.trim_code(bits)
        found["cal_cycles"] = slicer.calibration_cycles(time, clock, wave.column(table, "v(rst_n)"), done, vdd)
    except wave.WaveError:
        pass
    return found


def failure(swing, rate, reason, folder=None):
    """A point without an error count; DONE and the codes come from its table if it has one."""
    reason = re.sub(r"; see \S+$", "", reason)
    entry = {"swing": swing, "rate": rate, "status": "failed", "reason": reason,
             "done": "no" if "DONE" in reason else ""}
    if folder:
        entry.update(calibration(folder))
    return entry


def point(swing, rate, line, folder, values):
    """One grid point: its figures if the run measured them, else a failure and its reason."""
    where = f"{CORNER} swing={swing:g} rate={rate:g}"
    if line is None:
        return failure(swing, rate, "no run of this point in the sign-off output", folder)
    if not FIGURE_LIST.match(line):
        return failure(swing, rate, line, folder)

    figures, errors, other = read_post(os.path.join(folder, "post.log")) if folder else ({}, [], [])
    if errors or other:
        raise SweepError(f"{where}: the sign-off printed figures, but post.log holds: {(errors + other)[0]}")
    for name, value in signoff_figures(line, where).items():
        if name not in figures or not math.isclose(figures[name], value, rel_tol=1e-3, abs_tol=1e-9):
            raise SweepError(f"{where}: the sign-off printed {name} = {value:g}, post.log {figures.get(name)}")
    for name, value in (values or {}).items():
        if name not in figures or not math.isclose(figures[name], value, rel_tol=1e-4, abs_tol=1e-9):
            raise SweepError(f"{where}: values.csv gives {name} = {value:g}, post.log {figures.get(name)}")
    for name in ("errors", "cal_cycles"):
        if name not in figures:
            return failure(swing, rate, f"post.log of the run has no {name}")

    entry = {"swing": swing, "rate": rate, "status": "measured", "done": "yes", "reason": ""}
    entry.update(figures)
    return entry


def tabulate(folder, swings, rates):
    """Every grid point of a run folder, failures included, swing first and then rate."""
    spec = os.path.join(folder, "runs", "spec")
    values = read_values(spec)
    lines = read_signoff_log(os.path.join(folder, "signoff.log"))
    folders = run_folders(spec)
    table = []
    for swing in swings:
        for rate in rates:
            table.append(point(swing, rate, find(lines, swing, rate), find(folders, swing, rate),
                               find(values, swing, rate)))
    return table


# ---------------------------------------------------------------------------
# outputs
# ---------------------------------------------------------------------------
def cell(entry, name, digits=None):
    value = entry.get(name)
    if value is None or value == "":
        return ""
    if digits is None:
        return str(int(round(value))) if isinstance(value, float) else str(value)
    return f"{value:.{digits}f}"


def write_csv(path, table, run):
    lines = [
        "# " + "-" * 75,
        f"# {os.path.basename(path)}  decision errors of the slicer by swing and rate",
        "# " + "-" * 75,
        "# Generated by doc/sweep.py from a make sweep run; do not edit.",
        f"# run: {run['commit']}, {run['date']}",
        f"# command: {run['command']}",
        f"# sign-off: {run['signoff']}",
        f"# corner: {run['corner']}, {VIEW}",
        f"# time: {run['time']}",
        "# errors over 128 symbols after calibration; a failed point has no error count and gives its reason,",
        "# and its DONE, cal_cycles and trim codes are read from the run's own table where it holds them",
    ]
    with open(path, "w", newline="") as handle:
        handle.write("\n".join(lines) + "\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for entry in table:
            writer.writerow([
                f"{entry['swing'] * 1e3:.0f}", f"{entry['rate'] / 1e6:.0f}", entry["status"],
                cell(entry, "errors"), cell(entry, "cal_cycles"), entry["done"],
                cell(entry, "trim_hi"), cell(entry, "trim_lo"), cell(entry, "power_mw", 3),
                cell(entry, "dout_delay_ns", 3), entry["reason"],
            ])


def draw(path, table, swings, rates, run, csv_path):
    """Errors by swing and rate, one cell a point, failures hatched."""
    try:
        import matplotlib
    except ImportError:
        raise SweepError("matplotlib is missing; install it with pip install matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.colors import LinearSegmentedColormap, LogNorm

    figure, axes = plt.subplots(figsize=(6, 4))
    shades = LinearSegmentedColormap.from_list("errors", ["#fdd49e", "#b30000"])
    norm = LogNorm(vmin=1, vmax=128)
    for entry in table:
        x, y = rates.index(entry["rate"]), swings.index(entry["swing"])
        if entry["status"] != "measured":
            colour, hatch, label, ink = "0.85", "xx", "failed", "0.2"
        elif entry["errors"] == 0:
            colour, hatch, label, ink = "#c7e9c0", None, "0", "black"
        else:
            shade = norm(entry["errors"])
            ink = "white" if shade > 0.4 else "black"
            colour, hatch, label = shades(shade), None, f"{entry['errors']:.0f}"
        axes.add_patch(plt.Rectangle((x - 0.5, y - 0.5), 1, 1, facecolor=colour, edgecolor="white",
                                     hatch=hatch, linewidth=1.5))
        axes.text(x, y + 0.1, label, ha="center", va="center", fontsize=10, color=ink,
                  fontweight="bold" if entry["status"] == "measured" else "normal")
        if "trim_hi" in entry and "trim_lo" in entry:
            axes.text(x, y - 0.25, f"codes {entry['trim_hi']:.0f} / {entry['trim_lo']:.0f}",
                      ha="center", va="center", fontsize=7, color=ink)
    axes.set_xlim(-0.5, len(rates) - 0.5)
    axes.set_ylim(-0.5, len(swings) - 0.5)
    axes.set_xticks(range(len(rates)), [f"{rate / 1e6:g}" for rate in rates])
    axes.set_yticks(range(len(swings)), [f"{swing * 1e3:g}" for swing in swings])
    axes.set_xlabel("rate (Mb/s)")
    axes.set_ylabel("swing (mV)")
    axes.set_title(f"Decision errors in 128 symbols after calibration, {run['corner']}", fontsize=10)
    figure.text(0.01, 0.01, f"{VIEW}\ncodes: TRIM_HI / TRIM_LO after calibration; hatched: no error count, "
                f"reason in {os.path.basename(csv_path)}\n"
                f"run {run['commit']}, {run['date']}: {run['command']}",
                fontsize=6, color="0.3", va="bottom")
    figure.tight_layout(rect=(0, 0.08, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def numbers(text):
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is no list of numbers") from None


def main():
    parser = argparse.ArgumentParser(description="Tabulate and draw a make sweep run.")
    parser.add_argument("folder")
    parser.add_argument("--swing", type=numbers, required=True, help="swings in V, commas between them")
    parser.add_argument("--rate", type=numbers, required=True, help="rates in b/s, commas between them")
    parser.add_argument("--csv", required=True)
    parser.add_argument("--png", required=True)
    arguments = parser.parse_args()
    try:
        run = read_run(arguments.folder)
        if run["corner"] != CORNER:
            raise SweepError(f"the run is at {run['corner']}, the map is drawn at {CORNER}")
        table = tabulate(arguments.folder, arguments.swing, arguments.rate)
        write_csv(arguments.csv, table, run)
        draw(arguments.png, table, arguments.swing, arguments.rate, run, arguments.csv)
    except SweepError as error:
        sys.exit(f"sweep.py: {error}")
    failed = sum(1 for entry in table if entry["status"] != "measured")
    print(f"sweep.py: {len(table)} points, {failed} failed; {arguments.csv}, {arguments.png}")


if __name__ == "__main__":
    main()
