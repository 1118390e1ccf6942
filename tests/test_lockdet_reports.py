import json

import pytest

from cuypll import lockdet_reset
from flow import lockdet as flow_lockdet


def test_reset_summary_gives_the_unknown_count():
    text = "lockdet_reset: 3598 samples, 2 unknown, 2 rises of lock\nrun.sv:72: $finish called at 5621638 (1ps)\n"
    assert lockdet_reset.unknowns(text) == 2


@pytest.mark.parametrize("text", [
    "",
    "lockdet_reset: 3598 samples, two unknown, 2 rises of lock\n",
    "lockdet_reset: 0 samples, 0 unknown, 0 rises of lock\n",
    "lockdet_reset: 10 samples, 0 unknown, 1 rises of lock\nlockdet_reset: 10 samples, 0 unknown, 1 rises of lock\n",
])
def test_reset_summary_missing_garbled_or_empty_fails(text):
    with pytest.raises(lockdet_reset.ReportError):
        lockdet_reset.unknowns(text)


def write_metrics(folder, route=None, report=None):
    if route is not None:
        (folder / "5_2_route.json").write_text(route if isinstance(route, str) else json.dumps(route))
    if report is not None:
        (folder / "6_report.json").write_text(report if isinstance(report, str) else json.dumps(report))


def test_flow_figures_from_metrics(tmp_path):
    write_metrics(tmp_path, {"detailedroute__route__drc_errors__iter:0": 50, "detailedroute__route__drc_errors": 0},
                  {"finish__timing__setup__ws": 0.0412, "finish__timing__hold__ws": 0.1266})
    assert flow_lockdet.figures(tmp_path) == {"route_violations": 0, "setup_slack_ns": 0.0412, "hold_slack_ns": 0.1266}


@pytest.mark.parametrize("route, report", [
    (None, {"finish__timing__setup__ws": 0.1, "finish__timing__hold__ws": 0.1}),
    ({"detailedroute__route__drc_errors": 0}, None),
    ({"detailedroute__route__drc_errors": 0}, "{not json"),
    ({"detailedroute__route__drc_errors": 0}, {"finish__timing__setup__ws": 0.1}),
    ({"detailedroute__route__drc_errors": "N/A"}, {"finish__timing__setup__ws": 0.1, "finish__timing__hold__ws": 0.1}),
    ({"detailedroute__route__drc_errors": 0}, {"finish__timing__setup__ws": float("nan"), "finish__timing__hold__ws": 0.1}),
    ({"detailedroute__route__drc_errors": 2.5}, {"finish__timing__setup__ws": 0.1, "finish__timing__hold__ws": 0.1}),
])
def test_flow_missing_or_garbled_metrics_fail(tmp_path, route, report):
    write_metrics(tmp_path, route, report)
    with pytest.raises(flow_lockdet.FlowError):
        flow_lockdet.figures(tmp_path)


PULSE_REPORT = """Pin: resync$_DFF_P_/CLK
Check: sequential_clock_pulse_width

  Delay    Time   Description
---------------------------------------------------------
   0.83    0.83   clock d2 (fall edge)
   0.50    1.33   clock network delay (propagated)
---------------------------------------------------------
           0.57   required pulse width (low)
           0.80   actual pulse width
---------------------------------------------------------
           {slack}   slack ({state})
"""


@pytest.mark.parametrize("slack, state", [("0.23", "MET"), ("-0.10", "VIOLATED")])
def test_pulse_width_slack_keeps_its_sign(slack, state):
    assert flow_lockdet.pulse_width_slack(PULSE_REPORT.format(slack=slack, state=state)) == float(slack)


@pytest.mark.parametrize("text", [
    "",
    PULSE_REPORT.format(slack="0.23", state="MET").replace("Check: sequential_clock_pulse_width", ""),
    PULSE_REPORT.format(slack="n/a", state="MET"),
    PULSE_REPORT.format(slack="0.23", state="MET") * 2,
])
def test_pulse_width_report_missing_or_garbled_fails(text):
    with pytest.raises(flow_lockdet.FlowError):
        flow_lockdet.pulse_width_slack(text)
