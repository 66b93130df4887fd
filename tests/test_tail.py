# ---------------------------------------------------------------------------
# test_tail.py  comparator tail headroom
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

from post import tail, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "post", "tail.py")
VDD = 1.62
STEP = 10e-12


def ramp(t, start, stop, low, high):
    if t <= start:
        return low
    if t >= stop:
        return high
    return low + (high - low) * (t - start) / (stop - start)


def record(first_fall=1.5e-9, second_fall=1.8e-9, vds=0.14, vdsat=0.09, stop=3e-9):
    """Clock rising from 1.0 to 1.1 ns, integrating nodes falling linearly from VDD to 0."""
    time = [k * STEP for k in range(int(round(stop / STEP)) + 1)]
    clock = [ramp(t, 1.0e-9, 1.1e-9, 0, VDD) for t in time]
    first = [ramp(t, 1.1e-9, 2 * first_fall - 1.1e-9, VDD, 0) for t in time]
    second = [ramp(t, 1.1e-9, 2 * second_fall - 1.1e-9, VDD, 0) for t in time]
    source = [vds if 1.1e-9 <= t else 0.3 for t in time]
    saturation = [vdsat] * len(time)
    return time, clock, first, second, source, saturation


def test_window_opens_at_ninety_percent_and_closes_at_the_first_fall():
    time, clock, first, second, _, _ = record()
    start, stop = tail.integration_window(time, clock, first, second, VDD)
    assert start == pytest.approx(1.09e-9, abs=1e-12)
    assert stop == pytest.approx(1.5e-9, abs=1e-12)


def test_window_takes_the_earlier_node_in_either_order():
    time, clock, first, second, _, _ = record(first_fall=1.8e-9, second_fall=1.4e-9)
    assert tail.integration_window(time, clock, first, second, VDD)[1] == pytest.approx(1.4e-9, abs=1e-12)
    assert tail.integration_window(time, clock, second, first, VDD)[1] == pytest.approx(1.4e-9, abs=1e-12)


def test_headroom_is_vds_less_vdsat_with_its_sign():
    time, clock, first, second, source, saturation = record(vds=0.14, vdsat=0.09)
    start, stop = tail.integration_window(time, clock, first, second, VDD)
    assert tail.headroom(time, source, saturation, start, stop) == pytest.approx(0.05)
    source_low = [0.06] * len(time)
    assert tail.headroom(time, source_low, saturation, start, stop) == pytest.approx(-0.03)


def test_headroom_is_the_smallest_inside_the_window_only():
    time, clock, first, second, source, saturation = record(vds=0.14, vdsat=0.09)
    start, stop = tail.integration_window(time, clock, first, second, VDD)
    dipped = [0.10 if abs(t - 1.3e-9) < 1e-12 else v for t, v in zip(time, source)]
    outside = [0.02 if t > 2.0e-9 else v for t, v in zip(time, source)]
    assert tail.headroom(time, dipped, saturation, start, stop) == pytest.approx(0.01)
    assert tail.headroom(time, outside, saturation, start, stop) == pytest.approx(0.05)


def test_clock_that_never_rises_fails():
    time, _, first, second, _, _ = record()
    with pytest.raises(wave.WaveError):
        tail.integration_window(time, [0.0] * len(time), first, second, VDD)


def test_nodes_that_never_fall_fail():
    time, clock, _, _, _, _ = record()
    held = [VDD] * len(time)
    with pytest.raises(wave.WaveError):
        tail.integration_window(time, clock, held, held, VDD)


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def write(folder, names, rows):
    with open(os.path.join(folder, "tail.txt"), "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


NAMES = ["time", "v(clkc)", "v(dinp)", "v(dref)", tail.SOURCE + "[vds]", tail.SOURCE + "[vdsat]",
         tail.SOURCE + "[id]", tail.SWITCH + "[vds]"]


def test_script_prints_the_figures(tmp_path):
    time, clock, first, second, source, saturation = record()
    rows = [(t, c, a, b, d, s, 150e-6, 0.007)
            for t, c, a, b, d, s in zip(time, clock, first, second, source, saturation)]
    write(tmp_path, NAMES, rows)
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "tail_headroom_mv = 50" in result.stdout
    assert "switch_drop_mv = 7" in result.stdout
    assert "tail_current_ua = 150" in result.stdout


def test_script_fails_without_a_table(tmp_path):
    result = run(tmp_path)
    assert result.returncode != 0
    assert "tail_headroom_mv" not in result.stdout


def test_script_fails_on_a_garbled_table(tmp_path):
    with open(os.path.join(tmp_path, "tail.txt"), "w") as handle:
        handle.write(" ".join(NAMES) + "\n1e-9 0.5 x 1.6 0.1 0.08 1e-4 0.01\n")
    result = run(tmp_path)
    assert result.returncode != 0
    assert "tail_headroom_mv" not in result.stdout


def test_script_fails_without_the_source_columns(tmp_path):
    time, clock, first, second, _, _ = record()
    write(tmp_path, NAMES[:4], list(zip(time, clock, first, second)))
    result = run(tmp_path)
    assert result.returncode != 0
