# ---------------------------------------------------------------------------
# test_detector.py  buffered peak against the input peak
# ---------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import pytest

from post import detector, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "post", "detector.py")


def record(offset, ripple=0.0, stop=340e-9, step=0.1e-9):
    """VTOP = peak + offset + a sine ripple of whole periods in the last 32 symbols."""
    time = [k * step for k in range(int(round(stop / step)) + 1)]
    top = [1.05 + offset + ripple * math.sin(2 * math.pi * t / 16e-9) for t in time]
    source = [1.05 if (t // 4e-9) % 3 == 0 else 0.925 for t in time]
    return time, top, source


@pytest.mark.parametrize("offset", [-0.004, 0.0025])
def test_known_offset_with_either_sign(offset):
    time, top, source = record(offset, ripple=0.003)
    assert detector.detector_error(time, top, source) == pytest.approx(offset, abs=2e-6)


def test_only_the_last_symbols_count():
    time, top, source = record(0.0)
    top = [value + (0.03 if t < 200e-9 else 0.0) for t, value in zip(time, top)]
    assert detector.detector_error(time, top, source) == pytest.approx(0.0, abs=1e-9)


def test_short_record_fails():
    time, top, source = record(0.001, stop=100e-9)
    with pytest.raises(wave.WaveError):
        detector.detector_error(time, top, source)


def test_missing_dc_point_fails():
    time, top, source = record(0.0)
    top[0] = 0.2
    with pytest.raises(wave.WaveError):
        detector.detector_error(time, top, source)


def test_stimulus_starts_on_the_peak():
    symbols = detector.stimulus()
    assert symbols[0] == (2, 0.25)
    assert len(symbols) == detector.LEAD + detector.SYMBOLS
    assert {level for level, _ in symbols} == {0, 1, 2}


def run(folder):
    return subprocess.run([sys.executable, SCRIPT], env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                          capture_output=True, text=True)


def test_script_reports_millivolts(tmp_path):
    time, top, source = record(-0.003)
    lines = [" time v(vtop) v(dsrc)"] + [f" {t:.6e} {v:.9f} {s:.4f}" for t, v, s in zip(time, top, source)]
    (tmp_path / "detector.txt").write_text("\n".join(lines) + "\n")
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split("=")[1]) == pytest.approx(-3.0, abs=1e-3)


def test_missing_or_garbled_table_fails(tmp_path):
    assert run(tmp_path).returncode != 0
    (tmp_path / "detector.txt").write_text(" time v(vtop) v(dsrc)\n 0 1.05 nan\n")
    assert run(tmp_path).returncode != 0
