# ---------------------------------------------------------------------------
# test_nc_loop.py  loop gain of the NC source hold
# ---------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

import nc_loop

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "benches", "nc_loop.py")

CELL = """* surslice_bias
.subckt surslice_bias VDD VSS NB PB NBL NC VFLOOR wnc=2 lnc=1
XRA1 GR GR SR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=4
XOP DN VR TN VDD sky130_fd_pr__pfet_01v8 w=2 l=1
XOM VB SR TN VDD sky130_fd_pr__pfet_01v8 w=2 l=1
XSK SR FX VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1
.ends surslice_bias
* surslice_peak
.subckt surslice_peak VDD VSS
XOM A SR B VDD sky130_fd_pr__pfet_01v8 w=1 l=1
.ends surslice_peak
"""


def test_opened_cell_moves_the_input_gate_alone():
    opened = nc_loop.opened_cell(CELL).splitlines()
    assert opened[0] == ".subckt surslice_bias_open VDD VSS NB PB NBL NC VFLOOR SR SRB wnc=2 lnc=1"
    assert opened[2].split()[:3] == ["XOP", "DN", "VR"]
    assert opened[3].split()[:4] == ["XOM", "VB", "SRB", "TN"]
    assert opened[1].split()[3] == "SR"
    assert opened[4].split()[1] == "SR"
    assert opened[-1] == ".ends surslice_bias_open"
    assert "surslice_peak" not in "\n".join(opened)


def test_cell_without_the_input_device_fails():
    with pytest.raises(nc_loop.BenchError):
        nc_loop.opened_cell(CELL.replace("XOM VB", "XOQ VB"))


def test_input_on_another_node_fails():
    with pytest.raises(nc_loop.BenchError):
        nc_loop.opened_cell(CELL.replace("XOM VB SR", "XOM VB GR"))


def test_missing_cell_fails():
    with pytest.raises(nc_loop.BenchError):
        nc_loop.opened_cell(CELL.replace("surslice_bias", "other"))


def test_currents_are_read_in_order(tmp_path):
    path = tmp_path / "currents.txt"
    path.write_text("nc_ua supply_ua\n9.9 24.5\n")
    assert nc_loop.read_currents(str(path)) == (9.9, 24.5)


@pytest.mark.parametrize("text", ["nc_ua supply_ua\n0 24.5\n", "nc_ua supply_ua\n9.9\n",
                                  "nc_ua supply_ua\n9.9 x\n", "supply_ua nc_ua\n9.9 24.5\n"])
def test_garbled_or_dead_currents_fail(tmp_path, text):
    path = tmp_path / "currents.txt"
    path.write_text(text)
    with pytest.raises(nc_loop.BenchError):
        nc_loop.read_currents(str(path))


def test_missing_currents_fail(tmp_path):
    with pytest.raises(nc_loop.BenchError):
        nc_loop.read_currents(str(tmp_path / "currents.txt"))


def test_script_without_its_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "phase_margin_deg" not in result.stdout
