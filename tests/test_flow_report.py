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
setup_slack_slow = 3.4310
hold_slack_slow = 0.4120
setup_slack_cold = 1.9140
hold_slack_cold = 0.3650
setup_slack_fast = 0.8000
hold_slack_fast = 0.1875
[INFO ANT-0002] Found 0 net violations.
antenna_nets = 0
cells = 2234
flip_flops = 443
clock_gates = 1
"""

ACTIVITY_LOG = """\
calibrate on tests/cases/seq_nominal.hex
failures = 0
checks = 42398
"""

POWER_LOG = """\
Group                  Internal  Switching    Leakage      Total
Total                  1.71e-05   4.12e-06   9.20e-09   2.12e-05 100.0%
seq_power_uw = 21.234
"""

DRC_REPORT = """\
violation type: Short
  srcs: net1 net2
  bbox = ( 10.1, 20.2 ) - ( 10.3, 20.4) on Layer met1
violation type: Metal Spacing
  srcs: net3 net4
  bbox = ( 11.1, 21.2 ) - ( 11.3, 21.4) on Layer met2
"""


def write_run(folder, route=ROUTE_LOG, check=CHECK_LOG, drc=None, power=POWER_LOG,
              activity=ACTIVITY_LOG):
    log = folder / flow_report.ROUTE_LOG
    log.parent.mkdir(parents=True)
    if route is not None:
        log.write_text(route)
    if check is not None:
        (folder / flow_report.CHECK_LOG).write_text(check)
    if power is not None:
        (folder / flow_report.POWER_LOG).write_text(power)
    if activity is not None:
        (folder / flow_report.ACTIVITY_LOG).write_text(activity)
    if drc is not None:
        report = folder / flow_report.DRC_REPORT
        report.parent.mkdir(parents=True)
        report.write_text(drc)
    return folder


def test_a_clean_run_gives_its_figures(tmp_path):
    result = flow_report.figures(write_run(tmp_path))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(1.914)
    assert result["hold_slack_ns"] == pytest.approx(0.1875)
    assert (result["cells"], result["flip_flops"], result["clock_gates"]) == (2234, 443, 1)
    assert result["seq_power_uw"] == pytest.approx(21.234)
    assert result["routed_checks"] == 42398


@pytest.mark.parametrize("slow, cold, worst", [(3.431, 1.914, 1.914), (1.914, 3.431, 1.914)])
def test_setup_is_the_worst_of_both_slow_corners(tmp_path, slow, cold, worst):
    check = CHECK_LOG.replace("setup_slack_slow = 3.4310", f"setup_slack_slow = {slow}")
    check = check.replace("setup_slack_cold = 1.9140", f"setup_slack_cold = {cold}")
    assert flow_report.figures(write_run(tmp_path, check=check))["setup_slack_ns"] == \
        pytest.approx(worst)


def test_setup_at_the_fast_corner_is_not_judged(tmp_path):
    check = CHECK_LOG.replace("setup_slack_fast = 0.8000", "setup_slack_fast = -0.2000")
    assert flow_report.figures(write_run(tmp_path, check=check))["setup_slack_ns"] == \
        pytest.approx(1.914)


@pytest.mark.parametrize("corner", ["slow", "cold", "fast"])
def test_hold_is_the_worst_of_every_corner(tmp_path, corner):
    lines = [f"hold_slack_{corner} = -0.0500" if line.startswith(f"hold_slack_{corner} ")
             else line for line in CHECK_LOG.splitlines()]
    check = "\n".join(lines) + "\n"
    assert flow_report.figures(write_run(tmp_path, check=check))["hold_slack_ns"] == \
        pytest.approx(-0.05)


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
    assert "setup_slack_ns = 1.914\n" in out
    assert "hold_slack_ns = 0.188\n" in out or "hold_slack_ns = 0.187\n" in out
    assert "clock_gates = 1\n" in out
    assert "seq_power_uw = 21.23\n" in out


@pytest.mark.parametrize("route, check, drc, power", [
    (None, CHECK_LOG, None, POWER_LOG),
    (ROUTE_LOG, None, None, POWER_LOG),
    ("[INFO DRT-0198] Complete detail routing.\n", CHECK_LOG, None, POWER_LOG),
    (ROUTE_LOG, CHECK_LOG.replace("hold_slack_fast = 0.1875\n", ""), None, POWER_LOG),
    (ROUTE_LOG, CHECK_LOG.replace("setup_slack_cold = 1.9140\n", ""), None, POWER_LOG),
    (ROUTE_LOG, CHECK_LOG.replace("0.1875", "INF"), None, POWER_LOG),
    (ROUTE_LOG, CHECK_LOG.replace("3.4310", "1e+30"), None, POWER_LOG),
    (ROUTE_LOG, CHECK_LOG.replace("antenna_nets = 0", "antenna_nets = "), None, POWER_LOG),
    (ROUTE_LOG, CHECK_LOG.replace("antenna_nets = 0", "antenna_nets = 1.5"), None, POWER_LOG),
    (ROUTE_LOG, CHECK_LOG.replace("clock_gates = 1\n", ""), None, POWER_LOG),
    (ROUTE_LOG, CHECK_LOG.replace("flip_flops = 443", "flip_flops = 443.5"), None, POWER_LOG),
    (ROUTE_LOG, CHECK_LOG, DRC_REPORT, POWER_LOG),
    (ROUTE_LOG, CHECK_LOG, None, None),
    (ROUTE_LOG, CHECK_LOG, None, POWER_LOG.replace("21.234", "nan")),
    (ROUTE_LOG, CHECK_LOG, None, POWER_LOG.replace("21.234", "0.000")),
    (ROUTE_LOG, CHECK_LOG, None, POWER_LOG.replace("seq_power_uw = 21.234\n", "")),
], ids=["no route log", "no readback", "no violation count", "a corner missing",
        "the cold corner missing", "slack not a number", "nothing timed", "antennas blank",
        "antennas not a count", "no gate count", "flip-flops not a count", "report disagrees",
        "no power log", "power not a number", "no power annotated", "power missing"])
def test_a_missing_or_garbled_report_fails(tmp_path, route, check, drc, power):
    with pytest.raises(ReportError):
        flow_report.figures(write_run(tmp_path, route=route, check=check, drc=drc, power=power))


@pytest.mark.parametrize("activity", [
    None,
    ACTIVITY_LOG.replace("failures = 0", "failures = 3"),
    ACTIVITY_LOG.replace("checks = 42398", "checks = 0"),
    ACTIVITY_LOG.replace("failures = 0\n", ""),
], ids=["no bench log", "failed checks", "no checks", "no failure count"])
def test_a_routed_netlist_that_fails_the_bench_fails(tmp_path, activity):
    with pytest.raises(ReportError):
        flow_report.figures(write_run(tmp_path, activity=activity))


def test_the_command_fails_without_a_run(tmp_path, capsys):
    assert flow_report.main([str(tmp_path)]) == 1
    assert "route_violations" not in capsys.readouterr().out
