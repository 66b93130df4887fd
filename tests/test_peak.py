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


def test_script_fails_without_a_table(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "error_pct" not in result.stdout


def test_script_reads_a_table(tmp_path):
    time, vpk, source = synthetic(droop_mv=2.0, settled=1.305)
    lines = [" time v(vpk) v(dsrc) v(fsrc)"]
    lines += [f" {t:.6e} {v:.9f} {s:.4f} 0.8" for t, v, s in zip(time, vpk, source)]
    (tmp_path / "peak.txt").write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["droop_pct"]) == pytest.approx(0.8, rel=1e-3)
    assert float(values["error_pct"]) == pytest.approx(1.0, rel=1e-3)
