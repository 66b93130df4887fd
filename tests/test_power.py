# ---------------------------------------------------------------------------
# test_power.py  top level split by supply and power per block
# ---------------------------------------------------------------------------
import os

import pytest

import power
from post import wave

TOP = """* top
.subckt surslice VDD VSS DIN OUT
XBIAS VDD VSS NB surslice_bias
* a comment
XAMP  VDD VSS DIN NB
+ OUT surslice_amp
CW_NB NB VSS 20f
.ends surslice
"""


def test_every_instance_gets_its_own_supply():
    lines, blocks = power.split_supplies(TOP)
    assert blocks == ["XBIAS", "XAMP"]
    assert "VP_XBIAS VDD VDD_XBIAS 0" in lines
    assert "XAMP VDD_XAMP VSS DIN NB OUT surslice_amp" in lines
    assert "CW_NB NB VSS 20f" in lines


def test_an_instance_without_vdd_first_fails():
    with pytest.raises(power.BenchError, match="XAMP"):
        power.split_supplies(TOP.replace("XAMP  VDD VSS", "XAMP  VSS VDD"))


def test_a_file_without_the_top_level_fails():
    with pytest.raises(power.BenchError):
        power.split_supplies(TOP.replace("surslice VDD", "other VDD"))


def test_the_product_top_level_splits():
    with open(power.TOP) as handle:
        _, blocks = power.split_supplies(handle.read())
    assert {"XBIAS", "XPEAK", "XBUF", "XCORE", "XCLK", "XOUT"} <= set(blocks)


def record(currents, supply):
    time = [index * 1e-9 for index in range(11)]
    table = {"time": time, "i(vsup)": [supply] * len(time)}
    for block, current in currents.items():
        table[f"i(vp_{block.lower()})"] = [current] * len(time)
    return table


def test_power_is_supply_times_mean_current_with_its_sign():
    table = record({"XBIAS": 20e-6, "XAMP": 100e-6}, -120e-6)
    blocks, total = power.block_power(table, ["XBIAS", "XAMP"], 1.8, 2e-9, 8e-9)
    assert blocks == pytest.approx({"XBIAS": 36.0, "XAMP": 180.0})
    assert total == pytest.approx(216.0)
    blocks, _ = power.block_power(record({"XBIAS": 100e-6, "XAMP": 20e-6}, -120e-6),
                                  ["XBIAS", "XAMP"], 1.8, 2e-9, 8e-9)
    assert blocks["XBIAS"] == pytest.approx(180.0)


def test_window_outside_the_record_fails():
    with pytest.raises(wave.WaveError):
        power.block_power(record({"XBIAS": 1e-6}, -1e-6), ["XBIAS"], 1.8, 2e-9, 20e-9)


def test_missing_block_current_fails():
    with pytest.raises(wave.WaveError):
        power.block_power(record({"XBIAS": 1e-6}, -1e-6), ["XBIAS", "XAMP"], 1.8, 2e-9, 8e-9)


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert power.main() == 1
