# ---------------------------------------------------------------------------
# test_offset.py  trim search, trip bisection and offset figures
# ---------------------------------------------------------------------------
import os

import pytest

import offset

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


class FakeComparator:
    """Trip point = offset - step * trim, plus half a step while CAL is high."""

    def __init__(self, offset_mv, step_mv, half=True):
        self.offset = offset_mv * 1e-3
        self.step = step_mv * 1e-3
        self.half = half

    def trip(self, trim, cal=False):
        return self.offset - self.step * trim + (self.step / 2 if cal and self.half else 0)

    def decide(self, trim, difference, cal=False):
        return difference > self.trip(trim, cal)


def search_channels(comparators):
    def decide(codes):
        return [c.decide(offset.applied_trim(code), 0.0, cal=True)
                for c, code in zip(comparators, codes)]
    return [offset.applied_trim(code) for code in offset.search(decide, len(comparators))]


# ---------------------------------------------------------------------------
# code decoding
# ---------------------------------------------------------------------------
def test_search_code_maps_to_a_rising_trim():
    assert offset.applied_trim(16) == 0
    assert offset.applied_trim(17) == 1
    assert offset.applied_trim(31) == 15
    assert offset.applied_trim(15) == -1
    assert offset.applied_trim(1) == -15
    assert offset.applied_trim(0) == -15


def test_code_outside_five_bits_fails():
    with pytest.raises(ValueError):
        offset.applied_trim(32)
    with pytest.raises(ValueError):
        offset.applied_trim(-1)


def test_sign_selects_the_side():
    positive, negative = offset.enables(5)
    assert positive == {0: 1, 1: 0, 2: 1, 3: 0}
    assert negative == {0: 0, 1: 0, 2: 0, 3: 0}
    positive, negative = offset.enables(-12)
    assert positive == {0: 0, 1: 0, 2: 0, 3: 0}
    assert negative == {0: 0, 1: 0, 2: 1, 3: 1}
    with pytest.raises(ValueError):
        offset.enables(16)


# ---------------------------------------------------------------------------
# search
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("steps", [5, -5, 15, -15, 0.3, 0.5 + 1e-6, 0.9, -0.3, -0.9, 7.7, -7.7])
def test_search_lands_within_half_a_step(steps):
    comparator = FakeComparator(steps * 4.0, 4.0)
    trim, = search_channels([comparator])
    assert abs(comparator.trip(trim)) <= 2.0 + 1e-9
    assert trim == round(steps)


def test_search_without_the_half_unit_floors():
    comparator = FakeComparator(0.9 * 4.0, 4.0, half=False)
    trim, = search_channels([comparator])
    assert trim == 0


def test_channels_are_searched_independently_in_either_order():
    low, high = FakeComparator(-9.0, 4.0), FakeComparator(13.0, 5.0)
    assert search_channels([low, high]) == [-2, 3]
    assert search_channels([high, low]) == [3, -2]


def test_search_saturates_at_the_ends():
    assert search_channels([FakeComparator(200.0, 4.0)]) == [15]
    assert search_channels([FakeComparator(-200.0, 4.0)]) == [-15]


def test_search_rejects_a_short_answer():
    with pytest.raises(offset.SimulationError):
        offset.search(lambda codes: [True], 2)


# ---------------------------------------------------------------------------
# bisection
# ---------------------------------------------------------------------------
def test_bisection_finds_both_trips_to_the_resolution():
    trips = [3.37e-3, -12.1e-3]

    def decide(differences):
        return [d > t for d, t in zip(differences, trips)]

    found = offset.bisect(decide, [0.0, 0.0], half_width=0.02)
    for value, trip in zip(found, trips):
        assert abs(value - trip) <= offset.RESOLUTION
    found = offset.bisect(lambda d: decide(d[::-1])[::-1], [0.0, 0.0], half_width=0.02)
    assert abs(found[0] + 12.1e-3) <= offset.RESOLUTION
    assert abs(found[1] - 3.37e-3) <= offset.RESOLUTION


def test_bisection_widens_a_wrong_bracket_on_either_side():
    trips = [30e-3, -25e-3]

    def decide(differences):
        return [d > t for d, t in zip(differences, trips)]

    found = offset.bisect(decide, [0.0, 0.0], half_width=5e-3)
    for value, trip in zip(found, trips):
        assert abs(value - trip) <= offset.RESOLUTION


def test_decision_that_never_changes_fails():
    with pytest.raises(offset.SimulationError):
        offset.bisect(lambda d: [True for _ in d], [0.0], half_width=0.01)
    with pytest.raises(offset.SimulationError):
        offset.bisect(lambda d: [False for _ in d], [0.0], half_width=0.01)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def test_reach_is_positive_on_both_sides_for_a_right_array():
    offsets = {0: 1.0, 15: -50.0, -15: 48.0}
    assert offset.reach(offsets) == pytest.approx((51.0, 47.0))


def test_reach_of_a_swapped_array_is_negative():
    offsets = {0: 1.0, 15: 50.0, -15: -48.0}
    up, down = offset.reach(offsets)
    assert up < 0 and down < 0


def test_reach_needs_its_three_codes():
    with pytest.raises(KeyError):
        offset.reach({0: 1.0, 15: -50.0})


def test_largest_step_takes_only_adjacent_codes_in_either_order():
    offsets = {0: 0.5, 1: -4.0, -1: 5.5, 15: -50.0, 7: -20.0}
    assert offset.largest_step(offsets) == pytest.approx(5.0)
    offsets = {0: 0.5, -1: 5.5, 1: -4.5, 15: -50.0}
    assert offset.largest_step(offsets) == pytest.approx(5.0)
    assert offset.largest_step({0: 0.0, 1: -6.0, -1: 2.0}) == pytest.approx(6.0)


def test_largest_step_without_neighbours_fails():
    with pytest.raises(ValueError):
        offset.largest_step({0: 0.5, 15: -50.0})


# ---------------------------------------------------------------------------
# simulator output
# ---------------------------------------------------------------------------
class FakeProcess:
    def __init__(self, path):
        with open(os.path.join(CASES, path)) as handle:
            self.lines = handle.readlines() + [offset.Spice.MARK + "\n"]
        self.stdin = self
        self.stdout = self

    def write(self, text):
        pass

    def flush(self):
        pass

    def readline(self):
        return self.lines.pop(0) if self.lines else ""


def fake_spice(path, tmp_path):
    spice = offset.Spice.__new__(offset.Spice)
    spice.process = FakeProcess(path)
    spice.log = open(tmp_path / "log.txt", "w")
    return spice


def test_measured_levels_are_read(tmp_path):
    spice = fake_spice("offset_spice_good.txt", tmp_path)
    assert spice.values("tran", ["qhi", "qlo"]) == pytest.approx([1.799876, 2.113e-4])


def test_simulator_error_fails(tmp_path):
    spice = fake_spice("offset_spice_error.txt", tmp_path)
    with pytest.raises(offset.SimulationError):
        spice.values("tran", ["qhi", "qlo"])


def test_garbled_value_fails(tmp_path):
    spice = fake_spice("offset_spice_garbled.txt", tmp_path)
    with pytest.raises(offset.SimulationError):
        spice.values("tran", ["qhi", "qlo"])


def test_missing_value_fails(tmp_path):
    spice = fake_spice("offset_spice_good.txt", tmp_path)
    with pytest.raises(offset.SimulationError):
        spice.values("tran", ["qhi", "qlo", "qmid"])


def test_stopped_simulator_fails(tmp_path):
    spice = fake_spice("offset_spice_good.txt", tmp_path)
    spice.process.lines = spice.process.lines[:2]
    with pytest.raises(offset.SimulationError):
        spice.command("tran")


def test_levels_are_sorted_and_unresolved_ones_counted():
    bench = offset.Bench.__new__(offset.Bench)
    bench.vdd = 1.8
    bench.taps = {"hi": 1.1, "lo": 0.9}
    bench.transients = 0
    bench.unresolved = 0

    class Levels:
        def __init__(self, levels):
            self.levels = levels

        def values(self, text, names):
            return self.levels

    bench.spice = Levels([1.79, 0.01])
    assert bench.decide([0.0, 0.0]) == [True, False]
    assert bench.unresolved == 0
    bench.spice = Levels([0.01, 1.79])
    assert bench.decide([0.0, 0.0]) == [False, True]
    bench.spice = Levels([1.0, 0.01])
    assert bench.decide([0.0, 0.0]) == [True, False]
    assert bench.unresolved == 1
    bench.spice = Levels([2.5, 0.01])
    with pytest.raises(offset.SimulationError):
        bench.decide([0.0, 0.0])


def test_missing_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert offset.main() == 1


def test_tap_far_from_its_ratio_fails():
    bench = offset.Bench.__new__(offset.Bench)

    class Taps:
        def __init__(self, taps):
            self.taps = taps

        def command(self, text):
            return []

        def values(self, text, names):
            return self.taps

    bench.spice = Taps([1.175, 0.925])
    bench.set_swing(0.5)
    assert bench.taps == {"hi": 1.175, "lo": 0.925}
    bench.spice = Taps([0.925, 1.175])
    with pytest.raises(offset.SimulationError):
        bench.set_swing(0.5)
