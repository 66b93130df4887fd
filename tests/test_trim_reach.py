# ---------------------------------------------------------------------------
# test_trim_reach.py  trim reach in the top level's wiring: deck, probes, reach
# ---------------------------------------------------------------------------
import pytest

import slicer_offset
import trim_reach as bench

PERIOD = slicer_offset.PERIOD


# ---------------------------------------------------------------------------
# code pins and deck
# ---------------------------------------------------------------------------
def test_code_pins_of_both_comparators():
    pins = bench.pin_levels({"hi": 31, "lo": 0})
    assert len(pins) == 20
    assert all(pins[f"code_hi{bit}"] == 1 and pins[f"coden_hi{bit}"] == 0 for bit in range(5))
    assert all(pins[f"code_lo{bit}"] == 0 and pins[f"coden_lo{bit}"] == 1 for bit in range(5))
    pins = bench.pin_levels({"hi": 16, "lo": 15})
    assert [pins[f"code_hi{bit}"] for bit in (4, 3, 2, 1, 0)] == [1, 0, 0, 0, 0]
    assert [pins[f"code_lo{bit}"] for bit in (4, 3, 2, 1, 0)] == [0, 1, 1, 1, 1]
    assert [pins[f"coden_lo{bit}"] for bit in (4, 3, 2, 1, 0)] == [1, 0, 0, 0, 0]


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        bench.pin_levels({"hi": 32, "lo": 0})
    with pytest.raises(KeyError):
        bench.pin_levels({"hi": 3})


def test_deck_holds_the_top_level_lines_and_a_cell_on_every_code_pin(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = bench.deck_text("header.spice", "cells.spice", 0.5, start_code=15)
    assert "XCALHI VDD VSS DIN V75 INP_HI REF_HI CAL" in deck
    assert "XCALLO VDD VSS DIN V25 INP_LO REF_LO CAL" in deck
    assert "XPEAK" not in deck and "ABROUT" not in deck
    assert "VPKS  vpk_src 0 1.3" in deck
    assert "RDIN  din_src din 200" in deck
    assert deck.count(bench.DRIVER) == 21
    assert "VCAL cal_in 0 dc 0" in deck
    # code 15: bit 4 low, the others high
    assert "VC_code_hi4 code_hi4_in 0 dc 0\n" in deck
    assert "VC_code_lo0 code_lo0_in 0 dc {vdd}\n" in deck
    assert "VC_coden_lo0 coden_lo0_in 0 dc 0\n" in deck
    assert f"XDRV_coden_hi4 coden_hi4_in 0 0 vdd vdd coden_hi4 {bench.DRIVER}" in deck


def test_expected_trip_falls_with_the_code():
    assert bench.expected_offset(0) == pytest.approx(15.5 * bench.STEP_GUESS)
    assert bench.expected_offset(31) == pytest.approx(-15.5 * bench.STEP_GUESS)
    assert bench.expected_offset(15) > 0 > bench.expected_offset(16)


# ---------------------------------------------------------------------------
# trip point on rising staircases
# ---------------------------------------------------------------------------
def comparator(trip, memory=0.0):
    """A stair player whose decision turns to 1 at trip; after a decision 1 the
    trip reads memory lower for the next probe."""
    played = []
    state = {"shift": 0.0}

    def stair(levels):
        for index, level in enumerate(levels):
            played.append(level)
            high = level > trip - state["shift"]
            state["shift"] = memory if high else 0.0
            if high:
                return index
        return None

    return stair, played


@pytest.mark.parametrize("trip_mv", [0.0, 3.37, -7.9, 12.3, -25.0])
def test_trip_point_is_found_to_half_a_stair_step(trip_mv):
    guess = 0.9
    stair, played = comparator(guess + trip_mv * 1e-3)
    found = bench.trip_point(stair, guess)
    assert abs(found - (guess + trip_mv * 1e-3)) <= bench.STAIR_STEP / 2 + 1e-12
    assert len(played) < 60


def test_fine_staircase_rises_from_below_the_last_coarse_zero():
    guess = 0.9
    stair, played = comparator(0.9031)
    bench.trip_point(stair, guess)
    coarse = bench.coarse_levels(guess - bench.HALF_WIDTH)
    last_zero = max(level for level in coarse if level <= 0.9031)
    fine_start = len(played) - 1 - played[::-1].index(last_zero - bench.STAIR_BELOW)
    fine = played[fine_start:]
    assert all(later > earlier for earlier, later in zip(fine, fine[1:]))
    assert fine[-1] > 0.9031 >= fine[-2]


def test_memory_after_a_one_does_not_move_the_reading():
    """The fine staircase starts after a coarse decision 1; a comparator that
    then reads 0.8 mV lower for one probe must still give its trip."""
    stair, _ = comparator(0.9031, memory=0.8e-3)
    assert bench.trip_point(stair, 0.9) == pytest.approx(0.9031, abs=bench.STAIR_STEP)


def test_trip_point_far_above_the_guess_is_found():
    stair, _ = comparator(0.9 + 40e-3)
    assert bench.trip_point(stair, 0.9) == pytest.approx(0.94, abs=bench.STAIR_STEP / 2 + 1e-12)


def test_no_trip_point_fails():
    with pytest.raises(bench.BenchError):
        bench.trip_point(lambda levels: None, 0.9)
    with pytest.raises(bench.BenchError):
        bench.trip_point(lambda levels: 0, 0.9)


# ---------------------------------------------------------------------------
# probe timing on a stand-in for ngspice
# ---------------------------------------------------------------------------
class FakeRun(bench.Run):
    """The bench's run with ngspice replaced by a comparator that decides at
    each edge from the DIN level on it, and whose Q changes 2 ns later."""

    def __init__(self, trip):
        self.vdd = 1.8
        self.now = 100e-9
        self.reads = []
        self.trip = trip
        self.din = []          # (time, level)
        self.decisions = []    # (edge, level, high)
        self.edge = None

    def din_at(self, when):
        level = None
        for time, value in self.din:
            if time <= when:
                level = value
        return level

    def advance(self, until):
        assert until >= self.now - 1e-15, "the run may not go back"
        edge = slicer_offset.FIRST_EDGE
        while edge <= until:
            if edge > self.now and self.din_at(edge) is not None:
                level = self.din_at(edge)
                self.decisions.append((edge, level, level > self.trip))
            edge += PERIOD
        self.now = until

    def set_din(self, level):
        self.din.append((self.now, level))

    def last(self, vector):
        settled = [high for edge, _, high in self.decisions if edge + 2e-9 <= self.now]
        return self.vdd if settled and settled[-1] else 0.0


def test_each_probe_is_one_symbol_and_read_before_the_next_edge():
    run = FakeRun(trip=0.9012)
    run.start_probes()
    levels = [0.9 + 0.5e-3 * index for index in range(8)]
    assert run.stair("hi", levels) == 3
    # each level went onto DIN 1.5 ns after an edge, one symbol apart
    times = [time for time, _ in run.din]
    assert all(b - a == pytest.approx(PERIOD) for a, b in zip(times, times[1:]))
    first_edge = run.reads[0][2]
    assert times[0] == pytest.approx(first_edge - PERIOD + bench.SET_AFTER_EDGE)
    # the reads pair each level with its own edge's decision
    assert [(level, high) for _, _, _, level, high in run.reads] == [
        (levels[0], False), (levels[1], False), (levels[2], False), (levels[3], True)]
    assert [edge for _, _, edge, _, _ in run.reads] == pytest.approx(
        [first_edge + PERIOD * index for index in range(4)])
    # one more level was played after the first 1, and the next stair starts after it
    assert [level for _, level in run.din] == levels[:5]
    assert run.edge == pytest.approx(first_edge + 5 * PERIOD)


def test_probe_reads_the_trip_and_drops_the_settling_symbols():
    run = FakeRun(trip=0.9437)
    level, windows = run.probe("lo", 0.945)
    assert level == pytest.approx(0.9437, abs=bench.STAIR_STEP / 2 + 1e-12)
    assert len(windows) == len(run.reads)
    # the settling symbols were decided but are not among the reads
    assert len(run.decisions) >= len(run.reads) + bench.SETTLE_SYMBOLS
    assert windows[0][0] == pytest.approx(run.reads[0][2] - 0.05e-9)


# ---------------------------------------------------------------------------
# reach
# ---------------------------------------------------------------------------
def offsets(hi, lo):
    """{(channel, code): V} from two {code: mV} tables."""
    table = {}
    for channel, values in (("hi", hi), ("lo", lo)):
        for code, value in values.items():
            table[channel, code] = value * 1e-3
    return table


def test_reach_is_measured_from_zero_trim_on_both_sides():
    found = bench.reaches(offsets({0: 50.74, 15: 0.51, 16: -2.68, 31: -49.17},
                                  {0: 46.54, 15: -1.04, 16: -3.99, 31: -46.87}))
    assert 1e3 * found["hi", "to0"] == pytest.approx(51.825)
    assert 1e3 * found["hi", "to31"] == pytest.approx(48.085)
    assert 1e3 * found["lo", "to0"] == pytest.approx(49.055)
    assert 1e3 * found["lo", "to31"] == pytest.approx(44.355)


@pytest.mark.parametrize("short", [("hi", "to31"), ("lo", "to0")])
def test_smallest_reach_is_found_whichever_side_is_short(short):
    hi = {0: 50.0, 15: 1.5, 16: -1.5, 31: -50.0}
    lo = {0: 50.0, 15: 1.5, 16: -1.5, 31: -50.0}
    if short == ("hi", "to31"):
        hi[31] = -40.0
    else:
        lo[0] = 41.0
    found = bench.reaches(offsets(hi, lo))
    assert min(found, key=found.get) == short


def test_reach_without_a_code_fails():
    with pytest.raises(KeyError):
        bench.reaches(offsets({0: 50.0, 15: 1.0, 31: -50.0},
                              {0: 50.0, 15: 1.0, 16: -2.0, 31: -50.0}))
