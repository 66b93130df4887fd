# ---------------------------------------------------------------------------
# test_thresholds_post.py  threshold extraction from probe decisions
# ---------------------------------------------------------------------------
import pytest

from post import thresholds, wave


def probes_around(true_threshold, start=0.9, step=0.001, count=51):
    levels = [start + index * step for index in range(count)]
    return [(level, level > true_threshold) for level in levels]


def test_threshold_lies_between_the_last_zero_and_first_one():
    middle, low, high = thresholds.threshold(probes_around(0.9203))
    assert low == pytest.approx(0.920)
    assert high == pytest.approx(0.921)
    assert middle == pytest.approx(0.9205)


def test_error_sign_follows_the_side_of_the_ideal():
    probes = probes_around(0.9203)
    assert thresholds.threshold_error(probes, 0.9) == pytest.approx(0.0205)
    assert thresholds.threshold_error(probes, 0.94) == pytest.approx(-0.0195)


def test_non_monotonic_band_reports_its_worse_edge():
    probes = probes_around(0.92)
    # a stray one below and a stray zero above the true threshold
    probes[5] = (probes[5][0], True)
    probes[40] = (probes[40][0], False)
    low, high = probes[40][0], probes[5][0]
    assert thresholds.threshold_error(probes, 0.92) == pytest.approx(low - 0.92)
    assert thresholds.threshold_error(probes, 0.93) == pytest.approx(high - 0.93)


def test_decision_that_never_changes_fails():
    with pytest.raises(wave.WaveError):
        thresholds.threshold([(0.9 + 0.001 * index, False) for index in range(20)])


def test_tap_dip_of_a_notch():
    time = [0, 1, 2, 3, 4]
    tap = [1.0, 1.0, 0.99, 1.0, 1.0]
    # mean 0.9975 (a triangle of 2 x 0.01 missing), lowest 0.99
    assert thresholds.tap_dip(time, tap, 0, 4) == pytest.approx(0.0075)
