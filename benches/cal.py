#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# cal.py  calibration with the controller, offsets before and after
# ---------------------------------------------------------------------------
"""Command bench behind make cal.

The core runs through reset and calibration with the controller in d_cosim
and a seeded noise source at each comparator input; the codes it leaves are
then applied to the same netlist in the offset bench, without the noise,
which measures each comparator's trip point at zero trim and at its code.
"""

import os
import random
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import offset  # noqa: E402
from post import slicer, wave  # noqa: E402

SWING = 0.25
RELEASE = "100n"
STOP = "260n"

# Input-referred comparator noise, a fresh Gaussian sample each clock period
# from a seeded PWL source in series with each comparator input, because
# ngspice's devices are silent in a transient (trrandom's steps stopped the
# run at ff with too small a time step). 0.31 mV rms is the .noise estimate
# of the noise testbench at ff, the largest of the three corners. The
# samples change 2 ns before each rising edge, in 100 ps.
NOISE_RMS = 0.31e-3
NOISE_SEEDS = {"HI": 11, "LO": 23}
PERIOD = 4e-9
PERIODS = 66


def noise_pwl(seed, rms=NOISE_RMS, periods=PERIODS):
    """PWL points of a seeded Gaussian sequence, one value a clock period."""
    draw = random.Random(seed)
    points, value = ["0 0"], 0.0
    for period in range(1, periods):
        start = period * PERIOD
        points.append(f"{start:.4e} {value:.4e}")
        value = draw.gauss(0.0, rms)
        points.append(f"{start + 100e-12:.4e} {value:.4e}")
    return " ".join(points)


def noise_lines(sample):
    """The input switches rewired through one noise source each."""
    lines = {}
    for side, tap in (("HI", "V75"), ("LO", "V25")):
        tail = f"CALS CLKC surslice_calswitch {offset.SWITCHES[side.lower()]}"
        switch = f"XSW{side} VDD VSS DIN_{side} {tap} INP_{side} REF_{side} {tail}"
        lines[switch] = (f"XSW{side} VDD VSS DIN_{side} {tap} INP_{side}_SW REF_{side} {tail}\n"
                         f"VNZ{side} INP_{side} INP_{side}_SW pwl({noise_pwl(NOISE_SEEDS[side] + 1000 * sample)})")
    return lines


# The calibration deck is the offset bench's own netlist with the controller in
# place of the code sources. Mismatch is drawn in netlist order, so any other
# netlist would give the comparators other offsets than the ones measured.
CAL_LINES = """
{controller}
VRST  RST_N 0 pwl(0 {{vdd}} 200p {{vdd}} 300p 0 {release} 0 {release_end} {{vdd}})
.tran 20p {stop} 0 20p
.control
set wr_singlescale
set wr_vecnames
save v(cks) v(done) v(th4) v(th3) v(th2) v(th1) v(th0) v(tl4) v(tl3) v(tl2) v(tl1) v(tl0)
run
wrdata cal.txt v(cks) v(done) v(th4) v(th3) v(th2) v(th1) v(th0) v(tl4) v(tl3) v(tl2) v(tl1) v(tl0)
.endc
"""


def deck_text(header, netlist, vdd, sample=0):
    """The offset bench's deck with the controller driving the codes and CAL."""
    with open(os.path.join(ROOT, "benches", "controller.inc")) as handle:
        controller = handle.read().replace("$ROOT", ROOT)
    text = offset.DECK.format(
        header=header, netlist=netlist, root=ROOT, floor=offset.FLOOR,
        clock=f"pulse(0 {vdd} 2n 100p 100p 1.9n 4n)",
        codes=CAL_LINES.format(controller=controller, release=RELEASE,
                                 release_end="100.1n", stop=STOP))
    shared = "VCALS CALS  0 0\nVCAL  CAL   0 0\n"
    if shared not in text or "VTOP  TOPS  0 1.05" not in text:
        raise offset.SimulationError("the offset deck no longer has the expected CAL and VTOP sources")
    text = text.replace(shared, "VCALS CALS  CAL 0\n")
    for switch, noisy in noise_lines(sample).items():
        if switch not in text:
            raise offset.SimulationError("the offset deck no longer has the expected input switches")
        text = text.replace(switch, noisy)
    return text.replace("VTOP  TOPS  0 1.05", f"VTOP  TOPS  0 {offset.FLOOR + SWING}")


def final_codes(table):
    """Trim codes (two's complement) on the controller's outputs at the end."""
    time = wave.column(table, "time")
    vdd = max(wave.column(table, "v(cks)"))
    codes = {}
    for channel, prefix in (("hi", "th"), ("lo", "tl")):
        bits = []
        for bit in (4, 3, 2, 1, 0):
            level = wave.value_at(time, wave.column(table, f"v({prefix}{bit})"), time[-1])
            if 0.2 * vdd < level < 0.8 * vdd:
                raise wave.WaveError(f"{prefix}{bit} at {level:.3f} V is no logic level")
            bits.append(level > vdd / 2)
        codes[channel] = slicer.trim_code(bits)
    done = wave.column(table, "v(done)")
    if done[-1] < vdd / 2:
        raise wave.WaveError("DONE is low at the end of the run")
    return codes


def search_code(trim):
    """Offset-binary search code behind a two's complement TRIM value."""
    if not -16 <= trim <= 15:
        raise ValueError(f"trim {trim} out of range")
    return trim + 16


def main():
    folder, header, netlist, vdd = offset.environment()

    deck = os.path.join(folder, "cal.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist, vdd, int(os.environ.get("SIGNOFF_SEED") or 0)))
    with open(os.path.join(folder, "cal.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT, timeout=1800)
    if result.returncode != 0:
        raise offset.SimulationError(f"ngspice exited {result.returncode}; see cal.log")
    codes = final_codes(wave.read_table(os.path.join(folder, "cal.txt")))

    bench = offset.Bench(folder, header, netlist, vdd)
    try:
        bench.set_swing(SWING)
        bench.set_cal(False, False)
        low, high = offset.ZERO_CODES
        below = bench.offsets([low, low], [0.0, 0.0], offset.FIRST_BRACKET)
        above = bench.offsets([high, high], [value - offset.STEP_GUESS for value in below],
                              offset.NEAR_BRACKET)
        before = [(a + b) / 2 for a, b in zip(below, above)]
        finals = [search_code(codes[channel]) for channel in offset.CHANNELS]
        guesses = [zero - (code - 15.5) * (a - b) for zero, code, a, b in zip(before, finals, below, above)]
        after = bench.offsets(finals, guesses, offset.FINAL_BRACKET)
    finally:
        bench.close()

    for index, channel in enumerate(offset.CHANNELS):
        wave.report(f"trim_{channel}", codes[channel])
        wave.report(f"code_{channel}", finals[index])
        wave.report(f"offset_{channel}_before_mv", 1e3 * before[index])
        wave.report(f"offset_{channel}_after_mv", 1e3 * after[index])
    wave.report("residual_mv", 1e3 * max(abs(value) for value in after))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, ValueError, OSError, subprocess.SubprocessError,
            offset.SimulationError, wave.WaveError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
