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


def write_table(folder, nb, nc, names=("i(vmon)", "i(vmnc)")):
    time, nb_current = record(nb)
    _, nc_current = record(nc)
    lines = [" time " + " ".join(names) + " v(vdd)"]
    lines += [f" {t:.6e} {a:.6e} {b:.6e} 1.8" for t, a, b in zip(time, nb_current, nc_current)]
    (folder / "startup.txt").write_text("\n".join(lines) + "\n")


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def rise(final, tau, delay=0.0):
    return lambda t: 0.0 if t < delay else final * (1 - math.exp(-(t - delay) / tau))


def test_script_reports_settle_time_and_both_currents(tmp_path):
    write_table(tmp_path, rise(10e-6, 1e-6), rise(12e-6, 0.5e-6))
    values = figures(run(tmp_path))
    assert values["settle_us"] == pytest.approx(math.log(20), rel=0.005)
    assert values["reference_ua"] == pytest.approx(10, rel=0.001)
    assert values["nc_ua"] == pytest.approx(12, rel=0.001)


def test_settle_time_is_the_later_reference_in_either_order(tmp_path):
    write_table(tmp_path, rise(10e-6, 0.2e-6), rise(9e-6, 0.2e-6, delay=3e-6))
    late_nc = figures(run(tmp_path))
    assert late_nc["settle_us"] == pytest.approx(3 + 0.2 * math.log(20), rel=0.005)
    assert late_nc["nc_ua"] == pytest.approx(9, rel=0.001)

    write_table(tmp_path, rise(10e-6, 0.2e-6, delay=3e-6), rise(9e-6, 0.2e-6))
    late_nb = figures(run(tmp_path))
    assert late_nb["settle_us"] == pytest.approx(3 + 0.2 * math.log(20), rel=0.005)
    assert late_nb["reference_ua"] == pytest.approx(10, rel=0.001)


def test_nc_that_never_starts_fails(tmp_path):
    write_table(tmp_path, rise(10e-6, 1e-6), lambda t: 1e-12)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "i(vmnc)" in result.stderr
    assert "settle_us" not in result.stdout


def test_table_without_the_nc_monitor_fails(tmp_path):
    write_table(tmp_path, rise(10e-6, 1e-6), rise(10e-6, 1e-6), names=("i(vmon)", "i(vx)"))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "nc_ua" not in result.stdout


def test_missing_table_fails(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "settle_us" not in result.stdout


def test_garbled_table_fails(tmp_path):
    (tmp_path / "startup.txt").write_text(" time i(vmon) v(vdd)\n 0 1e-5\n")
    assert run(tmp_path).returncode != 0
