# ---------------------------------------------------------------------------
# test_startup.py  bias start-up settling time
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import pytest

from post import startup, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "post", "startup.py")


def record(current, stop=12e-6, step=2e-9):
    time = [k * step for k in range(int(round(stop / step)) + 1)]
    return time, [current(t) for t in time]


def test_first_order_rise_settles_at_three_time_constants():
    tau = 1e-6
    time, current = record(lambda t: 10e-6 * (1 - math.exp(-t / tau)))
    assert startup.settle_time(time, current) == pytest.approx(tau * math.log(20), rel=0.005)


def test_decay_from_above_settles_at_three_time_constants():
    tau = 0.5e-6
    time, current = record(lambda t: 10e-6 * (1 + math.exp(-t / tau)))
    assert startup.settle_time(time, current) == pytest.approx(tau * math.log(20), rel=0.005)


def test_late_start_counts_from_the_record_start():
    tau, delay = 0.2e-6, 4e-6
    time, current = record(lambda t: 0.0 if t < delay else 8e-6 * (1 - math.exp(-(t - delay) / tau)))
    assert startup.settle_time(time, current) == pytest.approx(delay + tau * math.log(20), rel=0.005)


def test_settled_record_returns_its_start():
    time, current = record(lambda t: 10e-6)
    assert startup.settle_time(time, current) == 0.0


def test_bias_that_never_starts_fails():
    time, current = record(lambda t: 1e-12)
    with pytest.raises(wave.WaveError):
        startup.settle_time(time, current)


def test_current_still_moving_fails():
    time, current = record(lambda t: 10e-6 * t / 12e-6)
    with pytest.raises(wave.WaveError):
        startup.settle_time(time, current)


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def test_script_reports_settle_time(tmp_path):
    time, current = record(lambda t: 10e-6 * (1 - math.exp(-t / 1e-6)))
    lines = [" time i(vmon) v(vdd)"] + [f" {t:.6e} {i:.6e} 1.8" for t, i in zip(time, current)]
    (tmp_path / "startup.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["settle_us"]) == pytest.approx(math.log(20), rel=0.005)
    assert float(values["reference_ua"]) == pytest.approx(10, rel=0.001)


def test_missing_table_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_garbled_table_fails(tmp_path):
    (tmp_path / "startup.txt").write_text(" time i(vmon) v(vdd)\n 0 1e-5\n")
    assert run(tmp_path).returncode != 0
