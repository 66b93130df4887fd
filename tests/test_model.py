# ---------------------------------------------------------------------------
# test_model.py  slicer model and its stream testbench
# ---------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

import stream

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "surslice_cal.sv", ROOT / "model" / "surslice_model.sv",
           ROOT / "model" / "surslice_model_tb.sv"]
TOP = "surslice_model_tb"
VFLOOR = 0.8
SYMBOLS = 400
RELEASE = 125
SETTLED = 250

EDGE = re.compile(r"^edge (\d+) din (\S+) hi ([01]) lo ([01]) dout ([01]) done ([01])$")
CODES = re.compile(r"^codes hi (\d+) lo (\d+) done_cycle (-?\d+)$")


# ===========================================================================
# Helpers
# ===========================================================================
def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def levels(count=SYMBOLS):
    """Shares of the swing of a precoded PRBS9 duobinary stream."""
    return [level / 2 for level in stream.precode(stream.prbs9(count))]


def write_stream(folder, shares, header="# precoded PRBS9\n\n"):
    path = folder / "stream.txt"
    path.write_text(header + "".join(f"{share}\n" for share in shares))
    return path


def build(folder, **parameters):
    image = folder / f"{TOP}.vvp"
    overrides = [f"-P{TOP}.{name}={value}" for name, value in parameters.items()]
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-s", TOP, "-o", str(image), *overrides,
                             *map(str, SOURCES)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def simulate(image, arguments):
    return subprocess.run([tool("vvp"), "-n", str(image), *arguments], capture_output=True, text=True)


def arguments(path, swing=0.25, rate=250e6, release=RELEASE):
    return [f"+stream={path}", f"+swing={swing}", f"+rate={rate}", f"+release={release}"]


def parse(text):
    """Edges and the closing codes line of a finished run."""
    lines = text.splitlines()
    edges = [EDGE.match(line) for line in lines if line.startswith("edge ")]
    assert all(edges), "garbled edge line"
    closing = [CODES.match(line) for line in lines if line.startswith("codes ")]
    assert len(closing) == 1 and closing[0], "no codes line"
    assert "end" in lines[lines.index(closing[0].group(0)):], "no end line after the codes"
    rows = [{"edge": int(match[1]), "din": float(match[2]), "hi": int(match[3]), "lo": int(match[4]),
             "dout": int(match[5]), "done": int(match[6])} for match in edges]
    hi, lo, done_cycle = (int(value) for value in closing[0].groups())
    return rows, {"hi": hi, "lo": lo, "done_cycle": done_cycle}


def run(tmp_path, shares=None, swing=0.25, rate=250e6, **parameters):
    shares = levels() if shares is None else shares
    result = simulate(build(tmp_path, **parameters), arguments(write_stream(tmp_path, shares), swing, rate))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr
    return parse(result.stdout)


def errors(rows, shares, start=SETTLED, lag=1):
    """Decisions after the taps have settled that disagree with the level's bit.

    DOUT is read before the next edge and carries the decision of the edge lag
    before the one on its line.
    """
    return sum(1 for row in rows[start:]
               if row["dout"] != (0 if shares[row["edge"] - lag] == 0.5 else 1))


# ===========================================================================
# Known answers
# ===========================================================================
@pytest.mark.parametrize("swing", [0.25, 0.5])
def test_stream_decodes_without_errors(tmp_path, swing):
    shares = levels()
    rows, codes = run(tmp_path, shares, swing=swing)
    assert [row["edge"] for row in rows] == list(range(SYMBOLS))
    for row in rows:
        assert row["din"] == pytest.approx(VFLOOR + swing * shares[row["edge"]], abs=1e-6)
    assert errors(rows, shares) == 0
    assert codes == {"hi": 15, "lo": 15, "done_cycle": 24}
    assert all(row["done"] == 0 for row in rows[:RELEASE + 23])
    assert all(row["done"] == 1 for row in rows[RELEASE + 24:])


def test_dout_carries_the_decision_of_the_edge_before(tmp_path):
    shares = levels()
    rows, _ = run(tmp_path, shares)
    assert errors(rows, shares, lag=1) == 0
    assert errors(rows, shares, lag=0) > 10


# Level of the search: 15.5 + (TRIP + CAL_UNIT - PATH) / STEP, with CAL_UNIT
# 0.67 mV and STEP 4 mV by default.
@pytest.mark.parametrize("parameters, hi, lo", [
    ({"TRIP_HI_MV": 10.0, "TRIP_LO_MV": -10.0}, 18, 13),
    ({"TRIP_HI_MV": 10.0, "PATH_HI_MV": 3.0, "TRIP_LO_MV": -10.0, "PATH_LO_MV": -3.0}, 17, 13),
    ({"TRIP_HI_MV": 10.0, "CAL_UNIT_HI_MV": -2.0, "TRIP_LO_MV": 10.0, "CAL_UNIT_LO_MV": 2.0}, 17, 18),
    ({"TRIP_HI_MV": 10.0, "STEP_HI_MV": 2.0, "TRIP_LO_MV": 10.0, "STEP_LO_MV": 8.0}, 20, 16),
])
def test_search_codes_follow_the_trip_points(tmp_path, parameters, hi, lo):
    rows, codes = run(tmp_path, levels(RELEASE + 40), **parameters)
    assert (codes["hi"], codes["lo"]) == (hi, lo)


def test_decision_after_the_clock_falls_is_lost(tmp_path):
    rows, codes = run(tmp_path, levels(RELEASE + 40), DELAY_NS=2.5)
    assert all(row["hi"] == 0 and row["lo"] == 0 for row in rows)
    assert (codes["hi"], codes["lo"]) == (31, 31)
    rows, codes = run(tmp_path, levels(RELEASE + 40), DELAY_NS=1.5)
    assert (codes["hi"], codes["lo"]) == (15, 15)


# At 250 mV swing, 100 mV more on VPK or on the kick puts V75 above the top
# level, and 100 mV less puts it below the middle one.
@pytest.mark.parametrize("names", [("PEAK_OFFSET_250_MV", "PEAK_OFFSET_500_MV"), ("TAP_KICK_HI_MV",)])
def test_high_tap_moves_with_its_sign(tmp_path, names):
    shares = levels()
    rows, _ = run(tmp_path, shares, **{name: 100.0 for name in names})
    assert all(row["hi"] == 0 for row in rows[SETTLED:])
    rows, _ = run(tmp_path, shares, **{name: -100.0 for name in names})
    assert all(row["hi"] == 1 for row in rows[SETTLED:] if shares[row["edge"]] >= 0.5)


def test_noise_is_seeded(tmp_path):
    shares = levels()
    first, _ = run(tmp_path, shares, NOISE_MV=100.0, SEED=3)
    again, _ = run(tmp_path, shares, NOISE_MV=100.0, SEED=3)
    other, _ = run(tmp_path, shares, NOISE_MV=100.0, SEED=4)
    assert first == again
    assert first != other
    assert errors(first, shares) > 20


# ===========================================================================
# Arguments and stream files that must stop the run
# ===========================================================================
@pytest.mark.parametrize("text", ["0.5\n0.5x\n", "0.5\n1.5\n", "0.5\n-\n", "0.5\n0.5 1\n", "# none\n\n"])
def test_unreadable_stream_stops(tmp_path, text):
    path = tmp_path / "stream.txt"
    path.write_text(text)
    result = simulate(build(tmp_path), arguments(path))
    assert result.returncode != 0
    assert any(line.startswith("error:") for line in result.stdout.splitlines())
    assert "codes " not in result.stdout


@pytest.mark.parametrize("missing", ["stream", "swing", "rate", "release"])
def test_missing_argument_stops(tmp_path, missing):
    path = write_stream(tmp_path, levels(20))
    given = [argument for argument in arguments(path) if not argument.startswith(f"+{missing}=")]
    result = simulate(build(tmp_path), given)
    assert result.returncode != 0
    assert any(line.startswith("error:") for line in result.stdout.splitlines())


def test_missing_stream_file_stops(tmp_path):
    result = simulate(build(tmp_path), arguments(tmp_path / "absent.txt"))
    assert result.returncode != 0
    assert any(line.startswith("error:") for line in result.stdout.splitlines())


# ===========================================================================
# Verilator
# ===========================================================================
def test_verilator_matches_icarus(tmp_path):
    shares = levels()
    path = write_stream(tmp_path, shares)
    icarus = simulate(build(tmp_path, TRIP_HI_MV=6.0, NOISE_MV=0.2), arguments(path))
    assert icarus.returncode == 0, icarus.stderr

    folder = tmp_path / "verilator"
    result = subprocess.run([tool("verilator"), "--binary", "--timing", "-Wno-fatal", "-j", "1", "-CFLAGS", "-O0",
                             "--Mdir", str(folder), "--top-module", TOP, "-GTRIP_HI_MV=6.0", "-GNOISE_MV=0.2",
                             *map(str, SOURCES)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-4000:] + result.stderr[-4000:]
    verilator = subprocess.run([str(folder / f"V{TOP}"), "+verilator+quiet", *arguments(path)],
                               capture_output=True, text=True)
    assert verilator.returncode == 0, verilator.stderr
    assert parse(verilator.stdout) == parse(icarus.stdout)
    assert parse(icarus.stdout)[1]["hi"] == 17
