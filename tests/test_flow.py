# ---------------------------------------------------------------------------
# test_flow.py  readers of the stock flow's reports
# ---------------------------------------------------------------------------
import json
import os

import pytest

import implement

ROUTE_REPORT = """\
  violation type: Short
    srcs: net12 net40
    bbox = ( 21.85, 30.6 ) - ( 22.01, 30.94 ) on Layer met1
  violation type: Cut Spacing
    srcs: net7
    bbox = ( 8.4, 12.2 ) - ( 8.6, 12.4 ) on Layer via
"""

DRC_REPORT = """\
<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <top-cell>surslice_cal</top-cell>
 <categories>
  <category><name>m1.2</name></category>
 </categories>
 <items>
{items}
 </items>
</report-database>
"""

ITEM = "  <item><category>'m1.2'</category><cell>surslice_cal</cell><values><value>box: (0,0;1,1)</value></values></item>"


def drc_report(count):
    return DRC_REPORT.format(items="\n".join([ITEM] * count))


def write_run(tmp_path, route=ROUTE_REPORT, route_count=2, antenna=1, drc=drc_report(3),
              setup=-0.125, hold=0.25):
    """A finished run's reports under a work folder, each optional."""
    reports = tmp_path / "reports" / implement.STAGE
    logs = tmp_path / "logs" / implement.STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if route is not None:
        (reports / "5_route_drc.rpt").write_text(route)
    (logs / "5_2_route.json").write_text(json.dumps({
        "detailedroute__route__drc_errors": route_count,
        "detailedroute__antenna__violating__nets": antenna}))
    if drc is not None:
        (reports / "6_drc.lyrdb").write_text(drc)
    if setup is not None:
        (logs / "6_report.json").write_text(json.dumps({
            "finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold,
            "finish__timing__fmax": 2.5e8}))
    return str(tmp_path)


# ===========================================================================
# Known answers
# ===========================================================================
def test_route_report_counts_each_marker(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text(ROUTE_REPORT)
    assert implement.route_violations(str(path)) == 2


def test_clean_route_report_is_empty(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("")
    assert implement.route_violations(str(path)) == 0


def test_drc_report_counts_items(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(drc_report(3))
    assert implement.drc_violations(str(path)) == 3
    path.write_text(drc_report(0))
    assert implement.drc_violations(str(path)) == 0


def test_figures_of_a_run(tmp_path):
    result = implement.figures(write_run(tmp_path))
    assert result["violations"] == 6
    assert result["setup_slack_ns"] == pytest.approx(-0.125, abs=1e-9)
    assert result["hold_slack_ns"] == pytest.approx(0.25, abs=1e-9)


def test_clean_run_has_no_violations(tmp_path):
    result = implement.figures(write_run(tmp_path, route="", route_count=0, antenna=0, drc=drc_report(0),
                                         setup=0.03, hold=0.174))
    assert result == {"violations": 0, "setup_slack_ns": 0.03, "hold_slack_ns": 0.174}


# ===========================================================================
# Missing and garbled reports
# ===========================================================================
@pytest.mark.parametrize("missing", ["route", "drc", "setup"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(implement.FlowError):
        implement.figures(write_run(tmp_path, **{missing: None}))


def test_route_report_without_markers_fails(tmp_path):
    path = tmp_path / "5_route_drc.rpt"
    path.write_text("[ERROR DRT-0000] something else\n")
    with pytest.raises(implement.FlowError):
        implement.route_violations(str(path))


def test_route_count_against_the_log_fails(tmp_path):
    with pytest.raises(implement.FlowError):
        implement.figures(write_run(tmp_path, route_count=3))


@pytest.mark.parametrize("text", ["DRC not supported on this platform\n", "<report-database>\n <items>\n",
                                  "<?xml version='1.0'?><other><items/></other>"])
def test_garbled_drc_report_fails(tmp_path, text):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(text)
    with pytest.raises(implement.FlowError):
        implement.drc_violations(str(path))


@pytest.mark.parametrize("value", ["0.1", None, float("nan"), True])
def test_slack_that_is_no_number_fails(tmp_path, value):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__timing__setup__ws": value, "finish__timing__hold__ws": 0.2}))
    with pytest.raises(implement.FlowError):
        implement.metrics(str(path), ["finish__timing__setup__ws", "finish__timing__hold__ws"])


def test_truncated_metrics_fail(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text('{"finish__timing__setup__ws": 0.0')
    with pytest.raises(implement.FlowError):
        implement.metrics(str(path), ["finish__timing__setup__ws"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(implement.FlowError):
        implement.gate_bench(os.path.join(str(tmp_path), "6_final.v"), str(tmp_path))


# ===========================================================================
# Gate-level bench
# ===========================================================================
RTL = os.path.join(implement.ROOT, "rtl", "surslice_cal.sv")


def test_gate_bench_passes_the_controller(tmp_path):
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    assert implement.gate_bench(RTL, str(tmp_path)) == (0, 0)


def test_gate_bench_counts_failed_cases(tmp_path):
    with open(RTL) as handle:
        text = handle.read()
    slip = "assign CODEN_HI = ~code_hi;"
    assert text.count(slip) == 1
    netlist = tmp_path / "surslice_cal.v"
    netlist.write_text(text.replace(slip, "assign CODEN_HI = code_hi;"))
    failed, unknown = implement.gate_bench(str(netlist), str(tmp_path))
    assert failed == 27
