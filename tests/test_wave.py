# ---------------------------------------------------------------------------
# test_wave.py  table reader and waveform helpers
# ---------------------------------------------------------------------------
import pytest

from post import wave


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return str(path)


def test_reads_columns_by_name(tmp_path):
    table = wave.read_table(write(tmp_path, " time v(a) i(vsup)\n 0 1.5 -2e-3\n 1e-9 1.6 -3e-3\n"))
    assert wave.column(table, "V(A)") == [1.5, 1.6]
    assert wave.column(table, "i(vsup)") == [-2e-3, -3e-3]


def test_missing_table_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read_table(str(tmp_path / "absent.txt"))


def test_short_row_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read_table(write(tmp_path, "time v(a)\n0 1\n1e-9\n"))


def test_text_in_a_number_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        wave.read_table(write(tmp_path, "time v(a)\n0 1\n1e-9 nan\n"))


def test_missing_column_fails(tmp_path):
    table = wave.read_table(write(tmp_path, "time v(a)\n0 1\n1 2\n"))
    with pytest.raises(wave.WaveError):
        wave.column(table, "v(b)")


def test_crossings_tell_rising_from_falling():
    time = [0, 1, 2, 3, 4]
    values = [0, 2, 0, 2, 0]
    assert wave.crossings(time, values, 1.0, rising=True) == [0.5, 2.5]
    assert wave.crossings(time, values, 1.0, rising=False) == [1.5, 3.5]


def test_value_at_interpolates_and_refuses_outside():
    assert wave.value_at([0, 2], [0, 4], 0.5) == pytest.approx(1.0)
    with pytest.raises(wave.WaveError):
        wave.value_at([0, 2], [0, 4], 3)


def test_average_of_a_ramp_and_of_a_step():
    assert wave.average([0, 1, 2], [0, 1, 2], 0, 2) == pytest.approx(1.0)
    assert wave.average([0, 1, 1, 3], [0, 0, 3, 3], 0.5, 2.5) == pytest.approx(3 * 1.5 / 2)
