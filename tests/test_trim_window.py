# ---------------------------------------------------------------------------
# test_trim_window.py  trim window factors and source shift
# ---------------------------------------------------------------------------
import pytest

import offset
import trim_window


def linear_sweep(step_mv, offset_mv=0.0, grade=0.0):
    """Trip points of a sweep whose step falls by grade (a share) from code 0 to code 31."""
    trips, value = {}, offset_mv + 15.5 * step_mv
    for code in range(32):
        trips[code] = value
        value -= step_mv * (1 + grade / 2 - grade * code / 30)
    return trips


def corner(steps, grade=0.0):
    """{(swing_mv, channel): sweep} from {(swing_mv, channel): mean step}."""
    return {key: linear_sweep(step, grade=grade) for key, step in steps.items()}


SLOW = {(250, "hi"): 3.0, (500, "hi"): 3.6, (250, "lo"): 2.9, (500, "lo"): 3.1}
FAST = {(250, "hi"): 4.2, (500, "hi"): 5.4, (250, "lo"): 3.77, (500, "lo"): 4.0}


# ---------------------------------------------------------------------------
# single sweeps
# ---------------------------------------------------------------------------
def test_mean_step_of_an_even_sweep_is_its_step():
    assert offset.mean_step(linear_sweep(3.7, offset_mv=-8.0)) == pytest.approx(3.7)


def test_graded_step_of_an_even_sweep_is_one_and_grows_with_the_grade():
    assert offset.graded_step(linear_sweep(3.7)) == pytest.approx(1.0)
    assert offset.graded_step(linear_sweep(3.7, grade=0.2)) == pytest.approx(1.1, abs=0.01)


def test_a_swapped_array_has_no_mean_step():
    sweep = {code: -value for code, value in linear_sweep(3.0).items()}
    with pytest.raises(ValueError):
        offset.mean_step(sweep)


# ---------------------------------------------------------------------------
# factors
# ---------------------------------------------------------------------------
def test_tap_spread_divides_the_higher_tap_by_the_lower():
    spreads = offset.tap_spread(corner(SLOW))
    assert spreads["hi"] == pytest.approx(1.2)
    assert spreads["lo"] == pytest.approx(3.1 / 2.9)


def test_tap_spread_below_one_shows_when_the_taps_are_swapped():
    swapped = {(500 if swing == 250 else 250, channel): step for (swing, channel), step in SLOW.items()}
    assert offset.tap_spread(corner(swapped))["hi"] == pytest.approx(1 / 1.2)


def test_corner_spread_is_fast_over_slow_at_each_tap():
    spreads = offset.corner_spread(corner(SLOW), corner(FAST))
    assert spreads[250, "hi"] == pytest.approx(1.4)
    assert spreads[500, "hi"] == pytest.approx(1.5)
    assert spreads[250, "lo"] == pytest.approx(1.3)
    reverse = offset.corner_spread(corner(FAST), corner(SLOW))
    assert reverse[500, "hi"] == pytest.approx(1 / 1.5)


def test_window_product_is_the_three_factors_together():
    slow, fast = corner(SLOW, grade=0.2), corner(FAST, grade=0.2)
    products = offset.window_product(slow, fast)
    # 5.4 / 3.0 with the largest step 1.1 times the mean
    assert products["hi"] == pytest.approx(1.8 * 1.1, abs=0.02)
    assert products["lo"] == pytest.approx(4.0 / 2.9 * 1.1, abs=0.02)
    assert offset.window_product(fast, slow)["hi"] < 1.0


def test_window_table_picks_the_worst_channel_in_either_order(tmp_path):
    lines, product = trim_window.factors(corner(SLOW), corner(FAST))
    assert product == pytest.approx(1.8)
    assert "corner_spread 1.5000" in lines
    assert "window_product_lo 1.3793" in lines
    swapped_slow = {(swing, "lo" if ch == "hi" else "hi"): s for (swing, ch), s in SLOW.items()}
    swapped_fast = {(swing, "lo" if ch == "hi" else "hi"): s for (swing, ch), s in FAST.items()}
    lines, product = trim_window.factors(corner(swapped_slow), corner(swapped_fast))
    assert product == pytest.approx(1.8)
    assert "window_product_lo 1.8000" in lines


# ---------------------------------------------------------------------------
# offsets.csv
# ---------------------------------------------------------------------------
def write_sweeps(path, sweeps):
    with open(path, "w") as handle:
        handle.write("swing_mv,channel,code,offset_mv\n")
        for (swing, channel), trips in sweeps.items():
            for code, value in trips.items():
                handle.write(f"{swing},{channel},{code},{value:.4f}\n")


def test_sweeps_are_read_back(tmp_path):
    path = tmp_path / "offsets.csv"
    write_sweeps(path, corner(SLOW))
    sweeps = offset.read_sweeps(str(path))
    assert offset.mean_step(sweeps[500, "hi"]) == pytest.approx(3.6, abs=1e-3)


def test_window_command_prints_the_product(tmp_path, capsys):
    slow, fast = tmp_path / "ss.csv", tmp_path / "ff.csv"
    write_sweeps(slow, corner(SLOW))
    write_sweeps(fast, corner(FAST))
    assert trim_window.main([str(slow), str(fast)]) == 0
    out = capsys.readouterr().out
    assert "window_product 1.8000" in out
    assert "window beyond 1.65" in out


def test_missing_table_fails(tmp_path, capsys):
    assert trim_window.main([str(tmp_path / "none.csv"), str(tmp_path / "none.csv")]) == 1
    assert "no such table" in capsys.readouterr().err


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "offsets.csv"
    write_sweeps(path, corner(SLOW))
    with open(path, "a") as handle:
        handle.write("250,hi,seven,1.0\n")
    with pytest.raises(offset.SimulationError):
        offset.read_sweeps(str(path))


def test_a_sample_without_its_sweep_fails(tmp_path):
    path = tmp_path / "offsets.csv"
    sweeps = corner(SLOW)
    sweeps[250, "lo"] = {15: 1.0, 16: -2.0, 20: -14.0}
    write_sweeps(path, sweeps)
    with pytest.raises(offset.SimulationError, match="no whole sweep"):
        offset.read_sweeps(str(path))


def test_wrong_header_fails(tmp_path):
    path = tmp_path / "offsets.csv"
    path.write_text("code,offset\n1,2\n")
    with pytest.raises(offset.SimulationError, match="header"):
        offset.read_sweeps(str(path))


# ---------------------------------------------------------------------------
# source shift
# ---------------------------------------------------------------------------
class KickedBench:
    """Trip points that move by kick mV a kilohm of DIN source, per channel."""

    def __init__(self, trips_mv, kicks_mv_per_kohm):
        self.trips = trips_mv
        self.kicks = kicks_mv_per_kohm
        self.ohms = offset.SOURCE_OHMS
        self.sources = []

    def set_cal(self, switches, unit):
        assert not switches and not unit

    def set_source(self, ohms):
        self.ohms = ohms
        self.sources.append(ohms)

    def offsets(self, codes, centres, half_width, resolution=offset.RESOLUTION):
        def decide(differences):
            return [d * 1e3 > trip + kick * self.ohms / 1e3
                    for d, trip, kick in zip(differences, self.trips, self.kicks)]
        return offset.bisect(decide, centres, half_width, resolution)


def test_source_shift_is_stiff_less_soft_with_its_sign():
    # 200 ohm trips measured at 1.0 and -2.0 mV; kicks of +20 and -6 mV a kilohm
    bench = KickedBench([1.0 - 4.0, -2.0 + 1.2], [20.0, -6.0])
    shifts = offset.source_shift(bench, 16, {"hi": 1.0, "lo": -2.0})
    assert shifts["hi"] == pytest.approx(-3.98, abs=0.1)
    assert shifts["lo"] == pytest.approx(1.194, abs=0.1)
    assert bench.sources == [offset.STIFF_OHMS, offset.SOURCE_OHMS]


def test_source_is_restored_when_the_search_fails():
    bench = KickedBench([0.0, 0.0], [0.0, 0.0])

    def broken(*args, **kwargs):
        raise offset.SimulationError("no trip point")
    bench.offsets = broken
    with pytest.raises(offset.SimulationError):
        offset.source_shift(bench, 16, {"hi": 0.0, "lo": 0.0})
    assert bench.ohms == offset.SOURCE_OHMS
