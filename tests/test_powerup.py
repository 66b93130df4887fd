# ---------------------------------------------------------------------------
# test_powerup.py  codes after a minimum and a long reset
# ---------------------------------------------------------------------------
import os

import pytest

from post import powerup, wave

VDD = 1.8
STEP = 1e-9
RELEASES = (100e-9, 400e-9)
SECOND_FALL = 250e-9
END = 600e-9


def bits(code):
    """Five two's complement bits, most significant first."""
    return [(code >> bit) & 1 for bit in (4, 3, 2, 1, 0)]


def synthetic(short, long, releases=RELEASES, done_delay=60e-9):
    """Reset, DONE and trim bits: codes short after the first run, long after the second."""
    table = {"time": [], "v(prm_vdd)": [], "v(rst_n)": [], "v(done)": [], "v(clk_src)": []}
    for prefix in ("th", "tl"):
        for bit in range(5):
            table[f"v({prefix}{bit})"] = []
    count = int(END / STEP) + 1
    for index in range(count):
        t = index * STEP
        table["time"].append(t)
        table["v(prm_vdd)"].append(VDD)
        released = (releases[0] <= t < SECOND_FALL) or (len(releases) > 1 and t >= releases[1])
        table["v(rst_n)"].append(VDD if t < 0.5e-9 or released else 0.0)
        done = any(release + done_delay <= t and (release > SECOND_FALL or t < SECOND_FALL)
                   for release in releases)
        table["v(done)"].append(VDD if done and released else 0.0)
        table["v(clk_src)"].append(VDD if (t % 4e-9) >= 2e-9 else 0.0)
        codes = long if t >= releases[-1] + done_delay and len(releases) > 1 else short
        for prefix, channel in (("th", "hi"), ("tl", "lo")):
            for bit, level in zip((4, 3, 2, 1, 0), bits(codes[channel])):
                table[f"v({prefix}{bit})"].append(VDD * level)
    return table


def write(tmp_path, table):
    names = list(table)
    rows = zip(*(table[name] for name in names))
    with open(tmp_path / "powerup.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


def figures(capsys):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in capsys.readouterr().out.splitlines())}


def test_equal_codes_give_no_shift(tmp_path, monkeypatch, capsys):
    write(tmp_path, synthetic({"hi": 3, "lo": -5}, {"hi": 3, "lo": -5}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    powerup.main()
    found = figures(capsys)
    assert found["code_hi_short"] == 3
    assert found["code_lo_short"] == -5
    assert found["code_shift_steps"] == 0


@pytest.mark.parametrize("short, long", [
    ({"hi": 3, "lo": -5}, {"hi": 5, "lo": -4}),
    ({"hi": 2, "lo": -7}, {"hi": 3, "lo": -4}),
])
def test_largest_shift_of_either_comparator(tmp_path, monkeypatch, capsys, short, long):
    write(tmp_path, synthetic(short, long))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    powerup.main()
    found = figures(capsys)
    assert found["code_hi_long"] == long["hi"]
    assert found["code_lo_long"] == long["lo"]
    assert found["code_shift_steps"] == max(abs(short[c] - long[c]) for c in ("hi", "lo"))


def test_shift_across_zero_counts_steps_not_bits(tmp_path, monkeypatch, capsys):
    write(tmp_path, synthetic({"hi": -1, "lo": 0}, {"hi": 1, "lo": 0}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    powerup.main()
    assert figures(capsys)["code_shift_steps"] == 2


def test_one_release_is_refused():
    table = synthetic({"hi": 0, "lo": 0}, {"hi": 0, "lo": 0}, releases=(100e-9,))
    with pytest.raises(wave.WaveError):
        powerup.calibrations(table["time"], table["v(rst_n)"], table["v(done)"], VDD)


def test_missing_done_is_refused():
    table = synthetic({"hi": 0, "lo": 0}, {"hi": 0, "lo": 0})
    table["v(done)"] = [0.0] * len(table["time"])
    with pytest.raises(wave.WaveError):
        powerup.calibrations(table["time"], table["v(rst_n)"], table["v(done)"], VDD)


def test_bit_between_levels_is_refused():
    table = synthetic({"hi": 0, "lo": 0}, {"hi": 0, "lo": 0})
    table["v(th2)"] = [0.9] * len(table["time"])
    with pytest.raises(wave.WaveError):
        powerup.codes_at(table["time"], table, 200e-9, VDD)


def test_missing_and_garbled_tables_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(wave.WaveError):
        powerup.main()
    (tmp_path / "powerup.txt").write_text("time v(rst_n)\n0 1.8\n1e-9 nonsense\n")
    with pytest.raises(wave.WaveError):
        powerup.main()
