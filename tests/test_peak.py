# ---------------------------------------------------------------------------
# test_peak.py  peak bench stimulus and figures
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from post import peak, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "post", "peak.py")
SPAN_AFTER = 0.5
SPAN_BEFORE = 0.25


# ===========================================================================
# stimulus
# ===========================================================================
def test_window_wraps_round_the_pattern():
    assert peak.window([0, 1, 2, 1], 3, 3) == [1, 0, 1]
    assert peak.window([0, 1, 2, 1], -1, 2) == [1, 0]


def test_first_top_and_opening_run():
    levels = [2, 2, 1, 0, 2] + [1] * 30
    assert peak.first_top(levels, 0) == 0
    assert peak.first_top(levels, 2) == 2
    assert peak.first_top(levels, 5) is None
    assert peak.opening_run(levels, 0) == 2
    assert peak.opening_run(levels, 2) == 0


def rules_pattern():
    """200 symbols where each rule picks its own start.

    Tops at 10 to 18 (five), a single top at 100, and a run of three at 150.
    """
    levels = [1] * 200
    for index in (10, 12, 14, 16, 18, 100, 150, 151, 152):
        levels[index] = 2
    return levels


def test_step_starts_follow_their_rules():
    # most tops: start 0 holds all five; fewest: 17 holds only 18; latest
    # first top: 76 meets 100 as its last symbol; opening run: 150
    assert peak.step_starts(rules_pattern()) == [0, 17, 76, 150]


def test_step_starts_of_the_reversed_pattern():
    # the tops sit at 181 to 189, 99 and 47 to 49; start 23 is both the
    # fewest and the latest first top, and is listed once
    assert peak.step_starts(rules_pattern()[::-1]) == [165, 23, 47]


@pytest.mark.parametrize("rule", [peak.step_starts, peak.droop_start, peak.run_droop_start])
def test_starts_need_a_top(rule):
    with pytest.raises(ValueError):
        rule([1, 0] * 30)


def test_step_starts_of_the_pattern():
    levels = peak.pattern()
    starts = peak.step_starts(levels)
    assert len(starts) == 4
    counts = [peak.top_count(levels, start) for start in range(len(levels))]
    assert peak.top_count(levels, starts[0]) == max(counts)
    assert peak.top_count(levels, starts[1]) == min(c for c in counts if c)


def test_pattern_is_one_period_of_the_precoded_prbs7():
    levels = peak.pattern()
    assert len(levels) == peak.PERIOD == 254
    assert set(levels) == {0, 1, 2}


def test_step_symbols_layout():
    levels = peak.pattern()
    start = peak.step_starts(levels)[0]
    symbols = peak.step_symbols(levels, start)
    assert len(symbols) == peak.LEAD + peak.RUN + peak.AFTER
    assert symbols[:peak.LEAD] == [(peak.TOP, peak.SWING_BEFORE)] * peak.LEAD
    event = peak.LEAD + peak.RUN
    assert all(swing == peak.SWING_BEFORE for _, swing in symbols[:event])
    assert all(swing == peak.SWING_AFTER for _, swing in symbols[event:])
    assert [level for level, _ in symbols[event:event + peak.WINDOW]] == peak.window(levels, start)
    assert [level for level, _ in symbols[peak.LEAD:event]] == peak.window(levels, start - peak.RUN, peak.RUN)


def test_droop_start_follows_the_longest_run_of_tops():
    levels = [1] * 50
    for index in (10, 11, 12, 30):
        levels[index] = 2
    assert peak.droop_start(levels) == 14
    assert peak.window(levels, 14, peak.RUN)[-4:] == [2, 2, 2, 1]
    assert peak.droop_start(levels[::-1]) == 41
    assert peak.window(levels[::-1], 41, peak.RUN)[-4:] == [2, 2, 2, 1]


def test_run_droop_start_ends_before_the_longest_runs_last_top():
    levels = [1] * 50
    for index in (10, 11, 12, 30):
        levels[index] = 2
    assert peak.run_droop_start(levels) == 12
    assert peak.window(levels, 12, peak.RUN)[-3:] == [1, 2, 2]
    assert peak.run_droop_start(levels[::-1]) == 39
    assert peak.window(levels[::-1], 39, peak.RUN)[-3:] == [1, 2, 2]


def test_longest_run_end_takes_the_first_of_equal_runs():
    levels = [1] * 50
    for index in (10, 11, 30, 31):
        levels[index] = 2
    assert peak.longest_run_end(levels) == 11
    assert peak.longest_run_end(levels[::-1]) == 19


def test_droop_symbols_hold_a_single_top():
    levels = peak.pattern()
    symbols = peak.droop_symbols(levels, peak.droop_start(levels))
    event = peak.LEAD + peak.RUN
    assert len(symbols) == peak.LEAD + peak.RUN + peak.AFTER
    assert all(swing == peak.SWING_BEFORE for _, swing in symbols)
    assert symbols[event - 1][0] != peak.TOP
    assert symbols[event][0] == peak.TOP
    assert all(level != peak.TOP for level, _ in symbols[event + 1:event + 1 + peak.DROOP])


def test_run_droop_symbols_follow_the_whole_run():
    levels = peak.pattern()
    symbols = peak.droop_symbols(levels, peak.run_droop_start(levels))
    event = peak.LEAD + peak.RUN
    assert len(symbols) == peak.LEAD + peak.RUN + peak.AFTER
    assert [level for level, _ in symbols[event - 6:event + 1]] == [peak.TOP] * 7
    assert symbols[event - 7][0] != peak.TOP
    assert all(level != peak.TOP for level, _ in symbols[event + 1:event + 1 + peak.DROOP])


def test_droop_copies_of_the_pattern():
    assert [(name, node) for name, node, _ in peak.droop_copies()] == [("xd", "dsrcd"), ("xr", "dsrcr")]
    levels = peak.pattern()
    assert peak.droop_copies()[0][2] == peak.droop_start(levels) == peak.run_droop_start(levels) + 2


def test_pwl_edges_start_at_symbol_boundaries():
    points = peak.pwl_points([(2, 0.25), (2, 0.25), (0, 0.25), (1, 0.5)])
    expected = [(0.0, 1.05), (8e-9, 1.05), (9e-9, 0.8), (12e-9, 0.8), (13e-9, 1.05), (16e-9, 1.05)]
    assert len(points) == len(expected)
    for (time, value), (want_time, want_value) in zip(points, expected):
        assert time == pytest.approx(want_time, abs=1e-15)
        assert value == pytest.approx(want_value, abs=1e-12)


def test_committed_include_is_current():
    made = subprocess.run([sys.executable, SCRIPT, "pwl"], capture_output=True, text=True, check=True).stdout
    with open(os.path.join(ROOT, "benches", "peak.inc")) as handle:
        assert handle.read() == made


def test_deck_carries_every_copy_of_the_include():
    deck = open(os.path.join(ROOT, "benches", "peak.sp")).read()
    for name, node, _ in peak.step_copies():
        assert f"{name.upper()}   VDD {node.upper()} " in deck
    for name, node, _ in peak.droop_copies():
        assert f"{name.upper()}    VDD {node.upper()} " in deck


# ===========================================================================
# figures
# ===========================================================================
STEP = 0.25e-9


def step_record(settled=1.305, overshoot=0.0, late=0.0, end=None):
    """Step copy: lead peak 1.05 V, step to 1.30 V, VPK settling at a known value.

    With late, VPK moves by that much 150 ns after the step.
    """
    event = peak.event_time()
    end = end or peak.record_end()
    time, vpk, source = [], [], []
    for index in range(int(round(end / STEP)) + 1):
        moment = index * STEP
        time.append(moment)
        after = moment >= event
        source.append(1.30 if after and (moment - event) % 8e-9 < 4e-9 else (1.05 if not after else 0.925))
        if not after:
            value = 1.05
        elif moment < event + 50e-9:
            value = 1.05 + (settled - 1.05) * (moment - event) / 50e-9
        else:
            value = settled
        if overshoot and event + 20e-9 <= moment <= event + 22e-9:
            value = 1.30 + overshoot
        if late and moment >= event + 150e-9:
            value += late
        vpk.append(value)
    return time, vpk, source


def test_step_error_of_a_known_record():
    error, overshoot = peak.step_error(*step_record(settled=1.305, overshoot=0.004), 0.8)
    assert error == pytest.approx(100 * 0.005 / SPAN_AFTER, rel=1e-6)
    assert overshoot == pytest.approx(0.005, rel=1e-6)


def test_step_error_is_the_same_above_and_below_the_peak():
    below, under = peak.step_error(*step_record(settled=1.29), 0.8)
    above, over = peak.step_error(*step_record(settled=1.31), 0.8)
    assert below == pytest.approx(above) == pytest.approx(2.0, rel=1e-6)
    assert under == pytest.approx(-0.01, abs=1e-9)
    assert over == pytest.approx(0.01, abs=1e-9)


def test_step_error_counts_the_whole_record_after_100_ns():
    error, _ = peak.step_error(*step_record(settled=1.30, late=-0.008), 0.8)
    assert error == pytest.approx(100 * 0.008 / SPAN_AFTER, rel=1e-6)


def test_step_error_ignores_the_first_100_ns():
    error, overshoot = peak.step_error(*step_record(settled=1.30, overshoot=0.02), 0.8)
    assert error == pytest.approx(0.0, abs=1e-9)
    assert overshoot == pytest.approx(0.02, rel=1e-6)


def test_short_step_record_fails():
    with pytest.raises(wave.WaveError):
        peak.step_error(*step_record(end=peak.event_time() + 120e-9), 0.8)


def test_step_without_a_step_fails():
    time, vpk, _ = step_record()
    with pytest.raises(wave.WaveError):
        peak.step_error(time, vpk, [1.05] * len(time), 0.8)


def test_missing_dc_point_fails():
    time, vpk, source = step_record()
    vpk[0] = 0.9
    with pytest.raises(wave.WaveError):
        peak.step_error(time, vpk, source, 0.8)


def droop_record(drop=0.004, dip_edge=None, end=None):
    """Droop copy: single top at the event, then VPK falls linearly by drop over DROOP symbols.

    With dip_edge, VPK dips a further 3 mV for 1 ns around that clock edge.
    """
    event = peak.event_time()
    end = end or peak.record_end()
    time, vpk, source = [], [], []
    for index in range(int(round(end / STEP)) + 1):
        moment = index * STEP
        time.append(moment)
        top = moment < peak.LEAD * peak.SYMBOL or event <= moment < event + peak.SYMBOL
        source.append(1.05 if top else 0.925)
        start = event + peak.CLOCK
        if moment <= start:
            value = 1.05
        else:
            value = 1.05 - drop * min(1.0, (moment - start) / (peak.DROOP * peak.SYMBOL))
        if dip_edge is not None and abs(moment - (start + dip_edge * peak.SYMBOL)) <= 0.5e-9:
            value -= 0.003
        vpk.append(value)
    return time, vpk, source


def test_droop_of_a_known_record():
    assert peak.droop(*droop_record(drop=0.004), 0.8) == pytest.approx(100 * 0.004 / SPAN_BEFORE, rel=1e-6)


def test_droop_reads_the_lowest_clock_edge():
    plain = peak.droop(*droop_record(drop=0.002), 0.8)
    dipped = peak.droop(*droop_record(drop=0.002, dip_edge=5), 0.8)
    assert plain == pytest.approx(0.8, rel=1e-6)
    assert dipped == pytest.approx(100 * (0.002 * 5 / 32 + 0.003) / SPAN_BEFORE, rel=1e-6)


def test_rising_peak_gives_negative_droop():
    # the lowest edge is then the first after the top
    assert peak.droop(*droop_record(drop=-0.001), 0.8) == pytest.approx(-100 * 0.001 / 32 / SPAN_BEFORE, rel=1e-6)


def test_droop_record_short_of_the_last_edge_fails():
    with pytest.raises(wave.WaveError):
        peak.droop(*droop_record(end=peak.event_time() + 20 * peak.SYMBOL), 0.8)


def test_droop_without_the_top_fails():
    time, vpk, source = droop_record()
    source = [1.05 if moment < peak.LEAD * peak.SYMBOL else 0.925 for moment in time]
    with pytest.raises(wave.WaveError):
        peak.droop(time, vpk, source, 0.8)


def test_rest_figures_read_the_end_of_the_lead():
    time, vpk, source = droop_record()
    vpk = [value + 0.004 for value in vpk]
    rest_error, vx = peak.rest_figures(time, vpk, [1.45] * len(time), source)
    assert rest_error == pytest.approx(0.004, abs=1e-9)
    assert vx == pytest.approx(1.45)
    low, _ = peak.rest_figures(time, [value - 0.007 for value in vpk], [1.45] * len(time), source)
    assert low == pytest.approx(-0.003, abs=1e-9)


def test_lowest_vx_reads_the_window_after_the_step():
    event = peak.event_time()
    time = [index * STEP for index in range(int(peak.record_end() / STEP))]
    vx = [1.45 - (0.2 if event + 10e-9 <= moment <= event + 12e-9 else 0.0)
          - (0.5 if moment < event else 0.0) for moment in time]
    assert peak.lowest_vx(time, vx) == pytest.approx(1.25)


def hold_time():
    return [index * 0.5e-9 for index in range(int(peak.record_end() / 0.5e-9))]


def test_hold_currents_skip_the_first_half_of_the_droop():
    start = peak.event_time() + peak.SYMBOL
    middle = start + 0.5 * peak.DROOP * peak.SYMBOL
    time = hold_time()
    charge = [50e-9 if moment < middle else 3e-9 for moment in time]
    bleed = [40e-9 if moment < middle else 15e-9 for moment in time]
    leakage, sink = peak.hold_currents(time, charge, bleed)
    assert leakage == pytest.approx(3e-9, rel=0.02)
    assert sink == pytest.approx(15e-9, rel=0.02)


def test_hold_leakage_keeps_its_sign():
    time = hold_time()
    assert peak.hold_currents(time, [-1e-9] * len(time), [15e-9] * len(time))[0] == pytest.approx(-1e-9)
    assert peak.hold_currents(time, [4e-9] * len(time), [15e-9] * len(time))[0] == pytest.approx(4e-9)


def test_missing_bleed_fails():
    time = hold_time()
    with pytest.raises(wave.WaveError):
        peak.hold_currents(time, [-1e-9] * len(time), [0.0] * len(time))


def test_worst_picks_the_largest_error_in_either_order():
    assert peak.worst({3: (1.2, 0.004), 7: (2.5, -0.002)}) == (7, 2.5, 0.004)
    assert peak.worst({7: (2.5, -0.002), 3: (1.2, 0.004)}) == (7, 2.5, 0.004)
    assert peak.worst({3: (2.5, 0.001), 7: (1.2, 0.004)}) == (3, 2.5, 0.004)


def test_worst_of_no_copy_fails():
    with pytest.raises(wave.WaveError):
        peak.worst({})


# ===========================================================================
# script
# ===========================================================================
def write_run(folder, drop_column=None, worst_copy=2, run_drop=0.003):
    time, droop_vpk, droop_source = droop_record(drop=0.002)
    _, run_vpk, run_source = droop_record(drop=run_drop)
    _, step_vpk, step_source = step_record(settled=1.302)
    _, bad_vpk, _ = step_record(settled=1.29)
    columns = {"time": time, "v(fsrc)": [0.8] * len(time), "v(xd.vpk)": droop_vpk, "v(dsrcd)": droop_source,
               "v(xr.vpk)": run_vpk, "v(dsrcr)": run_source,
               "v(xd.xp.vx)": [1.45] * len(time), peak.CHARGE_ID: [2e-9] * len(time),
               peak.BLEED_ID: [16e-9] * len(time)}
    for index in range(1, 5):
        columns[f"v(xs{index}.vpk)"] = bad_vpk if index == worst_copy else step_vpk
        columns[f"v(dsrc{index})"] = step_source
        columns[f"v(xs{index}.xp.vx)"] = [1.40 - 0.01 * index] * len(time)
    if drop_column:
        del columns[drop_column]
    names = list(columns)
    lines = [" " + " ".join(names)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value:.9e}" for value in row))
    (folder / "peak.txt").write_text("\n".join(lines) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_script_reads_a_table(tmp_path):
    write_run(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["error_pct"]) == pytest.approx(2.0, rel=1e-4)
    assert int(float(values["worst_start"])) == peak.step_starts(peak.pattern())[1]
    assert float(values["overshoot_mv"]) == pytest.approx(2.0, rel=1e-3)
    assert float(values["droop_pct"]) == pytest.approx(1.2, rel=1e-4)
    assert float(values["droop_single_pct"]) == pytest.approx(0.8, rel=1e-4)
    assert float(values["droop_run_pct"]) == pytest.approx(1.2, rel=1e-4)
    assert float(values["rest_error_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(values["vx_v"]) == pytest.approx(1.45)
    assert float(values["vx_low_v"]) == pytest.approx(1.36)
    assert float(values["hold_leakage_na"]) == pytest.approx(2.0, rel=1e-6)
    assert float(values["bleed_na"]) == pytest.approx(16.0, rel=1e-6)


def test_script_names_the_worst_copy(tmp_path):
    write_run(tmp_path, worst_copy=4)
    values = dict(line.split(" = ") for line in run_script(tmp_path).stdout.splitlines())
    assert int(float(values["worst_start"])) == peak.step_starts(peak.pattern())[3]


def test_script_takes_the_larger_droop_in_either_order(tmp_path):
    write_run(tmp_path, run_drop=0.001)
    values = dict(line.split(" = ") for line in run_script(tmp_path).stdout.splitlines())
    assert float(values["droop_pct"]) == pytest.approx(0.8, rel=1e-4)
    assert float(values["droop_run_pct"]) == pytest.approx(0.4, rel=1e-4)


@pytest.mark.parametrize("column", ["v(xs3.vpk)", "v(xd.vpk)", "v(xr.vpk)", "v(dsrcr)", "v(dsrc1)",
                                    peak.BLEED_ID])
def test_script_fails_without_a_column(tmp_path, column):
    write_run(tmp_path, drop_column=column)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_script_fails_without_a_table(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_script_fails_on_a_garbled_table(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "peak.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "peak.txt").write_text("\n".join(text) + "\n")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout
