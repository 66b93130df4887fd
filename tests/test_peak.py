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


# ===========================================================================
# stimulus
# ===========================================================================
def test_fewest_tops_finds_the_emptiest_window():
    levels = [2, 2, 0, 1, 0, 2, 1, 1, 0, 2]
    assert peak.fewest_tops(levels, 3, 0, 7) == (2, 0)
    assert peak.fewest_tops(levels[::-1], 3, 0, 7) == (1, 0)


def test_fewest_tops_takes_the_first_of_equal_windows():
    assert peak.fewest_tops([1, 2, 1, 1, 2, 1], 2, 0, 4) == (2, 0)


def test_fewest_tops_rejects_a_range_past_the_pattern():
    with pytest.raises(ValueError):
        peak.fewest_tops([0, 1, 2], 2, 0, 2)


def test_median_tops_finds_the_middle_count():
    # counts over starts 0..5 with window 2: 1, 2, 1, 0, 0, 1 -> median 1 first at 0
    levels = [2, 0, 2, 2, 0, 0, 0, 2, 1]
    counts = [sum(1 for level in levels[k:k + 3] if level == 2) for k in range(7)]
    assert counts == [2, 2, 2, 1, 0, 1, 1]
    assert peak.median_tops(levels, 3, 0, 6) == (3, 1)
    assert peak.median_tops(levels[::-1], 3, 0, 6) == (0, 1)


def test_median_tops_differs_from_fewest_tops():
    levels = [2, 2, 2, 0, 0, 0, 2, 2, 2]
    assert peak.fewest_tops(levels, 3, 0, 6) == (3, 0)
    assert peak.median_tops(levels, 3, 0, 6) == (1, 2)


def test_median_tops_rejects_a_range_past_the_pattern():
    with pytest.raises(ValueError):
        peak.median_tops([0, 1, 2], 2, 0, 2)


def test_median_stimulus_holds_six_tops_after_the_step():
    symbols, tops = peak.step_stimulus(peak.median_tops)
    step = peak.LEAD + peak.DROOP + peak.SETTLE
    window = [level for level, _ in symbols[step:step + peak.WINDOW]]
    assert window.count(peak.TOP) == tops == 6
    assert peak.step_stimulus()[1] == 1


def test_step_stimulus_layout():
    symbols, tops = peak.step_stimulus()
    lead = symbols[:peak.LEAD]
    droop = symbols[peak.LEAD:peak.LEAD + peak.DROOP]
    step = peak.LEAD + peak.DROOP + peak.SETTLE
    assert all(symbol == (peak.TOP, peak.SWING_BEFORE) for symbol in lead)
    assert all(level != peak.TOP and swing == peak.SWING_BEFORE for level, swing in droop)
    assert all(swing == peak.SWING_BEFORE for _, swing in symbols[:step])
    assert all(swing == peak.SWING_AFTER for _, swing in symbols[step:])
    window = [level for level, _ in symbols[step:step + peak.WINDOW]]
    assert window.count(peak.TOP) == tops >= 1
    assert peak.step_time() == pytest.approx(step * 4e-9)


def test_pwl_edges_start_at_symbol_boundaries():
    points = peak.pwl_points([(2, 0.25), (2, 0.25), (0, 0.25), (1, 0.5)])
    expected = [(0.0, 1.05), (8e-9, 1.05), (9e-9, 0.8), (12e-9, 0.8), (13e-9, 1.05), (16e-9, 1.05)]
    assert len(points) == len(expected)
    for (time, value), (want_time, want_value) in zip(points, expected):
        assert time == pytest.approx(want_time, abs=1e-15)
        assert value == pytest.approx(want_value, abs=1e-12)


@pytest.mark.parametrize("deck, module", [("peak.sp", "peak"), ("detector.sp", "detector")])
def test_decks_carry_the_generated_source(deck, module):
    text = open(os.path.join(ROOT, "benches", deck)).read()
    generated = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", f"{module}.py"), "pwl"],
                               capture_output=True, text=True, check=True).stdout
    assert generated in text


# ===========================================================================
# figures
# ===========================================================================
def synthetic(droop_mv=3.0, settled=1.295, overshoot=0.0, stop=None):
    """Source and VPK records with a known droop, settled value and overshoot."""
    step = peak.step_time()
    start, end = peak.droop_window()
    stop = stop or step + 140e-9
    time, source, vpk = [], [], []
    for k in range(int(stop / 0.25e-9) + 2):
        t = k * 0.25e-9
        time.append(t)
        source.append(1.05 if t < step else (1.30 if (t - step) % 8e-9 < 4e-9 else 0.925))
        if t <= start:
            value = 1.05
        elif t <= end:
            value = 1.05 - droop_mv * 1e-3 * (t - start) / (end - start)
        elif t < end + 10e-9:
            value = 1.05 - droop_mv * 1e-3 * (1 - (t - end) / 10e-9)
        elif t < step:
            value = 1.05
        elif t < step + 50e-9:
            value = 1.05 + (settled - 1.05) * (t - step) / 50e-9
        else:
            value = settled
        if overshoot and step + 60e-9 <= t <= step + 62e-9:
            value = 1.30 + overshoot
        vpk.append(value)
    return time, vpk, source


def test_known_droop_error_and_overshoot():
    time, vpk, source = synthetic(droop_mv=3.0, settled=1.295, overshoot=0.004)
    error_pct, droop_pct, overshoot_mv = peak.peak_figures(time, vpk, source, 0.8)
    assert droop_pct == pytest.approx(100 * 3.0e-3 / 0.25, rel=1e-3)
    assert error_pct == pytest.approx(100 * 5e-3 / 0.5, rel=1e-3)
    assert overshoot_mv == pytest.approx(4.0, rel=1e-3)


def test_error_is_the_same_above_and_below_the_peak():
    below = peak.peak_figures(*synthetic(settled=1.29), 0.8)
    above = peak.peak_figures(*synthetic(settled=1.31), 0.8)
    assert below[0] == pytest.approx(above[0]) == pytest.approx(2.0, rel=1e-3)
    assert below[2] == pytest.approx(-10.0, abs=1e-6)
    assert above[2] == pytest.approx(10.0, abs=1e-6)


def test_rising_peak_gives_negative_droop():
    _, droop_pct, _ = peak.peak_figures(*synthetic(droop_mv=-1.0), 0.8)
    assert droop_pct == pytest.approx(-0.4, rel=1e-3)


def test_short_record_fails():
    time, vpk, source = synthetic(stop=peak.step_time() + 50e-9)
    with pytest.raises(wave.WaveError):
        peak.peak_figures(time, vpk, source, 0.8)


def test_missing_dc_point_fails():
    time, vpk, source = synthetic()
    vpk[0] = 0.0
    with pytest.raises(wave.WaveError):
        peak.peak_figures(time, vpk, source, 0.8)


def test_missing_step_fails():
    time, vpk, _ = synthetic()
    with pytest.raises(wave.WaveError):
        peak.peak_figures(time, vpk, [1.05] * len(time), 0.8)


def test_rest_figures_read_the_end_of_the_lead():
    time, vpk, source = synthetic()
    start = peak.droop_window()[0]
    vpk = [v + (0.004 if t <= start else 0.0) for t, v in zip(time, vpk)]
    vx = [1.45 - (0.2 if peak.step_time() + 10e-9 <= t <= peak.step_time() + 12e-9 else 0.0) for t in time]
    rest_error, vx_rest, vx_low = peak.rest_figures(time, vpk, vx, source)
    assert rest_error == pytest.approx(0.004, abs=1e-9)
    assert vx_rest == pytest.approx(1.45)
    assert vx_low == pytest.approx(1.25)


def test_rest_error_has_the_sign_of_vpk_less_the_peak():
    time, vpk, source = synthetic()
    low = [v - 0.003 for v in vpk]
    assert peak.rest_figures(time, low, [1.45] * len(time), source)[0] == pytest.approx(-0.003, abs=1e-9)


def test_hold_currents_skip_the_first_half_of_the_droop():
    start, stop = peak.droop_window()
    middle = 0.5 * (start + stop)
    time = [k * 0.5e-9 for k in range(int(stop / 0.5e-9) + 3)]
    charge = [50e-9 if t < middle else 3e-9 for t in time]
    bleed = [40e-9 if t < middle else 15e-9 for t in time]
    leakage, sink = peak.hold_currents(time, charge, bleed)
    assert leakage == pytest.approx(3e-9, rel=0.02)
    assert sink == pytest.approx(15e-9, rel=0.02)


def test_hold_leakage_keeps_its_sign():
    start, stop = peak.droop_window()
    time = [k * 0.5e-9 for k in range(int(stop / 0.5e-9) + 3)]
    leakage, _ = peak.hold_currents(time, [-1e-9] * len(time), [15e-9] * len(time))
    assert leakage == pytest.approx(-1e-9, rel=1e-6)
    leakage, _ = peak.hold_currents(time, [4e-9] * len(time), [15e-9] * len(time))
    assert leakage == pytest.approx(4e-9, rel=1e-6)


def test_missing_bleed_fails():
    start, stop = peak.droop_window()
    time = [k * 0.5e-9 for k in range(int(stop / 0.5e-9) + 3)]
    with pytest.raises(wave.WaveError):
        peak.hold_currents(time, [-1e-9] * len(time), [0.0] * len(time))


def test_script_fails_without_a_table(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def write_run(folder, columns=None):
    time, vpk, source = synthetic(droop_mv=2.0, settled=1.305)
    _, vpk_median, _ = synthetic(droop_mv=2.0, settled=1.29)
    names = columns or ["v(vpk)", "v(dsrc)", "v(fsrc)", "v(xp.vx)", "v(vpkm)", "v(dsrcm)", peak.CHARGE_ID, peak.BLEED_ID]
    lines = [" time " + " ".join(names)]
    for t, v, s, m in zip(time, vpk, source, vpk_median):
        row = {"v(vpk)": v, "v(dsrc)": s, "v(fsrc)": 0.8, "v(xp.vx)": 1.45, "v(vpkm)": m, "v(dsrcm)": s,
               peak.CHARGE_ID: 2e-9, peak.BLEED_ID: 16e-9}
        lines.append(f" {t:.6e} " + " ".join(f"{row[name]:.9f}" for name in names))
    (folder / "peak.txt").write_text("\n".join(lines) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_script_reads_a_table(tmp_path):
    write_run(tmp_path)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["droop_pct"]) == pytest.approx(0.8, rel=1e-3)
    assert float(values["error_pct"]) == pytest.approx(1.0, rel=1e-3)
    assert float(values["error_median_pct"]) == pytest.approx(2.0, rel=1e-3)
    assert float(values["top_symbols_median"]) == 6
    assert float(values["vx_v"]) == pytest.approx(1.45)
    assert float(values["rest_error_mv"]) == pytest.approx(0.0, abs=1e-6)
    assert float(values["hold_leakage_na"]) == pytest.approx(2.0, rel=1e-6)
    assert float(values["bleed_na"]) == pytest.approx(16.0, rel=1e-6)


def test_script_fails_without_the_median_copy(tmp_path):
    write_run(tmp_path, columns=["v(vpk)", "v(dsrc)", "v(fsrc)", "v(xp.vx)"])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout
