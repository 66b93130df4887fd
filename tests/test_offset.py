# ---------------------------------------------------------------------------
# test_offset.py  trim search, trip bisection and offset figures
# ---------------------------------------------------------------------------
import math
import os

import pytest

import offset

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


class FakeComparator:
    """Trip point falls one step a code from the offset at zero trim; the calibration unit raises it."""

    def __init__(self, offset_mv, step_mv, unit=0.42):
        self.offset = offset_mv * 1e-3
        self.step = step_mv * 1e-3
        self.unit = unit

    def trip(self, code, cal=False):
        return self.offset - self.step * offset.applied_trim(code) + (self.unit * self.step if cal else 0)

    def decide(self, code, difference, cal=False):
        return difference > self.trip(code, cal)


class FakeBench:
    """Two fake comparators behind the bench's calls, counting decisions."""

    def __init__(self, comparators):
        self.comparators = comparators
        self.unit = False
        self.codes = [16] * len(comparators)
        self.decisions = 0

    def set_swing(self, swing):
        pass

    def set_cal(self, switches, unit):
        self.unit = unit

    def set_codes(self, codes):
        self.codes = list(codes)

    def decide(self, differences):
        self.decisions += 1
        return [c.decide(code, d, self.unit) for c, code, d in zip(self.comparators, self.codes, differences)]

    def offsets(self, codes, centres, half_width, resolution=offset.RESOLUTION):
        self.set_codes(codes)
        return offset.bisect(self.decide, centres, half_width, resolution)


def search_channels(comparators):
    def decide(codes):
        return [c.decide(code, 0.0, cal=True) for c, code in zip(comparators, codes)]
    return offset.search(decide, len(comparators))


# ---------------------------------------------------------------------------
# code mapping
# ---------------------------------------------------------------------------
def test_search_code_maps_to_a_rising_trim():
    assert offset.applied_trim(16) == 0.5
    assert offset.applied_trim(15) == -0.5
    assert offset.applied_trim(31) == 15.5
    assert offset.applied_trim(0) == -15.5


def test_code_outside_five_bits_fails():
    for code in (32, -1):
        with pytest.raises(ValueError):
            offset.applied_trim(code)
        with pytest.raises(ValueError):
            offset.pin_levels(code)


def test_pin_levels_follow_the_code_bits_and_their_complements():
    levels, complements = offset.pin_levels(0b10110)
    assert levels == {4: 1, 3: 0, 2: 1, 1: 1, 0: 0}
    assert complements == {4: 0, 3: 1, 2: 0, 1: 0, 0: 1}
    levels, complements = offset.pin_levels(0b01001)
    assert levels == {4: 0, 3: 1, 2: 0, 1: 0, 0: 1}
    assert complements == {4: 1, 3: 0, 2: 1, 1: 1, 0: 0}
    assert offset.pin_levels(31) == ({k: 1 for k in range(5)}, {k: 0 for k in range(5)})
    assert offset.pin_levels(0) == ({k: 0 for k in range(5)}, {k: 1 for k in range(5)})


# ---------------------------------------------------------------------------
# search
# ---------------------------------------------------------------------------
# Offsets in steps, a level of the array (a half-integer) plus a fraction.
@pytest.mark.parametrize("steps", [5.5, -5.5, 2.8, 3.0, 3.4, -9.2, -9.0, -8.6, 0.3, -0.2, 0.4, 15.5, -15.5])
def test_search_lands_within_half_a_step(steps):
    comparator = FakeComparator(steps * 4.0, 4.0)
    code, = search_channels([comparator])
    assert abs(comparator.trip(code)) <= 2.0 + 1e-9
    assert code == min(31, max(0, math.floor(steps + 15.92 + 1e-9)))


def test_search_without_the_calibration_unit_floors():
    comparator = FakeComparator(3.4 * 4.0, 4.0, unit=0.0)
    code, = search_channels([comparator])
    assert code == 18
    assert comparator.trip(code) == pytest.approx(3.6e-3)
    comparator = FakeComparator(2.8 * 4.0, 4.0, unit=0.0)
    code, = search_channels([comparator])
    assert code == 18
    assert comparator.trip(code) == pytest.approx(1.2e-3)


def test_channels_are_searched_independently_in_either_order():
    low, high = FakeComparator(-9.0, 4.0), FakeComparator(13.0, 5.0)
    assert search_channels([low, high]) == [13, 18]
    assert search_channels([high, low]) == [18, 13]


def test_search_saturates_at_the_ends():
    assert search_channels([FakeComparator(200.0, 4.0)]) == [31]
    assert search_channels([FakeComparator(-200.0, 4.0)]) == [0]
    assert search_channels([FakeComparator(16.5 * 4.0, 4.0)]) == [31]
    assert search_channels([FakeComparator(-16.5 * 4.0, 4.0)]) == [0]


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
# sweep
# ---------------------------------------------------------------------------
def test_sweep_measures_every_code_of_both_comparators():
    comparators = [FakeComparator(7.3, 4.1), FakeComparator(-11.2, 3.3)]
    bench = FakeBench(comparators)
    measured, finals, units = offset.measure_swing(bench, 0.25, sweep=True)
    for channel, comparator in zip(offset.CHANNELS, comparators):
        assert sorted(measured[channel]) == list(range(32))
        for code, value in measured[channel].items():
            assert value == pytest.approx(comparator.trip(code) * 1e3, abs=0.1)
        assert abs(measured[channel][finals[channel]]) <= comparator.step * 1e3 * 0.58 + 0.1
        assert units[channel] == pytest.approx(0.42 * comparator.step * 1e3, abs=0.15)
    assert finals == {"hi": 17, "lo": 12}

    # each trip from the one before: a few decisions a code, not a wide search
    assert bench.decisions < 7 * 2 * 32


def test_without_sweep_only_zero_trim_and_the_final_codes_are_measured():
    comparators = [FakeComparator(-11.2, 3.3), FakeComparator(7.3, 4.1)]
    bench = FakeBench(comparators)
    measured, finals, units = offset.measure_swing(bench, 0.25, sweep=False)
    assert finals == {"hi": 12, "lo": 17}
    assert set(measured["hi"]) == {15, 16, 12}
    assert set(measured["lo"]) == {15, 16, 17}
    assert measured["hi"][12] == pytest.approx(comparators[0].trip(12) * 1e3, abs=0.1)
    assert units == {}
    assert bench.decisions < 60


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------
def test_reach_is_positive_on_both_sides_for_a_right_array():
    offsets = {15: 3.0, 16: -1.0, 31: -60.0, 0: 50.0}
    assert offset.zero_trim(offsets) == pytest.approx(1.0)
    assert offset.reach(offsets) == pytest.approx((61.0, 49.0))


def test_reach_of_a_swapped_array_is_negative():
    offsets = {15: -1.0, 16: 3.0, 31: 50.0, 0: -48.0}
    up, down = offset.reach(offsets)
    assert up < 0 and down < 0


def test_reach_needs_its_four_codes():
    with pytest.raises(KeyError):
        offset.reach({15: 1.0, 16: -1.0, 31: -50.0})
    with pytest.raises(KeyError):
        offset.reach({15: 1.0, 0: 50.0, 31: -50.0})


def test_largest_step_takes_only_adjacent_codes_in_either_order():
    offsets = {16: 0.5, 17: -4.0, 15: 5.5, 31: -50.0, 23: -20.0}
    assert offset.largest_step(offsets) == pytest.approx(5.0)
    offsets = {16: 0.5, 15: 5.5, 17: -4.5, 31: -50.0}
    assert offset.largest_step(offsets) == pytest.approx(5.0)
    assert offset.largest_step({16: 0.0, 17: -6.0, 15: 2.0}) == pytest.approx(6.0)


def test_steps_are_signed_so_a_reversal_shows():
    assert offset.steps({3: 1.0, 4: -3.0, 5: -2.0}) == pytest.approx({3: 4.0, 4: -1.0})


def test_largest_step_without_neighbours_fails():
    with pytest.raises(ValueError):
        offset.largest_step({16: 0.5, 31: -50.0})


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


class Commands:
    """Simulator that records commands and knows only the vectors it is given."""

    def __init__(self, known):
        self.known = known
        self.sent = []

    def command(self, text):
        self.sent.append(text)
        if text.startswith("print") and not all(name in self.known for name in text.split()[1:]):
            raise offset.SimulationError("no such vector")
        return []


def latch_bench(known):
    bench = offset.Bench.__new__(offset.Bench)
    bench.vdd = 1.8
    bench.spice = Commands(known)
    bench.watch_latches()
    return [line for text in bench.spice.sent for line in text.splitlines()
            if line.startswith("stop")]


def test_every_pair_of_decisions_stops_on_extracted_names():
    known = {f"v(xcore.xcmp{c}_{n})" for c in ("hi", "lo") for n in ("setn", "rstn")}
    known |= {"v(xcore.qb_hi)", "v(xcore.qb_lo)"}
    stops = latch_bench(known)
    assert len(stops) == 4
    assert all(line.count("when") == 8 for line in stops)
    assert "when v(xcore.xcmphi_setn) < 0.18 when v(xcore.xcmphi_rstn) > 1.62" in stops[0]
    assert "when v(q_hi) > 1.62 when v(xcore.qb_hi) < 0.18" in stops[0]
    assert "when v(xcore.qb_lo) > 1.62 when v(q_lo) < 0.18" in stops[-1]


def test_schematic_names_are_found():
    known = {f"v(xcore.xcmp{c}.{n})" for c in ("hi", "lo") for n in ("setn", "rstn")}
    known |= {"v(xcore.qb_hi)", "v(xcore.qb_lo)"}
    stops = latch_bench(known)
    assert len(stops) == 4
    assert "v(xcore.xcmplo.rstn)" in stops[0]


def test_no_latch_names_run_every_transient_whole():
    assert latch_bench(set()) == []


def test_a_stopped_transient_is_read_where_it_stopped():
    text = offset.transient(["hi", "lo"])
    assert text.startswith(f"tran 20p {offset.STOP}\nif time[length(time)-1] lt {offset.READ_AT}")
    assert "let qhi = v(q_hi)[length(time)-1]" in text
    assert f"meas tran qlo find v(q_lo) at={offset.READ_AT}" in text
    assert text.endswith("end\ndestroy all")


# ---------------------------------------------------------------------------
# decision counts
# ---------------------------------------------------------------------------
class Counts:
    def __init__(self, transients, unresolved):
        self.transients = transients
        self.unresolved = unresolved


def test_a_few_unresolved_decisions_pass(capsys):
    assert offset.report_decisions(Counts(100, 5)) == 0
    assert "unresolved = 5" in capsys.readouterr().out


def test_many_unresolved_decisions_fail(capsys):
    assert offset.report_decisions(Counts(100, 6)) == 1
    assert "6 of 100 decisions unresolved" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# input switches of the top level
# ---------------------------------------------------------------------------
TOP_SWITCHES = """.subckt surslice VDD VSS DIN
XCALHI VDD VSS DIN V75 INP_HI REF_HI CAL CLKC surslice_calswitch wkick=0.42 ckick=1.38
XCALLO VDD VSS DIN V25 INP_LO REF_LO CAL CLKC surslice_calswitch wkick=2 ckick=1
.ends surslice
"""


def test_switch_sizes_are_taken_from_each_top_level_line():
    found = offset.switch_parameters(TOP_SWITCHES)
    assert found == {"hi": "wkick=0.42 ckick=1.38", "lo": "wkick=2 ckick=1"}
    swapped = TOP_SWITCHES.replace("wkick=0.42 ckick=1.38", "@").replace("wkick=2 ckick=1", "wkick=0.42 ckick=1.38")
    swapped = swapped.replace("@", "wkick=2 ckick=1")
    assert offset.switch_parameters(swapped) == {"hi": "wkick=2 ckick=1", "lo": "wkick=0.42 ckick=1.38"}


def test_deck_carries_the_top_level_switch_sizes():
    for channel, side in (("hi", "HI"), ("lo", "LO")):
        line = next(line for line in offset.DECK.splitlines() if line.startswith(f"XSW{side} "))
        assert line.endswith(f"surslice_calswitch {offset.SWITCHES[channel]}")
    assert "@switch" not in offset.DECK


def test_top_level_without_a_switch_line_fails():
    with pytest.raises(offset.SimulationError):
        offset.switch_parameters(TOP_SWITCHES.replace("XCALLO", "XCALX"))
    with pytest.raises(offset.SimulationError):
        offset.switch_parameters(TOP_SWITCHES.replace(" CLKC surslice_calswitch wkick=0.42", " surslice_calswitch wkick=0.42"))
