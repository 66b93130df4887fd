# ---------------------------------------------------------------------------
# test_sweep.py  tabulation of the swing-by-rate error map
# ---------------------------------------------------------------------------
import csv

import pytest

import sweep

SWINGS = [0.25, 0.5]
RATES = [250e6, 750e6]
HEADER = "row,where,value,unit,netlist\n"
GOOD = {"errors": 0, "dout_delay_ns": 0.81, "cal_cycles": 24, "power_mw": 1.37, "trim_hi": 2, "trim_lo": -1}
FAILED = "the post of bench slicer exited with 1: error: DONE never rises; see build/x/post.log"


def where(swing, rate):
    return f"tt rate={rate:.1f} swing={swing}"


def folder_name(swing, rate):
    return f"tt_rate_{rate:.1f}_swing_{swing}"


def make_run(tmp_path, points, values=HEADER, time_line="wall 3600.5 s, user 9000 s, system 60 s"):
    """A run folder; points maps (swing, rate) to figures, or to a failure line."""
    spec = tmp_path / "runs" / "spec"
    (spec / "slicer").mkdir(parents=True)
    lines = []
    for (swing, rate), outcome in points.items():
        run = spec / "slicer" / folder_name(swing, rate)
        run.mkdir()
        if isinstance(outcome, str):
            lines.append(f"slicer {where(swing, rate)}: {outcome}")
            (run / "post.log").write_text("error: DONE never rises\n")
        else:
            lines.append(f"slicer {where(swing, rate)}: " + ", ".join(f"{k}={v:.5g}" for k, v in outcome.items()))
            (run / "post.log").write_text("".join(f"{k} = {v:.6g}\n" for k, v in outcome.items()))
    lines.append("row errors, not measured: 1 of 4 runs gave no value")
    (tmp_path / "signoff.log").write_text("\n".join(lines) + "\n")
    if values is not None:
        (spec / "values.csv").write_text(values)
    (tmp_path / "run.txt").write_text("commit: 0123abcd\ncommand: make sweep JOBS=3\n"
                                      "signoff: signoff sim signoff/surslice.toml slicer --corner tt\n"
                                      "corner: tt\ndate: Sun Dec 20 13:00:00 UTC 2026\n")
    (tmp_path / "time.txt").write_text(f"Command exited with non-zero status 1\n{time_line}\n")
    return str(tmp_path)


def by_point(table):
    return {(entry["swing"], entry["rate"]): entry for entry in table}


def test_known_answer(tmp_path):
    errors = dict(GOOD, errors=29, trim_hi=4)
    folder = make_run(tmp_path, {(0.25, 250e6): GOOD, (0.25, 750e6): errors,
                                 (0.5, 250e6): GOOD, (0.5, 750e6): FAILED})
    table = by_point(sweep.tabulate(folder, SWINGS, RATES))
    assert table[(0.25, 250e6)]["errors"] == 0
    assert table[(0.25, 750e6)]["errors"] == 29
    assert table[(0.25, 750e6)]["trim_hi"] == 4
    assert table[(0.5, 250e6)]["cal_cycles"] == 24
    assert table[(0.5, 250e6)]["trim_lo"] == -1
    assert table[(0.5, 250e6)]["power_mw"] == pytest.approx(1.37)
    assert table[(0.5, 250e6)]["done"] == "yes"
    assert table[(0.5, 750e6)]["status"] == "failed"
    assert table[(0.5, 750e6)]["done"] == "no"
    assert "errors" not in table[(0.5, 750e6)]
    assert table[(0.5, 750e6)]["reason"].endswith("DONE never rises")


def test_grid_order_is_swing_then_rate(tmp_path):
    folder = make_run(tmp_path, {point: GOOD for point in [(s, r) for s in SWINGS for r in RATES]})
    table = sweep.tabulate(folder, SWINGS, RATES)
    assert [(entry["swing"], entry["rate"]) for entry in table] == [(s, r) for s in SWINGS for r in RATES]


def test_missing_point_is_a_failure_and_not_zero(tmp_path):
    folder = make_run(tmp_path, {(0.25, 250e6): GOOD, (0.5, 250e6): GOOD, (0.5, 750e6): GOOD})
    table = by_point(sweep.tabulate(folder, SWINGS, RATES))
    missing = table[(0.25, 750e6)]
    assert missing["status"] == "failed"
    assert "errors" not in missing
    assert "no run" in missing["reason"]


def test_timed_out_point_keeps_its_reason(tmp_path):
    folder = make_run(tmp_path, {(0.25, 250e6): GOOD, (0.25, 750e6): "ngspice timed out after 25 minutes"})
    table = by_point(sweep.tabulate(folder, SWINGS, RATES))
    assert table[(0.25, 750e6)]["reason"] == "ngspice timed out after 25 minutes"
    assert table[(0.25, 750e6)]["done"] == ""


def test_post_log_without_error_count_is_a_failure(tmp_path):
    folder = make_run(tmp_path, {(0.25, 250e6): GOOD})
    (tmp_path / "runs" / "spec" / "slicer" / folder_name(0.25, 250e6) / "post.log").write_text("cal_cycles = 24\n")
    with pytest.raises(sweep.SweepError):
        sweep.tabulate(folder, SWINGS, RATES)


def test_missing_values_file_fails(tmp_path):
    folder = make_run(tmp_path, {(0.25, 250e6): GOOD}, values=None)
    with pytest.raises(sweep.SweepError, match="no values file"):
        sweep.tabulate(folder, SWINGS, RATES)


@pytest.mark.parametrize("values", [
    "row;where;value\n",
    HEADER + f"errors,{where(0.25, 250e6)},zero,errors,schematic\n",
    HEADER + f"errors,{where(0.25, 250e6)},0,errors\n",
    HEADER + "errors,tt rate=fast swing=0.25,0,errors,schematic\n",
])
def test_garbled_values_file_fails(tmp_path, values):
    folder = make_run(tmp_path, {(0.25, 250e6): GOOD}, values=values)
    with pytest.raises(sweep.SweepError):
        sweep.tabulate(folder, SWINGS, RATES)


def test_values_file_and_post_log_must_agree(tmp_path):
    values = HEADER + f"errors,{where(0.25, 250e6)},3,errors,schematic\n"
    folder = make_run(tmp_path, {(0.25, 250e6): GOOD}, values=values)
    with pytest.raises(sweep.SweepError, match="values.csv"):
        sweep.tabulate(folder, SWINGS, RATES)


def test_values_file_rows_of_one_figure_must_agree(tmp_path):
    values = (HEADER + f"errors,{where(0.25, 250e6)},0,errors,schematic\n"
              + f"errors_typical,{where(0.25, 250e6)},1,errors,schematic\n")
    folder = make_run(tmp_path, {(0.25, 250e6): GOOD}, values=values)
    with pytest.raises(sweep.SweepError):
        sweep.tabulate(folder, SWINGS, RATES)


def test_values_file_that_agrees_is_accepted(tmp_path):
    values = (HEADER + f"errors,{where(0.25, 250e6)},0,errors,schematic\n"
              + f"power,{where(0.25, 250e6)},1.37,mW,schematic\n")
    folder = make_run(tmp_path, {(0.25, 250e6): GOOD}, values=values)
    assert by_point(sweep.tabulate(folder, SWINGS, RATES))[(0.25, 250e6)]["errors"] == 0


def test_missing_run_record_fails(tmp_path):
    folder = make_run(tmp_path, {(0.25, 250e6): GOOD})
    (tmp_path / "run.txt").write_text("commit: 0123abcd\ncorner: tt\n")
    with pytest.raises(sweep.SweepError, match="command"):
        sweep.read_run(folder)


def test_garbled_time_fails(tmp_path):
    folder = make_run(tmp_path, {(0.25, 250e6): GOOD}, time_line="0:59.99elapsed")
    with pytest.raises(sweep.SweepError):
        sweep.read_run(folder)


def test_cpu_time_adds_user_and_system(tmp_path):
    folder = make_run(tmp_path, {(0.25, 250e6): GOOD})
    assert sweep.read_run(folder)["time"].startswith("60.0 min wall, 151.0 min CPU")


def test_csv_leaves_a_failure_blank_and_names_the_run(tmp_path):
    folder = make_run(tmp_path, {(0.25, 250e6): GOOD, (0.25, 750e6): FAILED,
                                 (0.5, 250e6): dict(GOOD, errors=7), (0.5, 750e6): GOOD})
    path = tmp_path / "sweep.csv"
    sweep.write_csv(str(path), sweep.tabulate(folder, SWINGS, RATES), sweep.read_run(folder))
    text = path.read_text()
    assert "# run: 0123abcd, Sun Dec 20 13:00:00 UTC 2026" in text
    assert "# corner: tt" in text
    rows = list(csv.DictReader(line for line in text.splitlines() if not line.startswith("#")))
    assert [row["errors"] for row in rows] == ["0", "", "7", "0"]
    assert rows[1]["status"] == "failed"
    assert rows[1]["reason"] == "the post of bench slicer exited with 1: error: DONE never rises"
    assert rows[2]["swing_mv"] == "500" and rows[2]["rate_mbps"] == "250"


def test_figures_without_an_error_count_are_a_failure(tmp_path):
    folder = make_run(tmp_path, {(0.25, 250e6): {"cal_cycles": 24, "power_mw": 1.2}})
    entry = by_point(sweep.tabulate(folder, SWINGS, RATES))[(0.25, 250e6)]
    assert entry["status"] == "failed"
    assert "errors" not in entry
    assert "no errors" in entry["reason"]


def write_table(folder, done_at, hi_bits, lo_bits, symbols=40):
    """A slicer.txt with a 4 ns clock, reset released at 10.1 ns and DONE rising at done_at."""
    names = ["time", "v(clk_src)", "v(rst_n)", "v(done)"]
    names += [f"v(th{bit})" for bit in (4, 3, 2, 1, 0)] + [f"v(tl{bit})" for bit in (4, 3, 2, 1, 0)]
    lines = [" ".join(names)]
    for index in range(symbols * 40):
        t = index * 0.1e-9
        clock = 1.8 if 2.5e-9 <= t % 4e-9 < 4e-9 else 0.0
        reset_n = 1.8 if t >= 10.1e-9 else 0.0
        done = 1.8 if done_at is not None and t >= done_at else 0.0
        bits = [1.8 * bit for bit in hi_bits + lo_bits]
        lines.append(" ".join(f"{value:g}" for value in [t, clock, reset_n, done] + bits))
    (folder / "slicer.txt").write_text("\n".join(lines) + "\n")


def test_failed_point_keeps_calibration_of_its_table(tmp_path):
    folder = make_run(tmp_path, {(0.25, 750e6): "the post of bench slicer exited with 1: error: "
                                                "DOUT never changes over the counted decisions"})
    write_table(tmp_path / "runs" / "spec" / "slicer" / folder_name(0.25, 750e6),
                10.5e-9 + 24 * 4e-9 + 0.6e-9, [0, 1, 1, 1, 1], [1, 0, 0, 0, 0])
    entry = by_point(sweep.tabulate(folder, SWINGS, RATES))[(0.25, 750e6)]
    assert entry["status"] == "failed"
    assert "errors" not in entry and "power_mw" not in entry
    assert entry["done"] == "yes"
    assert entry["cal_cycles"] == 25
    assert (entry["trim_hi"], entry["trim_lo"]) == (15, -16)


def test_failed_point_without_done_has_no_cycles(tmp_path):
    folder = make_run(tmp_path, {(0.25, 750e6): "the post of bench slicer exited with 1: error: DONE never rises"})
    write_table(tmp_path / "runs" / "spec" / "slicer" / folder_name(0.25, 750e6), None, [0] * 5, [1] * 5)
    entry = by_point(sweep.tabulate(folder, SWINGS, RATES))[(0.25, 750e6)]
    assert entry["done"] == "no"
    assert "cal_cycles" not in entry
    assert (entry["trim_hi"], entry["trim_lo"]) == (0, -1)


def test_failed_point_without_table_leaves_calibration_blank(tmp_path):
    folder = make_run(tmp_path, {(0.25, 750e6): "ngspice timed out after 25 minutes"})
    entry = by_point(sweep.tabulate(folder, SWINGS, RATES))[(0.25, 750e6)]
    assert entry["done"] == ""
    assert "cal_cycles" not in entry and "trim_hi" not in entry
