# ---------------------------------------------------------------------------
# test_model_bench.py  model bench parameter and record readers
# ---------------------------------------------------------------------------
import math
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import model  # noqa: E402
import stream  # noqa: E402


def grid(stop, count=2001):
    return [stop * index / (count - 1) for index in range(count)]


# waveform figures
def test_largest_slope_of_a_ramp_with_a_knee():
    time = grid(20e-9)
    values = [1.0 + min(t, 5e-9) * 0.2e9 + max(t - 5e-9, 0) * 0.01e9 for t in time]
    assert model.largest_slope(time, values, 0, 20e-9) == pytest.approx(0.2e9, rel=1e-3)
    assert model.largest_slope(time, values, 6e-9, 20e-9) == pytest.approx(0.01e9, rel=1e-3)


def test_settling_time_constant_of_an_exponential():
    time = grid(200e-9, 20001)
    tau = 12e-9
    values = [1.0 + 0.05 * (1 - math.exp(-t / tau)) for t in time]
    assert model.settling_time_constant(time, values, 0, 200e-9) == pytest.approx(tau, rel=0.01)
    doubled = [1.0 + 0.05 * (1 - math.exp(-t / (2 * tau))) for t in time]
    assert model.settling_time_constant(time, doubled, 0, 200e-9) == pytest.approx(2 * tau, rel=0.01)


def test_settling_time_constant_needs_a_rise():
    time = grid(100e-9)
    falling = [1.0 - 1e6 * t for t in time]
    with pytest.raises(model.BenchError):
        model.settling_time_constant(time, falling, 0, 100e-9)


def test_fall_rate_sign():
    time = grid(100e-9)
    values = [1.3 - 30e3 * t for t in time]
    assert model.fall_rate(time, values, 10e-9, 90e-9) == pytest.approx(30e3)
    rising = [1.3 + 30e3 * t for t in time]
    assert model.fall_rate(time, rising, 10e-9, 90e-9) == pytest.approx(-30e3)


def test_window_needs_samples():
    with pytest.raises(model.BenchError):
        model.window([0.0, 1.0], [0.0, 1.0], 2.0, 3.0)


def test_tap_kicks_against_the_unclocked_taps():
    output = ("v(v75) = 9.875000e-01\nv(v25) = 8.625000e-01\n"
              "clocked75           =  9.879000e-01 from= 2.4e-07 to= 4.0e-07\n"
              "clocked25           =  8.610000e-01 from= 2.4e-07 to= 4.0e-07\n")
    kicks = model.tap_kicks(output)
    assert kicks["hi"] == pytest.approx(0.4e-3)
    assert kicks["lo"] == pytest.approx(-1.5e-3)


@pytest.mark.parametrize("output", [
    "v(v75) = 9.875000e-01\nv(v25) = 8.625000e-01\nclocked75 = 9.879000e-01\n",
    "v(v75) = 9.875000e-01\nv(v25) = 8.625000e-01\nclocked75 = 9.879000e-01\nclocked25 = nan-ish\n",
    "v(v75) = 9.875000e-01\nv(v75) = 9.875000e-01\nv(v25) = 8.6e-01\nclocked75 = 1\nclocked25 = 1\n",
])
def test_tap_kicks_refuse(output):
    with pytest.raises(model.BenchError):
        model.tap_kicks(output)


def test_kick_deck_clocks_a_stream_on_both_inputs():
    text = model.kick_deck("/run/header.spice", "/run/cells.spice", 1.8)
    assert "pulse(0 1.8 2n" in text
    assert re.search(r"^VDHI\s+DHIS\s+0 pwl\(", text, re.M)
    assert re.search(r"^VDLO\s+DLOS\s+0 pwl\(", text, re.M)
    assert re.search(r"^VTOP\s+TOPS\s+0 1.05$", text, re.M)
    assert "VCODE_hi4 CODE_HI4 0 1.8" in text and "VCODEN_lo4 CODEN_LO4 0 0.0" in text


def test_segment_times():
    times = model.segment_times((("a", 2), ("b", 3)), 4e-9)
    assert times["a"] == pytest.approx((0, 8e-9))
    assert times["b"] == pytest.approx((8e-9, 20e-9))
    with pytest.raises(ValueError):
        model.segment_times((("a", 0),), 4e-9)


def test_path_levels_follow_the_segments():
    levels = model.path_levels()
    times = model.segment_times(model.PATH_SEGMENTS, 1.0)
    assert len(levels) == sum(count for _, count in model.PATH_SEGMENTS)
    step = int(times["step"][0])
    assert levels[step] == pytest.approx(1.3)
    assert set(levels[int(times["droop"][0]):]) == {0.8}
    assert levels[0] == pytest.approx(0.8)
    assert max(levels[:step]) == pytest.approx(1.05)


# tap path shift
STEP = 4e-3
UNIT = 0.7e-3


def point(code, trip=0.0):
    return trip - (code - 15.5) * STEP


def search_result(shift):
    """Largest code whose decision is 0 with the unit in, as the controller finds it."""
    code = 0
    for bit in range(4, -1, -1):
        trial = code | (1 << bit)
        if not shift > point(trial) + UNIT:
            code = trial
    return code


@pytest.mark.parametrize("shift", [-3.1e-3, -0.2e-3, 0.0, 1.3e-3, 2.9e-3, 17.0e-3, 40e-3, -40e-3])
def test_path_shift_lands_on_the_same_code(shift):
    final = search_result(shift)
    above = shift > point(final)
    found = model.path_shift(final, 0.0, STEP, UNIT, above)
    assert search_result(found) == final
    assert (found > point(final)) == above
    if 0 < final < 31:
        assert abs(found - shift) < STEP / 2


def test_path_shift_refuses_a_contradiction():
    with pytest.raises(model.BenchError):
        model.path_shift(10, 0.0, STEP, -STEP, True)


# model records
def model_text(edges, codes="codes hi 17 lo 14 done_cycle 24", end=True):
    lines = [f"edge {k} din {din:.5f} hi {hi} lo {lo} dout {dout} done {done}"
             for k, (din, hi, lo, dout, done) in enumerate(edges)]
    if codes:
        lines.append(codes)
    if end:
        lines.append("end")
    return "\n".join(lines) + "\n"


def test_parse_model_output():
    edges, codes = model.parse_model_output(model_text([(0.8, 0, 1, 0, 0), (1.05, 1, 1, 1, 1)]))
    assert edges == [(0, 0.8, False, True, False, False), (1, 1.05, True, True, True, True)]
    assert codes == {"hi": 17, "lo": 14, "done_cycle": 24}


@pytest.mark.parametrize("text", [
    model_text([(0.8, 0, 1, 0, 0)], end=False),
    model_text([(0.8, 0, 1, 0, 0)], codes=None),
    model_text([(0.8, "x", 1, 0, 0)]),
    model_text([]),
    "edge 1 din 0.8 hi 0 lo 1 dout 0 done 0\ncodes hi 1 lo 1 done_cycle 3\nend\n",
    model_text([(0.8, 0, 1, 0, 0)]) + "edge 1 din 0.8 hi 0 lo 1 dout 0 done 0\n",
    "edge 0 din 0.8 hi 0 lo 1 dout 0 done 0\nsomething else\ncodes hi 1 lo 1 done_cycle 3\nend\n",
    "error: stream file not found\n",
])
def test_parse_model_output_refuses(text):
    with pytest.raises(model.BenchError):
        model.parse_model_output(text)


def probe_edges(threshold_hi, threshold_lo, swing=0.25):
    shares = stream.probe_shares(stream.precode(stream.prbs9(stream.SYMBOLS)))
    edges = []
    for index, share in enumerate(shares):
        din = 0.8 + share * swing
        edges.append((index, din, din > threshold_hi, din > threshold_lo, False, True))
    return edges


def test_model_threshold_of_a_known_trip_point():
    edges = probe_edges(1.0, 0.87)
    assert model.model_threshold(edges, "hi") == pytest.approx(1.0, abs=0.8e-3)
    assert model.model_threshold(edges, "lo") == pytest.approx(0.87, abs=0.8e-3)
    swapped = probe_edges(0.87 + 0.125, 1.0 - 0.125)
    assert model.model_threshold(swapped, "hi") == pytest.approx(0.995, abs=0.8e-3)
    assert model.model_threshold(swapped, "lo") == pytest.approx(0.875, abs=0.8e-3)


def test_model_threshold_needs_every_probe():
    with pytest.raises(model.BenchError):
        model.model_threshold(probe_edges(1.0, 0.87)[:-30], "hi")


def model_edges(levels, lag=1):
    """Edge lines whose DOUT carries the decision of the edge lag before."""
    right = [bool(stream.decode(level)) for level in levels]
    return [(k, 0.0, False, False, right[k - lag] if 0 <= k - lag < len(levels) else False, True)
            for k in range(len(levels) + lag)]


def test_count_errors():
    levels = [0, 1, 2, 1, 0, 2]
    edges = model_edges(levels)
    assert model.count_errors(edges, levels, 1) == 0
    edges[2] = (2, 0.0, False, False, not edges[2][4], True)
    edges[5] = (5, 0.0, False, False, not edges[5][4], True)
    assert model.count_errors(edges, levels, 1) == 2
    assert model.count_errors(edges, levels, 3) == 1
    with pytest.raises(model.BenchError):
        model.count_errors(edges, levels, 7)
    with pytest.raises(model.BenchError):
        model.count_errors(edges, levels[:3], 1)
    with pytest.raises(model.BenchError):
        model.count_errors(edges, levels, 0)


@pytest.mark.parametrize("lag", [0, 2])
def test_count_errors_holds_the_lag_at_one(lag):
    levels = [0, 1, 2, 1, 0, 2, 1, 1, 0, 1] * 3
    edges = model_edges(levels, lag)
    assert model.count_errors(edges[:len(levels)], levels, 2) > 5


# decks
def test_thresholds_deck_takes_the_bench_cells():
    text = model.thresholds_deck("/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[1] == ".include /run/header.spice" and lines[2] == ".include /run/cells.spice"
    assert "surslice_core.spice" not in text and "$ROOT" not in text
    assert "d_cosim" in text and ".include /work" not in text.split("cells.spice", 1)[1]
    assert ".param swing=0.25 rate=250e6" in text


def test_prbs15_period():
    bits = stream.prbs15(2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert bits[:100] != bits[1:101]


def test_shared_deck_feeds_both_switches_from_one_node():
    deck = model.SharedBench.DECK
    assert re.search(r"^XSWHI VDD VSS DIN_HI V75 ", deck, re.M)
    assert re.search(r"^XSWLO VDD VSS DIN_HI V25 ", deck, re.M)
    assert "VDLO" not in deck and "DIN_LO" not in deck
    assert re.search(r"^RDHI\s+DHIS\s+DIN_HI 200$", deck, re.M)


# ---------------------------------------------------------------------------
# comparison away from tt
# ---------------------------------------------------------------------------
def test_comparison_is_asked_for_by_a_nonzero_parameter(monkeypatch):
    monkeypatch.delenv("SIGNOFF_COMPARE", raising=False)
    assert not model.compare_requested()
    monkeypatch.setenv("SIGNOFF_COMPARE", "1.0")
    assert model.compare_requested()
    monkeypatch.setenv("SIGNOFF_COMPARE", "0")
    assert not model.compare_requested()


def test_garbled_comparison_parameter_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_COMPARE", "yes")
    with pytest.raises(model.BenchError):
        model.compare_requested()
