# ---------------------------------------------------------------------------
# test_cal_bench.py  trim codes read back and the calibration deck
# ---------------------------------------------------------------------------
import re

import pytest

import cal
from post import wave

VDD = 1.8


def table(hi_bits, lo_bits, done=VDD):
    columns = {"time": [0.0, 1e-9], "v(cks)": [0.0, VDD], "v(done)": [0.0, done]}
    for prefix, bits in (("th", hi_bits), ("tl", lo_bits)):
        for position, bit in zip((4, 3, 2, 1, 0), bits):
            columns[f"v({prefix}{position})"] = [0.0, bit]
    return columns


def test_codes_are_read_as_twos_complement_per_comparator():
    high, low = VDD, 0.0
    codes = cal.final_codes(table([high, high, low, high, high], [low, low, low, high, low]))
    assert codes == {"hi": -5, "lo": 2}


def test_code_on_a_middle_level_fails():
    with pytest.raises(wave.WaveError):
        cal.final_codes(table([VDD, 0.9, 0, 0, 0], [0, 0, 0, 0, 0]))


def test_codes_without_done_fail():
    with pytest.raises(wave.WaveError):
        cal.final_codes(table([0] * 5, [0] * 5, done=0.0))


def test_trim_port_maps_to_the_search_code():
    assert cal.search_code(-16) == 0
    assert cal.search_code(-3) == 13
    assert cal.search_code(0) == 16
    assert cal.search_code(15) == 31


def test_trim_outside_five_bits_fails():
    with pytest.raises(ValueError):
        cal.search_code(16)
    with pytest.raises(ValueError):
        cal.search_code(-17)


def test_deck_has_the_controller_in_place_of_the_enable_sources():
    text = cal.deck_text("header.spice", "cells.spice", 1.8)
    assert "d_cosim" in text
    assert "VCALS CALS  CAL 0" in text
    assert "VCAL  CAL   0 0" not in text
    assert "VCODE_HI3" not in text.upper()
    assert "VCODEN_LO0" not in text.upper()
    # driven by the controller's bridge and taken by the core
    for pin in ("code_hi4", "coden_hi0", "code_lo0", "coden_lo4"):
        assert len(re.findall(rf"\b{pin}\b", text.lower())) == 2
    assert "$ROOT" not in text
    assert f"VTOP  TOPS  0 {0.8 + cal.SWING}" in text


def test_deck_puts_seeded_noise_in_series_with_each_input():
    text = cal.deck_text("header.spice", "cells.spice", 1.8)
    for side in ("HI", "LO"):
        switch = re.search(rf"^XSW{side} .*$", text, re.M).group(0).split()
        assert switch[5] == f"INP_{side}_SW"
        source = re.search(rf"^VNZ{side} .*$", text, re.M).group(0)
        assert source.split()[1:3] == [f"INP_{side}", f"INP_{side}_SW"]
        assert "pwl(" in source
    assert re.search(r"^XCORE .* INP_HI REF_HI INP_LO REF_LO ", text, re.M)
    assert cal.deck_text("h", "c", 1.8, sample=3) != text


def noise_values(points):
    numbers = [float(value) for value in points.split()]
    return numbers[0::2], numbers[1::2]


def test_noise_is_seeded_gaussian_one_value_a_period():
    times, values = noise_values(cal.noise_pwl(5, rms=1e-3, periods=4001))
    held = values[2::2]
    assert len(held) == 4000
    mean = sum(held) / len(held)
    rms = (sum((value - mean) ** 2 for value in held) / len(held)) ** 0.5
    assert abs(mean) < 0.1e-3
    assert rms == pytest.approx(1e-3, rel=0.05)
    # a new value 100 ps after each period boundary, away from the rising edges at 2 ns
    assert times[1:5] == pytest.approx([4e-9, 4.1e-9, 8e-9, 8.1e-9], rel=1e-3)
    assert cal.noise_pwl(5) == cal.noise_pwl(5)
    assert cal.noise_pwl(5) != cal.noise_pwl(6)


def test_deck_refuses_a_changed_offset_deck(monkeypatch):
    monkeypatch.setattr(cal.offset, "DECK", cal.offset.DECK.replace("XSWLO", "XSWLOW"))
    with pytest.raises(cal.offset.SimulationError):
        cal.deck_text("header.spice", "cells.spice", 1.8)
