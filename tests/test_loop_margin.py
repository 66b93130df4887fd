# ---------------------------------------------------------------------------
# test_loop_margin.py  phase margin from loop-gain tables
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import pytest

from post import loop_margin, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "post", "loop_margin.py")


def sweep(gain, start=1e3, stop=1e11, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    frequency = [start * 10 ** (k / per_decade) for k in range(count)]
    values = [gain(2j * math.pi * f) for f in frequency]
    return frequency, [v.real for v in values], [v.imag for v in values]


def poles(a0, *corners):
    """Gain a0 with real poles at corners (rad/s)."""
    def gain(s):
        value = a0
        for corner in corners:
            value /= 1 + s / corner
        return value
    return gain


def two_pole(a0, p1, p2):
    return poles(a0, p1, p2)


def exact_margin(a0, *corners):
    """Unity crossing by bisection, and 180 less the sum of the pole angles."""
    low, high = 1.0, 1e15
    for _ in range(300):
        middle = math.sqrt(low * high)
        if abs(poles(a0, *corners)(1j * middle)) > 1:
            low = middle
        else:
            high = middle
    angle = sum(math.degrees(math.atan(low / corner)) for corner in corners)
    return low / (2 * math.pi), 180 - angle


def write_table(path, gain):
    frequency, real, imag = sweep(gain)
    with open(path, "w") as handle:
        handle.write(" frequency tr ti\n")
        for row in zip(frequency, real, imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


# ===========================================================================
# crossover
# ===========================================================================
def test_two_pole_loop_has_its_known_margin():
    # gain-bandwidth equal to the second pole: 51.8 degrees
    corners = (2 * math.pi * 1e4, 2 * math.pi * 1e8)
    unity, margin = loop_margin.crossover(*sweep(poles(1e4, *corners)))
    exact_unity, exact = exact_margin(1e4, *corners)
    assert margin == pytest.approx(exact, abs=0.2)
    assert unity == pytest.approx(exact_unity, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_integrator_with_far_pole_is_near_90():
    gain = lambda s: 2 * math.pi * 1e6 / s / (1 + s / (2 * math.pi * 1e9))  # noqa: E731
    unity, margin = loop_margin.crossover(*sweep(gain))
    assert unity == pytest.approx(1e6, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(1e-3)), abs=0.2)


def test_third_pole_lowers_the_margin_below_zero():
    corners = (1e4, 1e7, 1.2e7)
    _, margin = loop_margin.crossover(*sweep(poles(1e4, *corners)))
    _, exact = exact_margin(1e4, *corners)
    assert margin == pytest.approx(exact, abs=0.5)
    assert margin < 0


def test_inverted_loop_fails():
    gain = two_pole(1e4, 1e4, 1e8)
    frequency, real, imag = sweep(lambda s: -gain(s))
    with pytest.raises(wave.WaveError):
        loop_margin.crossover(frequency, real, imag)


def test_loop_without_crossover_fails():
    with pytest.raises(wave.WaveError):
        loop_margin.crossover(*sweep(lambda s: 1e6 / (1 + s / 1e3) + 10))
    with pytest.raises(wave.WaveError):
        loop_margin.crossover(*sweep(two_pole(0.5, 1e4, 1e8)))


def test_garbled_frequencies_fail():
    frequency, real, imag = sweep(two_pole(1e4, 1e4, 1e8))
    with pytest.raises(wave.WaveError):
        loop_margin.crossover(frequency[::-1], real, imag)
    with pytest.raises(wave.WaveError):
        loop_margin.crossover(frequency, real[:-1], imag)


# ===========================================================================
# run folder
# ===========================================================================
def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)


def figures(output):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in output.splitlines() if "=" in line)}


def make_run(folder, cases, points=None):
    lines = ["case input output"]
    for name, gain in cases.items():
        write_table(folder / f"loop_{name}.txt", gain)
        lines.append(f"{name} 1.05 1.0503")
    (folder / "points.txt").write_text("\n".join(points or lines) + "\n")


@pytest.mark.parametrize("order", [("alpha", "beta"), ("beta", "alpha")])
def test_worst_case_is_picked_in_either_order(tmp_path, order):
    wide = two_pole(1e4, 2 * math.pi * 1e4, 2 * math.pi * 1e9)
    narrow = two_pole(1e4, 2 * math.pi * 1e4, 2 * math.pi * 2e7)
    make_run(tmp_path, {order[0]: wide, order[1]: narrow})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["phase_margin_deg"] == pytest.approx(values[f"phase_margin_{order[1]}_deg"])
    assert values[f"phase_margin_{order[0]}_deg"] > 80
    assert values["phase_margin_deg"] < 60


def test_missing_points_fail(tmp_path):
    write_table(tmp_path / "loop_alpha.txt", two_pole(1e4, 1e4, 1e8))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout


def test_case_out_of_regulation_fails(tmp_path):
    make_run(tmp_path, {"alpha": two_pole(1e4, 1e4, 1e8)},
             points=["case input output", "alpha 1.05 0.90"])
    result = run(tmp_path)
    assert result.returncode != 0
    assert "regulation" in result.stderr


def test_table_without_point_fails(tmp_path):
    make_run(tmp_path, {"alpha": two_pole(1e4, 1e4, 1e8)})
    write_table(tmp_path / "loop_beta.txt", two_pole(1e4, 1e4, 1e8))
    assert run(tmp_path).returncode != 0


def test_garbled_table_fails(tmp_path):
    make_run(tmp_path, {"alpha": two_pole(1e4, 1e4, 1e8)})
    (tmp_path / "loop_alpha.txt").write_text(" frequency tr ti\n 1e3 2.0\n")
    assert run(tmp_path).returncode != 0
