# ---------------------------------------------------------------------------
# test_plots.py  readers of the datasheet curves
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

import plots
import stream
from post import peak, wave

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "doc", "plots.py")


# ===========================================================================
# figure files
# ===========================================================================
def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return str(path)


def test_figures_are_read_by_name(tmp_path):
    path = write(tmp_path / "command.log", "code_hi_250 = 17\n\nresidual_mv = -1.07812\n")
    assert plots.read_figures(path) == {"code_hi_250": 17.0, "residual_mv": -1.07812}


@pytest.mark.parametrize("text", [
    "residual_mv = 1.2\nerror: ngspice stopped\n",
    "residual_mv = one\n",
    "residual_mv = nan\n",
    "residual mv = 1.2\n",
    "\n",
])
def test_garbled_figures_fail(tmp_path, text):
    with pytest.raises(wave.WaveError):
        plots.read_figures(write(tmp_path / "command.log", text))


def test_missing_figure_file_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        plots.read_figures(str(tmp_path / "command.log"))


# ===========================================================================
# peak traces
# ===========================================================================
def peak_table(end=None, worst=3, run_drop=0.003):
    """Droop copies falling 5 mV (xd) and run_drop (xr) over their 32 symbols; step copy `worst` ends 10 mV short, the others 2 mV."""
    event = peak.event_time()
    start = event + peak.CLOCK
    stop = start + peak.DROOP * peak.SYMBOL
    end = end or peak.record_end()
    table = {"time": [], "v(fsrc)": [], "v(xd.vpk)": [], "v(dsrcd)": [], "v(xr.vpk)": [], "v(dsrcr)": []}
    for index in range(1, 5):
        table[f"v(xs{index}.vpk)"] = []
        table[f"v(dsrc{index})"] = []
    for step in range(int(round(end * 1e10)) + 1):
        moment = step * 1e-10
        table["time"].append(moment)
        table["v(fsrc)"].append(0.8)
        top = moment < peak.LEAD * peak.SYMBOL or event <= moment < event + peak.SYMBOL
        table["v(dsrcd)"].append(1.05 if top else 0.925)
        table["v(dsrcr)"].append(1.05 if top else 0.925)
        fall = min(1.0, max(0.0, (moment - start) / (stop - start)))
        table["v(xd.vpk)"].append(1.05 - 0.005 * fall)
        table["v(xr.vpk)"].append(1.05 - run_drop * fall)
        for index in range(1, 5):
            table[f"v(dsrc{index})"].append(1.30 if moment >= event else 1.05)
            short = 0.010 if index == worst else 0.002
            table[f"v(xs{index}.vpk)"].append(1.05 if moment < event else 1.30 - short)
    return table


def test_peak_traces_of_a_known_droop_and_step():
    droop, after = plots.peak_traces(peak_table())
    assert droop[0][1] == pytest.approx(0.0, abs=1e-6)
    assert droop[-1][1] == pytest.approx(2.0, rel=1e-3)
    assert after[0][0] == pytest.approx(0.0, abs=1e-6)
    assert after[-1][0] == pytest.approx(1e9 * (peak.record_end() - peak.event_time()), abs=0.2)
    assert after[-1][1] == pytest.approx(-2.0, rel=1e-3)


def test_peak_traces_take_the_larger_droop_in_either_copy():
    assert plots.peak_traces(peak_table(run_drop=0.003))[0][-1][1] == pytest.approx(2.0, rel=1e-3)
    assert plots.peak_traces(peak_table(run_drop=0.0075))[0][-1][1] == pytest.approx(3.0, rel=1e-3)


def test_peak_traces_take_the_worst_copy_in_either_place():
    assert plots.peak_traces(peak_table(worst=1))[1][-1][1] == pytest.approx(-2.0, rel=1e-3)
    assert plots.peak_traces(peak_table(worst=4))[1][-1][1] == pytest.approx(-2.0, rel=1e-3)


def test_peak_record_short_of_the_window_fails():
    with pytest.raises(wave.WaveError):
        plots.peak_traces(peak_table(end=peak.event_time() + 100e-9))


@pytest.mark.parametrize("column", ["v(xd.vpk)", "v(xr.vpk)"])
def test_peak_table_without_vpk_fails(column):
    table = peak_table()
    del table[column]
    with pytest.raises(wave.WaveError):
        plots.peak_traces(table)


# ===========================================================================
# probe decisions
# ===========================================================================
STEP = 50e-12
PER_SYMBOL = 80


def probe_table(swing=0.25, hi_from_tap=0.02, lo_from_tap=-0.03):
    """A thresholds record at 250 Mb/s whose comparators trip at the given shares of span from the taps."""
    levels = [0.8] * stream.PROBE_START
    for share in stream.probe_offsets():
        levels += [0.8 + swing, 0.8 + swing * (0.75 + share), 0.8 + swing * (0.25 + share)]
    levels.append(0.8 + swing)
    trip_hi = 0.8 + swing * (0.75 + hi_from_tap)
    trip_lo = 0.8 + swing * (0.25 + lo_from_tap)

    table = {name: [] for name in ("time", "v(clk_src)", "v(din_src)", "v(q_hi)", "v(q_lo)",
                                    "v(prm_swing)", "v(prm_rate)")}
    for index in range(len(levels) * PER_SYMBOL):
        symbol = index // PER_SYMBOL
        decided = max(index - PER_SYMBOL // 4, 0) // PER_SYMBOL
        table["time"].append(index * STEP)
        table["v(clk_src)"].append(1.8 if 1 <= index % PER_SYMBOL < PER_SYMBOL // 2 else 0.0)
        table["v(din_src)"].append(levels[symbol])
        table["v(q_hi)"].append(1.8 if levels[decided] > trip_hi else 0.0)
        table["v(q_lo)"].append(1.8 if levels[decided] > trip_lo else 0.0)
        table["v(prm_swing)"].append(swing)
        table["v(prm_rate)"].append(0.25)
    return table


def test_probe_points_place_each_threshold_beside_its_own_tap():
    result = plots.probe_points(probe_table())
    points, middle = result["hi"]
    assert len(points) == stream.PROBE_STEPS
    # 2 % lies between the probes at 1.875 and 2.5 %
    assert middle == pytest.approx(2.1875, abs=1e-6)
    assert all(decision == (share > 2.0) for share, decision in points)
    assert result["lo"][1] == pytest.approx(-2.8125, abs=1e-6)


def test_probe_points_scale_with_the_swing():
    result = plots.probe_points(probe_table(swing=0.5, hi_from_tap=-0.04, lo_from_tap=0.01))
    assert result["hi"][1] == pytest.approx(-4.0625, abs=1e-6)
    assert result["lo"][1] == pytest.approx(0.9375, abs=1e-6)


def test_probe_table_without_a_decision_fails():
    table = probe_table()
    del table["v(q_lo)"]
    with pytest.raises(wave.WaveError):
        plots.probe_points(table)


def test_decision_between_logic_levels_fails():
    table = probe_table()
    table["v(q_hi)"] = [0.9] * len(table["v(q_hi)"])
    with pytest.raises(wave.WaveError):
        plots.probe_points(table)


# ===========================================================================
# offsets of the mismatch samples
# ===========================================================================
def sample_log(base):
    lines = []
    for index, (channel, swing) in enumerate(plots.COMPARATORS):
        lines.append(f"offset0_{channel}_{swing}_mv = {base + index}")
        lines.append(f"residual_{channel}_{swing}_mv = {-(base + index) / 10}")
    return "\n".join(lines) + "\nswept = 0\n"


def offset_run(tmp_path, samples):
    for number, text in samples.items():
        write(tmp_path / "spec" / "offset" / f"tt_sample_{number}" / "command.log", text)
    return str(tmp_path)


def test_offsets_keep_comparator_and_swing_apart(tmp_path):
    samples = plots.offset_samples(offset_run(tmp_path, {1: sample_log(4), 2: sample_log(10)}))
    assert sorted(samples) == [1, 2]
    assert samples[1][("hi", 250)] == (4.0, -0.4)
    assert samples[1][("lo", 500)] == (7.0, -0.7)
    assert samples[2][("hi", 500)] == (11.0, -1.1)


def test_a_gap_in_the_samples_fails(tmp_path):
    with pytest.raises(wave.WaveError):
        plots.offset_samples(offset_run(tmp_path, {1: sample_log(4), 3: sample_log(5)}))


def test_a_sample_without_its_residual_fails(tmp_path):
    text = sample_log(4).replace("residual_lo_250_mv", "code_lo_250")
    with pytest.raises(wave.WaveError):
        plots.offset_samples(offset_run(tmp_path, {1: text}))


def test_no_offset_runs_fail(tmp_path):
    (tmp_path / "spec" / "offset").mkdir(parents=True)
    with pytest.raises(wave.WaveError):
        plots.offset_samples(str(tmp_path))


def test_worst_residual_by_magnitude_in_either_order():
    small = {("hi", 250): (5.0, 2.0), ("lo", 250): (6.0, 0.5)}
    large = {("hi", 250): (7.0, -2.5), ("lo", 250): (3.0, 1.0)}
    assert plots.worst_residual({1: small, 2: large}) == (-2.5, 2, ("hi", 250))
    assert plots.worst_residual({1: large, 2: small}) == (-2.5, 1, ("hi", 250))
    swapped = {("hi", 250): (5.0, 0.5), ("lo", 250): (6.0, -2.5)}
    assert plots.worst_residual({1: swapped}) == (-2.5, 1, ("lo", 250))


# ===========================================================================
# trim curves
# ===========================================================================
HEADER = "swing_mv,channel,code,offset_mv\n"


def test_trim_shift_rises_with_the_code(tmp_path):
    path = write(tmp_path / "offsets.csv", HEADER + "250,hi,16,6.0\n250,hi,0,60.0\n250,hi,15,10.0\n"
                 "250,hi,31,-40.0\n500,lo,15,1.0\n500,lo,16,-1.0\n")
    curves = plots.trim_curves(path)
    assert sorted(curves) == [("hi", 250), ("lo", 500)]
    assert plots.trim_shift(curves[("hi", 250)]) == [(0, -52.0), (15, -2.0), (16, 2.0), (31, 48.0)]


def test_trim_shift_without_the_zero_codes_fails(tmp_path):
    path = write(tmp_path / "offsets.csv", HEADER + "250,hi,0,60.0\n250,hi,31,-40.0\n")
    with pytest.raises(wave.WaveError):
        plots.trim_shift(plots.trim_curves(path)[("hi", 250)])


@pytest.mark.parametrize("text", [
    "swing,channel,code,offset\n250,hi,0,60.0\n",
    HEADER + "250,hi,0\n",
    HEADER + "250,mid,0,60.0\n",
    HEADER + "250,hi,zero,60.0\n",
    HEADER + "250,hi,0,inf\n",
    HEADER,
])
def test_garbled_offset_table_fails(tmp_path, text):
    with pytest.raises(wave.WaveError):
        plots.trim_curves(write(tmp_path / "offsets.csv", text))


# ===========================================================================
# command line
# ===========================================================================
def run_script(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True)


def test_folder_without_a_spec_fails(tmp_path):
    result = run_script(str(tmp_path), "--out", str(tmp_path))
    assert result.returncode != 0
    assert "no spec folder" in result.stderr


def test_missing_bench_runs_fail(tmp_path):
    (tmp_path / "spec").mkdir()
    result = run_script(str(tmp_path), "offsets", "--out", str(tmp_path))
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_unknown_figure_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    result = run_script(str(tmp_path), "eye", "--out", str(tmp_path))
    assert result.returncode != 0
