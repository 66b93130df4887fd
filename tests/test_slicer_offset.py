# ---------------------------------------------------------------------------
# test_slicer_offset.py  top-level offset bench: netlist, bisection, reading
# ---------------------------------------------------------------------------
import os

import pytest

import slicer_offset as bench

TOP = """* top
.subckt surslice VDD VSS DIN VFLOOR CLK DOUT CLKL CAL Q_HI Q_LO
+ CODE_HI4 CODEN_LO0
XBIAS VDD VSS NB PB NBL NC VFLOOR surslice_bias
XPEAK VDD VSS DIN VCH VCH VPK NB PB NBL surslice_peak
XBUF  VDD VSS VPK VTOP VTOP NB surslice_buffer
.ends surslice
"""

CONTROLLER = """ABRIN [clkl rst_n q_hi q_lo] [d_clk d_rst_n d_q_hi d_q_lo] bridge_in
ABROUT [d_cal d_done d_th4]
+ [cal done th4 th3 th2 th1 th0 tl4 tl3 tl2 tl1 tl0
+  code_hi4 code_hi3 code_hi2 code_hi1 code_hi0 coden_hi4 coden_hi3 coden_hi2 coden_hi1 coden_hi0
+  code_lo4 code_lo3 code_lo2 code_lo1 code_lo0 coden_lo4 coden_lo3 coden_lo2 coden_lo1 coden_lo0] bridge_out
.model bridge_out dac_bridge(out_low=0)
"""


# ---------------------------------------------------------------------------
# netlist pieces
# ---------------------------------------------------------------------------
def test_peak_detector_leaves_and_vpk_ends_the_ports():
    text = bench.top_without_peak(TOP)
    assert "XPEAK" not in text
    assert "XBUF  VDD VSS VPK VTOP VTOP NB surslice_buffer" in text
    assert "+ CODE_HI4 CODEN_LO0 VPK\n" in text
    assert text.startswith(".subckt surslice_nopeak VDD VSS DIN")
    assert text.rstrip().endswith(".ends surslice_nopeak")


def test_top_without_a_single_peak_line_fails():
    with pytest.raises(bench.BenchError):
        bench.top_without_peak(TOP.replace("XPEAK", "XPK"))
    with pytest.raises(bench.BenchError):
        bench.top_without_peak(TOP.replace("surslice_peak\n", "\n+ surslice_peak\n"))
    with pytest.raises(bench.BenchError):
        bench.top_without_peak(TOP.replace(".subckt surslice ", ".subckt other "))


def test_every_analog_output_gets_its_driver_and_the_test_outputs_none():
    text = bench.driven_controller(CONTROLLER)
    assert "[cal_cell done th4" in text
    assert "coden_lo0_cell]" in text
    assert text.count(bench.DRIVER) == 21
    assert f"XDRV_cal cal_cell 0 0 vdd vdd cal {bench.DRIVER}" in text
    assert f"XDRV_coden_hi3 coden_hi3_cell 0 0 vdd vdd coden_hi3 {bench.DRIVER}" in text
    assert "XDRV_done" not in text and "XDRV_th4" not in text


def test_controller_without_its_bridge_or_outputs_fails():
    with pytest.raises(bench.BenchError):
        bench.driven_controller(CONTROLLER.replace("ABROUT", "AOUT"))
    with pytest.raises(bench.BenchError):
        bench.driven_controller(CONTROLLER.replace(" coden_lo0]", "]"))


def test_deck_holds_the_top_level_lines_and_one_din_node(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = bench.deck_text("header.spice", "cells.spice", 0.25)
    assert "XCALHI VDD VSS DIN V75 INP_HI REF_HI CAL" in deck
    assert "XCALLO VDD VSS DIN V25 INP_LO REF_LO CAL" in deck
    assert "XPEAK" not in deck
    assert "VPKS  vpk_src 0 1.05" in deck
    assert "RDIN  din_src din 200" in deck
    assert deck.count("sky130_fd_sc_hd__inv_1") == 3
    assert ".include /kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in deck


# ---------------------------------------------------------------------------
# clock and levels
# ---------------------------------------------------------------------------
def test_next_edges_come_after_now_one_period_apart():
    edges = bench.next_edges(0.0, 3)
    assert edges == pytest.approx([2.05e-9, 6.05e-9, 10.05e-9])
    edges = bench.next_edges(221e-9, 2)
    assert edges == pytest.approx([222.05e-9, 226.05e-9])
    assert bench.next_edges(222.05e-9, 1)[0] == pytest.approx(226.05e-9)


def test_logic_levels_are_read_and_a_midrail_level_fails():
    assert bench.logic_level(1.75, 1.8, "q") is True
    assert bench.logic_level(0.02, 1.8, "q") is False
    for level in (0.9, 2.5, -0.5):
        with pytest.raises(bench.BenchError):
            bench.logic_level(level, 1.8, "q")


# ---------------------------------------------------------------------------
# bisection
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("trip_mv", [9.1, -3.37, 0.0, 23.0, -41.0])
def test_trip_point_is_found_to_half_a_stair_step(trip_mv):
    tap = 0.8625
    trip = tap + trip_mv * 1e-3
    count = []

    def decide(level):
        count.append(level)
        return level > trip

    found = bench.trip_point(decide, tap)
    assert abs(found - trip) <= bench.STAIR_STEP / 2 + 1e-12
    assert len(count) < 30


def test_trip_point_with_memory_is_read_from_below():
    """A comparator that keeps its last decision within 0.6 mV of its trip point."""
    trip = 0.9 + 4.2e-3
    last = [False]

    def decide(level):
        if abs(level - trip) > 0.6e-3:
            last[0] = level > trip
        return last[0]

    found = bench.trip_point(decide, 0.9)
    assert found == pytest.approx(trip + 0.6e-3, abs=bench.STAIR_STEP / 2 + 1e-12)


def recorder(trip):
    """A comparator that turns at trip, and the levels it was asked about."""
    levels = []

    def decide(level):
        levels.append(level)
        return level > trip

    return decide, levels


def test_trip_point_from_a_guess_skips_the_bisection():
    decide, levels = recorder(0.9031)
    assert bench.trip_point(decide, 0.9, guess=0.9040) == pytest.approx(0.90325)
    assert levels[0] == pytest.approx(0.9040 - bench.STAIR_BELOW)
    assert len(levels) == round((0.9035 - levels[0]) / bench.STAIR_STEP) + 1


def test_guess_above_the_trip_point_starts_lower():
    decide, levels = recorder(0.8997)
    assert bench.trip_point(decide, 0.9, guess=0.9040) == pytest.approx(0.89975)
    assert levels[0] > levels[1]
    assert levels[1] == pytest.approx(0.9040 - 2 * bench.STAIR_BELOW)


def test_staircase_steps_from_its_start_and_stops_at_the_first_one():
    decide, levels = recorder(1.0012)
    assert bench.rising_trip(decide, 1.0) == pytest.approx(1.00125)
    assert levels == pytest.approx([1.0, 1.0005, 1.001, 1.0015])


def test_staircase_starting_above_the_trip_point_or_never_turning_fails():
    with pytest.raises(bench.StairError):
        bench.rising_trip(lambda level: True, 1.0)
    with pytest.raises(bench.BenchError):
        bench.rising_trip(lambda level: False, 1.0)


def test_trip_point_beyond_the_limit_fails():
    with pytest.raises(Exception):
        bench.trip_point(lambda level: False, 0.9)
    with pytest.raises(Exception):
        bench.trip_point(lambda level: True, 0.9)


# ---------------------------------------------------------------------------
# tap at the decisions
# ---------------------------------------------------------------------------
def square_clock(edges, vdd, stop, rise=50e-12):
    """Time and clock vectors with a rising edge centred on each of edges."""
    time, clock = [0.0], [0.0]
    for edge in edges:
        time += [edge - rise / 2, edge + rise / 2, edge + 2e-9 - rise / 2, edge + 2e-9 + rise / 2]
        clock += [0.0, vdd, vdd, 0.0]
    time.append(stop)
    clock.append(0.0)
    return time, clock


def test_edges_and_tap_are_read_at_the_rising_edges_only():
    edges = [2e-9, 6e-9, 10e-9]
    time, clock = square_clock(edges, 1.8, 14e-9)
    found = bench.edge_times(time, clock, 1.8, 0.0, 14e-9)
    assert found == pytest.approx(edges)
    assert bench.edge_times(time, clock, 1.8, 5e-9, 7e-9) == pytest.approx([6e-9])

    # the tap sits at 0.9 V at every edge and dips 5 mV after it
    tap_time, tap = [0.0], [0.9]
    for edge in edges:
        tap_time += [edge, edge + 0.3e-9, edge + 3e-9]
        tap += [0.9, 0.895, 0.9]
    tap_time.append(14e-9)
    tap.append(0.9)
    assert bench.tap_at_edges(tap_time, tap, found) == pytest.approx(0.9)
    assert bench.tap_at_edges(tap_time, tap, [e + 0.3e-9 for e in found]) == pytest.approx(0.895)


def test_tap_is_averaged_over_the_given_edges():
    time = [0.0, 10e-9]
    tap = [0.90, 0.91]
    assert bench.tap_at_edges(time, tap, [2e-9, 8e-9]) == pytest.approx(0.905)
    assert bench.tap_at_edges(time, tap, [8e-9, 2e-9]) == pytest.approx(0.905)
    with pytest.raises(bench.BenchError):
        bench.tap_at_edges(time, tap, [])


def test_offset_is_trip_less_tap_for_each_channel_and_source():
    edges = [2e-9, 6e-9, 10e-9, 14e-9]
    time, clock = square_clock(edges, 1.8, 18e-9)
    table = {"time": time, "v(clk)": clock,
             "v(xdut.v75)": [0.990] * len(time), "v(xdut.v25)": [0.860] * len(time)}
    trips = {("hi", 200): (0.9950, [(1.9e-9, 2.5e-9)]),
             ("lo", 200): (0.8550, [(5.9e-9, 6.5e-9), (9.9e-9, 10.5e-9)]),
             ("hi", 1): (0.9880, [(13.9e-9, 14.5e-9)])}
    found = bench.offsets_from_reads(table, trips, 1.8)
    assert found["hi", 200] == pytest.approx(5e-3)
    assert found["lo", 200] == pytest.approx(-5e-3)
    assert found["hi", 1] == pytest.approx(-2e-3)


def test_offset_without_an_edge_in_its_window_fails():
    time, clock = square_clock([2e-9], 1.8, 6e-9)
    table = {"time": time, "v(clk)": clock, "v(xdut.v75)": [0.99] * len(time),
             "v(xdut.v25)": [0.86] * len(time)}
    with pytest.raises(bench.BenchError):
        bench.offsets_from_reads(table, {("hi", 200): (1.0, [(3e-9, 4e-9)])}, 1.8)


def test_missing_tap_column_fails():
    time, clock = square_clock([2e-9], 1.8, 6e-9)
    table = {"time": time, "v(clk)": clock}
    with pytest.raises(Exception):
        bench.offsets_from_reads(table, {("hi", 200): (1.0, [(1.9e-9, 2.5e-9)])}, 1.8)


def test_bench_without_its_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(Exception):
        bench.main()
