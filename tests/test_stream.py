# ---------------------------------------------------------------------------
# test_stream.py  PRBS, precoder and the committed stream includes
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

import stream
from post import slicer

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_prbs9_repeats_after_511_and_not_before():
    bits = stream.prbs9(1022)
    assert bits[:511] == bits[511:]
    assert bits[:255] != bits[255:510]
    assert sum(bits[:511]) == 256


def test_prbs7_repeats_after_127_and_not_before():
    bits = stream.prbs7(254)
    assert bits[:127] == bits[127:]
    assert bits[:63] != bits[63:126]
    assert sum(bits[:127]) == 64


def test_prbs7_refuses_a_zero_seed():
    with pytest.raises(ValueError):
        stream.prbs7(10, seed=0)


def test_precoded_levels_carry_the_bits():
    bits = stream.prbs9(300)
    levels = stream.precode(bits)
    assert [stream.decode(level) for level in levels] == bits


def test_levels_never_jump_from_floor_to_top():
    levels = stream.precode(stream.prbs9(511))
    assert all(abs(a - b) < 2 for a, b in zip(levels, levels[1:]))
    assert set(levels) == {0, 1, 2}


def test_stream_outlasts_the_slicer_deck_at_750_mbps():
    reset_symbols = 500e-9 * 750e6
    assert stream.SYMBOLS >= reset_symbols + 185


def test_longest_run_of_one_level_is_nine():
    levels = stream.precode(stream.prbs9(stream.SYMBOLS))
    longest = run = 1
    for previous, level in zip(levels, levels[1:]):
        run = run + 1 if level == previous else 1
        longest = max(longest, run)
    assert longest == slicer.LONGEST_RUN


def test_decode_refuses_a_fourth_level():
    with pytest.raises(ValueError):
        stream.decode(3)


@pytest.mark.parametrize("kind", ["stream", "probe", "delayed"])
def test_committed_include_is_current(kind):
    made = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stream.py"), kind],
                          check=True, capture_output=True, text=True).stdout
    with open(os.path.join(ROOT, "benches", f"{kind}.inc")) as handle:
        assert handle.read() == made


def test_probe_steps_cover_both_sides_of_the_tap():
    offsets = stream.probe_offsets()
    assert offsets[0] == pytest.approx(-stream.PROBE_WINDOW)
    assert offsets[-1] == pytest.approx(stream.PROBE_WINDOW)
    assert len(offsets) == stream.PROBE_STEPS


def test_delayed_stream_holds_the_floor_until_its_start():
    text = stream.include_text("delayed", ["vfloor_in+0*swing/2", "vfloor_in+2*swing/2"], "tstream")
    points = [line for line in text.splitlines() if line.startswith("+ {") or line.startswith("+ 0")]
    assert points[0] == "+ 0 {vfloor_in+0*swing/2}"
    assert points[1] == "+ {tstream+0*tsym} {vfloor_in+0*swing/2}"
    assert points[-1] == "+ {tstream+2*tsym} {vfloor_in+2*swing/2}"


def test_stream_without_start_begins_at_zero():
    text = stream.include_text("stream", ["vfloor_in+0*swing/2", "vfloor_in+1*swing/2"])
    assert "tstream" not in text
    assert "+ {0*tsym} {vfloor_in+0*swing/2}" in text
