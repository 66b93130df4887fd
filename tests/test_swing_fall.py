# ---------------------------------------------------------------------------
# test_swing_fall.py  tap recovery after the swing falls
# ---------------------------------------------------------------------------
import subprocess
import sys
import os

import pytest

from post import swing_fall, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOOR = 0.8
FALL = 1e-6
RATE = 16e3


def ramp(excess, rate, time):
    """A tap that sits excess above its ideal value until the fall, then falls at rate to it."""
    return [max(0.0, excess - rate * max(0.0, t - FALL)) for t in time]


def taps(time, excess75=0.1875, excess25=0.0625, rate75=RATE, rate25=RATE):
    ideal75, ideal25 = FLOOR + 0.75 * 0.25, FLOOR + 0.25 * 0.25
    v75 = [ideal75 + e for e in ramp(excess75, rate75, time)]
    v25 = [ideal25 + e for e in ramp(excess25, rate25, time)]
    return v75, v25


TIME = [index * 10e-9 for index in range(2001)]


def test_recovery_of_a_linear_fall():
    v75, v25 = taps(TIME)
    settled, opened = swing_fall.recovery(TIME, v75, v25, FLOOR, FALL)
    assert settled == pytest.approx((0.1875 - 0.0125) / RATE, abs=0.02e-6)
    assert opened == pytest.approx((0.1875 - 0.0625) / RATE, abs=0.02e-6)


@pytest.mark.parametrize("slow", ["hi", "lo"])
def test_slower_tap_sets_the_recovery_in_either_order(slow):
    fast, slow_rate = RATE, RATE / 2
    if slow == "hi":
        v75, v25 = taps(TIME, 0.1, 0.1, slow_rate, fast)
    else:
        v75, v25 = taps(TIME, 0.1, 0.1, fast, slow_rate)
    settled, _ = swing_fall.recovery(TIME, v75, v25, FLOOR, FALL)
    assert settled == pytest.approx((0.1 - 0.0125) / slow_rate, abs=0.02e-6)


def test_open_time_reads_the_lower_tap_against_the_middle_level():
    v75, v25 = taps(TIME, 0.03, 0.1)
    _, opened = swing_fall.recovery(TIME, v75, v25, FLOOR, FALL)
    assert opened == pytest.approx((0.1 - 0.0625) / RATE, abs=0.02e-6)


def test_eye_opens_where_the_taps_never_recover():
    ideal75 = FLOOR + 0.75 * 0.25
    v75 = [ideal75 + max(-0.02, 0.1 - RATE * max(0.0, t - FALL)) for t in TIME]
    v25 = taps(TIME, 0.0, 0.0)[1]
    with pytest.raises(swing_fall.NotRecovered):
        swing_fall.recovery(TIME, v75, v25, FLOOR, FALL)
    assert swing_fall.open_time(TIME, v75, v25, FLOOR, FALL) == pytest.approx((0.1 - 0.0625) / RATE, abs=0.02e-6)


def test_taps_already_inside_recover_at_once():
    v75, v25 = taps(TIME, 0.0, 0.0)
    assert swing_fall.recovery(TIME, v75, v25, FLOOR, FALL) == (0.0, 0.0)


def test_a_record_too_short_fails():
    v75, v25 = taps(TIME, 0.5, 0.0)
    with pytest.raises(swing_fall.NotRecovered):
        swing_fall.recovery(TIME, v75, v25, FLOOR, FALL)


@pytest.mark.parametrize("hi, lo, expected", [(0.015, -0.005, 6.0), (0.005, -0.015, -6.0)])
def test_settled_error_is_the_larger_tap_error_with_its_sign(hi, lo, expected):
    v75 = [FLOOR + 0.75 * 0.25 + hi] * len(TIME)
    v25 = [FLOOR + 0.25 * 0.25 + lo] * len(TIME)
    assert swing_fall.settled_error(TIME, v75, v25, FLOOR) == pytest.approx(expected, abs=1e-6)


def test_fall_marker_must_rise_once():
    marker = [0.0 if t < FALL else 1.0 for t in TIME]
    assert swing_fall.fall_time(TIME, marker) == pytest.approx(FALL, abs=10e-9)
    with pytest.raises(wave.WaveError):
        swing_fall.fall_time(TIME, [0.0] * len(TIME))
    twice = [1.0 if 0.5e-6 < t < 0.6e-6 or t > FALL else 0.0 for t in TIME]
    with pytest.raises(wave.WaveError):
        swing_fall.fall_time(TIME, twice)


def run_post(folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post", "swing_fall.py")],
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_post_prints_the_figures(tmp_path):
    v75, v25 = taps(TIME)
    with open(tmp_path / "swing_fall.txt", "w") as handle:
        handle.write("time v(vtop) v(v75) v(v25) v(fsrc) v(fall)\n")
        for t, a, b in zip(TIME, v75, v25):
            handle.write(f"{t:.6e} {FLOOR + (a - FLOOR) / 0.75:.6f} {a:.6f} {b:.6f} {FLOOR} "
                         f"{0.0 if t < FALL else 1.0}\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["recovery_us"]) == pytest.approx(10.9375, abs=0.02)
    assert float(figures["open_us"]) == pytest.approx(7.8125, abs=0.02)
    assert float(figures["recovered"]) == 1
    assert float(figures["settled_error_pct"]) == pytest.approx(0.0, abs=0.01)


def test_post_reports_a_tap_that_never_recovers(tmp_path):
    v75, v25 = taps(TIME, 0.5, 0.0)
    with open(tmp_path / "swing_fall.txt", "w") as handle:
        handle.write("time v(vtop) v(v75) v(v25) v(fsrc) v(fall)\n")
        for t, a, b in zip(TIME, v75, v25):
            handle.write(f"{t:.6e} 1.0 {a:.6f} {b:.6f} {FLOOR} {0.0 if t < FALL else 1.0}\n")
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["recovered"]) == 0
    assert "recovery_us" not in figures
    assert float(figures["opened"]) == 0
    assert float(figures["settled_error_pct"]) > 5


def test_post_fails_without_its_table(tmp_path):
    assert run_post(tmp_path).returncode != 0


def test_post_fails_on_a_garbled_table(tmp_path):
    (tmp_path / "swing_fall.txt").write_text("time v(vtop) v(v75) v(v25) v(fsrc) v(fall)\n0 1 x 1 0.8 0\n")
    assert run_post(tmp_path).returncode != 0


def test_fall_include_is_current():
    made = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stream.py"), "fall"],
                          check=True, capture_output=True, text=True).stdout
    with open(os.path.join(ROOT, "benches", "fall.inc")) as handle:
        assert handle.read() == made


def test_fall_marker_matches_the_stream():
    import stream
    with open(os.path.join(ROOT, "benches", "swing_fall.sp")) as handle:
        deck = handle.read()
    assert f"{{{stream.FALL_SYMBOLS}*tsym}}" in deck
