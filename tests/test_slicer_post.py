# ---------------------------------------------------------------------------
# test_slicer_post.py  error count, calibration length, power
# ---------------------------------------------------------------------------
import pytest

from post import slicer, wave

VDD = 1.8
SWING = 0.25
SYMBOL = 4e-9
STEP = 0.1e-9


def synthetic(levels, outputs, release=10.1e-9, done_at=None, lag=1):
    """Clock, input, output, reset and DONE sampled every 0.1 ns.

    The decision of the edge in symbol k is shown on DOUT from 0.5 ns after the
    edge lag symbols later.
    """
    total = (len(levels) + 2) * SYMBOL
    count = int(total / STEP) + 1
    time = [index * STEP for index in range(count)]
    clock, din, dout, reset_n, done = [], [], [], [], []
    for t in time:
        symbol = int(t // SYMBOL)
        phase = t - symbol * SYMBOL
        clock.append(VDD if 2.5e-9 <= phase < 4e-9 else 0.0)
        level = levels[min(symbol, len(levels) - 1)]
        din.append(0.8 + level * SWING / 2)
        # edges at symbol*4+2.5 ns
        shown = (symbol if phase >= 3.0e-9 else symbol - 1) - lag
        dout.append(VDD * outputs[shown] if 0 <= shown < len(outputs) else 0.0)
        reset_n.append(VDD if t >= release else 0.0)
        done.append(VDD if done_at is not None and t >= done_at else 0.0)
    return time, clock, din, dout, reset_n, done


def test_error_free_stream_counts_zero():
    levels = [0, 1, 2, 1] * 40
    outputs = [0 if level == 1 else 1 for level in levels]
    time, clock, din, dout, _, _ = synthetic(levels, outputs)
    assert slicer.count_errors(time, clock, din, dout, VDD, SWING, SYMBOL, 0.0) == 0


def test_planted_errors_are_counted():
    levels = [0, 1, 2, 1] * 40
    outputs = [0 if level == 1 else 1 for level in levels]
    for index in (3, 50, 51):
        outputs[index] ^= 1
    time, clock, din, dout, _, _ = synthetic(levels, outputs)
    assert slicer.count_errors(time, clock, din, dout, VDD, SWING, SYMBOL, 0.0) == 3


def test_inverted_output_fails_every_symbol():
    levels = [0, 1, 2, 1] * 40
    outputs = [1 if level == 1 else 0 for level in levels]
    time, clock, din, dout, _, _ = synthetic(levels, outputs)
    assert slicer.count_errors(time, clock, din, dout, VDD, SWING, SYMBOL, 0.0) == 128


@pytest.mark.parametrize("lag", [0, 2])
def test_output_a_symbol_early_or_late_is_counted_as_errors(lag):
    levels = [0, 1, 2, 1] * 40
    outputs = [0 if level == 1 else 1 for level in levels]
    time, clock, din, dout, _, _ = synthetic(levels, outputs, lag=lag)
    assert slicer.count_errors(time, clock, din, dout, VDD, SWING, SYMBOL, 0.0) > 40


def test_wrong_swing_is_refused():
    levels = [0, 1, 2, 1] * 40
    outputs = [0 if level == 1 else 1 for level in levels]
    time, clock, din, dout, _, _ = synthetic(levels, outputs)
    with pytest.raises(wave.WaveError):
        slicer.count_errors(time, clock, din, dout, VDD, SWING / 2, SYMBOL, 0.0)


def test_short_record_is_refused():
    levels = [0, 1, 2, 1] * 10
    outputs = [0 if level == 1 else 1 for level in levels]
    time, clock, din, dout, _, _ = synthetic(levels, outputs)
    with pytest.raises(wave.WaveError):
        slicer.count_errors(time, clock, din, dout, VDD, SWING, SYMBOL, 0.0)


def test_run_of_nine_levels_is_counted():
    levels = [0, 1, 2, 1] * 10 + [2] * 9 + [1, 0, 1, 2] * 25
    outputs = [0 if level == 1 else 1 for level in levels]
    time, clock, din, dout, _, _ = synthetic(levels, outputs)
    assert slicer.count_errors(time, clock, din, dout, VDD, SWING, SYMBOL, 0.0) == 0


def test_input_past_the_stream_is_refused():
    levels = [0, 1, 2, 1] * 10 + [2] * 10 + [1, 0, 1, 2] * 25
    outputs = [0 if level == 1 else 1 for level in levels]
    time, clock, din, dout, _, _ = synthetic(levels, outputs)
    with pytest.raises(wave.WaveError, match="stream has ended"):
        slicer.count_errors(time, clock, din, dout, VDD, SWING, SYMBOL, 0.0)


def test_calibration_cycles_counts_edges_to_done():
    # edges at 2.5 + 4k ns; release at 10.1 ns, so the first counted edge is 10.5 ns
    done_at = 10.5e-9 + 24 * SYMBOL + 0.6e-9
    time, clock, _, _, reset_n, done = synthetic([1] * 40, [0] * 40, done_at=done_at)
    assert slicer.calibration_cycles(time, clock, reset_n, done, VDD) == 25


def test_calibration_without_done_fails():
    time, clock, _, _, reset_n, done = synthetic([1] * 40, [0] * 40)
    with pytest.raises(wave.WaveError):
        slicer.calibration_cycles(time, clock, reset_n, done, VDD)


def test_done_before_release_does_not_count():
    time, clock, _, _, reset_n, done = synthetic([1] * 40, [0] * 40, release=60e-9, done_at=20e-9)
    with pytest.raises(wave.WaveError):
        slicer.calibration_cycles(time, clock, reset_n, done, VDD)


@pytest.mark.parametrize("bits, value", [
    ([0, 1, 1, 1, 1], 15), ([1, 1, 1, 1, 1], -1), ([1, 0, 0, 0, 0], -16), ([0, 0, 1, 0, 1], 5),
])
def test_trim_code_is_twos_complement(bits, value):
    assert slicer.trim_code(bits) == value


def delayed_output(delays, start=2.5e-9):
    """Clock edges every 4 ns from start and an output that toggles after each by the given delay."""
    count = int((len(delays) + 1) * SYMBOL / STEP) + 1
    time = [index * STEP / 10 for index in range(count * 10)]
    edges = [start + index * SYMBOL for index in range(len(delays) + 1)]
    clock, dout = [], []
    for t in time:
        phase = (t - start) % SYMBOL
        clock.append(VDD if t >= start and phase < 2e-9 else 0.0)
        toggles = sum(1 for edge, delay in zip(edges, delays) if t >= edge + delay)
        dout.append(VDD * (toggles % 2))
    return time, clock, dout


def test_output_delays_are_the_shortest_and_longest():
    time, clock, dout = delayed_output([0.6e-9, 1.3e-9, 0.8e-9])
    shortest, longest = slicer.output_delays(time, clock, dout, VDD, 0.0, time[-1])
    assert shortest == pytest.approx(0.6e-9, abs=0.02e-9)
    assert longest == pytest.approx(1.3e-9, abs=0.02e-9)


def test_output_delays_in_either_order():
    for delays in ([1.3e-9, 0.6e-9, 0.6e-9], [0.6e-9, 0.6e-9, 1.3e-9]):
        time, clock, dout = delayed_output(delays)
        shortest, longest = slicer.output_delays(time, clock, dout, VDD, 0.0, time[-1])
        assert (shortest, longest) == (pytest.approx(0.6e-9, abs=0.02e-9), pytest.approx(1.3e-9, abs=0.02e-9))


def test_output_on_the_falling_edge_times_from_the_rising_edge():
    # A flip-flop on the wrong clock phase changes 0.4 ns after the fall, which
    # lies 2 ns after the rise; a falling-edge reference would give 0.4 ns.
    time, clock, dout = delayed_output([2.4e-9, 2.4e-9])
    assert slicer.output_delays(time, clock, dout, VDD, 0.0, time[-1])[1] == pytest.approx(2.4e-9, abs=0.02e-9)


def test_changes_outside_the_window_are_left_out():
    time, clock, dout = delayed_output([1.5e-9, 0.6e-9, 0.6e-9])
    assert slicer.output_delays(time, clock, dout, VDD, 5e-9, time[-1])[1] == pytest.approx(0.6e-9, abs=0.02e-9)


def test_output_that_never_changes_fails():
    time, clock, _ = delayed_output([1e-9, 1e-9])
    with pytest.raises(wave.WaveError):
        slicer.output_delays(time, clock, [0.0] * len(time), VDD, 0.0, time[-1])


def test_change_before_the_first_edge_fails():
    time, clock, dout = delayed_output([1e-9, 1e-9])
    dout = [VDD if t > 1e-9 else 0.0 for t in time]
    with pytest.raises(wave.WaveError):
        slicer.output_delays(time, clock, dout, VDD, 0.0, time[-1])
