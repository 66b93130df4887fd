# ---------------------------------------------------------------------------
# test_core_offset.py  core-alone offset bench
# ---------------------------------------------------------------------------
import pytest

import core_offset


def test_calibration_puts_each_input_on_its_tap():
    lines = core_offset.path_commands(True, 1.8).splitlines()
    assert "alter rkhi = 1100" in lines
    assert "alter rdhi = 1e+12" in lines
    assert "alter rklo = 1100" in lines
    assert "alter rdlo = 1e+12" in lines
    assert "alter vcal dc=1.8" in lines


def test_data_mode_puts_each_input_on_its_source():
    lines = core_offset.path_commands(False, 1.62).splitlines()
    assert "alter rkhi = 1e+12" in lines
    assert "alter rdhi = 1100" in lines
    assert "alter rdlo = 1100" in lines
    assert "alter vcal dc=0" in lines


@pytest.mark.parametrize("trips, expected", [
    ({"hi": 1.2e-3, "lo": -2.5e-3}, -2.5),
    ({"hi": -2.5e-3, "lo": 1.2e-3}, -2.5),
    ({"hi": 2.9e-3, "lo": -0.4e-3}, 2.9),
])
def test_largest_residual_keeps_its_sign(trips, expected):
    assert core_offset.largest_residual(trips) == pytest.approx(expected)


def test_path_and_unit_switch_together():
    bench = core_offset.CoreBench.__new__(core_offset.CoreBench)
    with pytest.raises(ValueError):
        bench.set_cal(True, False)


def test_deck_keeps_the_offset_bench_source_names():
    deck = core_offset.DECK.lower()
    for name in ("vtop ", "vdhi ", "vdlo ", "vcal ", "rkhi ", "rdhi ", "rrhi ", "rklo ", "rdlo ", "rrlo "):
        assert name in deck
    assert "surslice_core" in deck
    assert "{codes}" in core_offset.DECK
    assert "{gate}" not in core_offset.DECK and "{open}" not in core_offset.DECK


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert core_offset.main() == 1


def test_garbled_supply_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_VDD", "one point eight")
    assert core_offset.main() == 1



def test_tail_current_follows_nc_at_each_corner():
    assert core_offset.tail_current("ss") == pytest.approx(13.34e-6)
    assert core_offset.tail_current("ff") == pytest.approx(8.28e-6)
    assert core_offset.tail_current("ss") > core_offset.tail_current("tt") > core_offset.tail_current("ff")


def test_unknown_corner_has_no_tail_current():
    with pytest.raises(core_offset.offset.SimulationError):
        core_offset.tail_current("sf")
    with pytest.raises(core_offset.offset.SimulationError):
        core_offset.tail_current("")
