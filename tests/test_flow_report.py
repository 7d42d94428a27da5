"""Tests of the flow report reader."""

import pytest

from bolsterhold import flow_report
from bolsterhold.flow_report import ReportError

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 41.
[INFO DRT-0195] Start 1st optimization iteration.
[INFO DRT-0199]   Number of violations = 3.
[INFO DRT-0195] Start 2nd optimization iteration.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

CHECK_LOG = """\
setup_slack_slow = 61.2345
hold_slack_slow = 0.4120
setup_slack_fast = 74.0100
hold_slack_fast = 0.1875
[INFO ANT-0002] Found 0 net violations.
antenna_nets = 0
"""

DRC_REPORT = """\
violation type: Short
  srcs: net1 net2
  bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
violation type: Metal Spacing
  srcs: net3 net4
  bbox = ( 11.1, 21.2 ) - ( 11.3, 21.4) on Layer met2
"""


def write_run(folder, route=ROUTE_LOG, check=CHECK_LOG, drc=None):
    log = folder / flow_report.ROUTE_LOG
    log.parent.mkdir(parents=True)
    if route is not None:
        log.write_text(route)
    if check is not None:
        (folder / flow_report.CHECK_LOG).write_text(check)
    if drc is not None:
        report = folder / flow_report.DRC_REPORT
        report.parent.mkdir(parents=True)
        report.write_text(drc)
    return folder


def test_a_clean_run_gives_its_figures(tmp_path):
    result = flow_report.figures(write_run(tmp_path))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(61.2345)
    assert result["hold_slack_ns"] == pytest.approx(0.1875)


def test_drc_and_antennas_add_up(tmp_path):
    route = ROUTE_LOG.replace("Number of violations = 0.", "Number of violations = 2.")
    check = CHECK_LOG.replace("antenna_nets = 0", "antenna_nets = 3")
    result = flow_report.figures(write_run(tmp_path, route=route, check=check, drc=DRC_REPORT))
    assert result["route_violations"] == 5


def test_a_negative_slack_is_reported_as_it_is(tmp_path):
    check = CHECK_LOG.replace("hold_slack_fast = 0.1875", "hold_slack_fast = -0.0420")
    assert flow_report.figures(write_run(tmp_path, check=check))["hold_slack_ns"] == \
        pytest.approx(-0.042)


def test_the_command_prints_the_figures(tmp_path, capsys):
    assert flow_report.main([str(write_run(tmp_path))]) == 0
    out = capsys.readouterr().out
    assert "route_violations = 0\n" in out
    assert "setup_slack_ns = 61.234\n" in out or "setup_slack_ns = 61.235\n" in out
    assert "hold_slack_ns = 0.188\n" in out or "hold_slack_ns = 0.187\n" in out


@pytest.mark.parametrize("route, check, drc", [
    (None, CHECK_LOG, None),
    (ROUTE_LOG, None, None),
    ("[INFO DRT-0198] Complete detail routing.\n", CHECK_LOG, None),
    (ROUTE_LOG, CHECK_LOG.replace("hold_slack_fast = 0.1875\n", ""), None),
    (ROUTE_LOG, CHECK_LOG.replace("0.1875", "INF"), None),
    (ROUTE_LOG, CHECK_LOG.replace("61.2345", "1e+30"), None),
    (ROUTE_LOG, CHECK_LOG.replace("antenna_nets = 0", "antenna_nets = "), None),
    (ROUTE_LOG, CHECK_LOG.replace("antenna_nets = 0", "antenna_nets = 1.5"), None),
    (ROUTE_LOG, CHECK_LOG, DRC_REPORT),
], ids=["no route log", "no readback", "no violation count", "a corner missing",
        "slack not a number", "nothing timed", "antennas blank", "antennas not a count",
        "report disagrees"])
def test_a_missing_or_garbled_report_fails(tmp_path, route, check, drc):
    with pytest.raises(ReportError):
        flow_report.figures(write_run(tmp_path, route=route, check=check, drc=drc))


def test_the_command_fails_without_a_run(tmp_path, capsys):
    assert flow_report.main([str(tmp_path)]) == 1
    assert "route_violations" not in capsys.readouterr().out
