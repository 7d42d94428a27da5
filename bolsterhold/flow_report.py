"""Route violations, slack, cells and converting power of the sequencer's stock OpenROAD flow."""

import argparse
import pathlib
import re
import sys

from bolsterhold.figures import FigureError, read

CORNERS = ("slow", "cold", "fast")
SETUP_CORNERS = ("slow", "cold")
UNCONSTRAINED_NS = 1e6
ROUTE_LOG = "logs/sky130hd/bh_seq/base/5_2_route.log"
DRC_REPORT = "reports/sky130hd/bh_seq/base/5_route_drc.rpt"
CHECK_LOG = "check.log"
POWER_LOG = "power.log"
ACTIVITY_LOG = "activity.log"
COUNTS = ("cells", "flip_flops", "clock_gates")
VIOLATIONS = re.compile(r"Number of violations\s*=\s*(\d+)")


class ReportError(ValueError):
    """A flow report that is missing or cannot be read."""


def route_drc(log_text, report_text=None):
    """Violations after the last detailed-route iteration, from the route log.

    The DRC report, where the router wrote one, must list as many."""
    counts = VIOLATIONS.findall(log_text)
    if not counts:
        raise ReportError("the route log holds no violation count")
    count = int(counts[-1])
    if report_text is not None:
        listed = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
        if listed != count:
            raise ReportError(f"the route log counts {count} violations, the report lists {listed}")
    return count


def readback(text):
    """Slack of each corner, the antenna count and the cell counts from the readback's log."""
    names = [f"{kind}_slack_{corner}" for corner in CORNERS for kind in ("setup", "hold")]
    try:
        found = read(text, names + ["antenna_nets"] + list(COUNTS))
    except FigureError as error:
        raise ReportError(f"readback: {error}") from None
    for name in names:
        if abs(found[name]) >= UNCONSTRAINED_NS:
            raise ReportError(f"readback: {name} = {found[name]:g}, so no path is timed")
    for name in ("antenna_nets",) + COUNTS:
        if found[name] < 0 or found[name] != int(found[name]):
            raise ReportError(f"readback: {name} = {found[name]:g} is not a count")
    return found


def routed_bench(text):
    """Checks of the logic bench on the routed netlist, which must all pass."""
    try:
        found = read(text, ["failures", "checks"])
    except FigureError as error:
        raise ReportError(f"routed netlist bench: {error}") from None
    if found["failures"] != 0 or found["checks"] < 1:
        raise ReportError(f"routed netlist bench: {found['failures']:g} failures in "
                          f"{found['checks']:g} checks")
    return int(found["checks"])


def power(text):
    """The routed design's power in uW from the power report's log."""
    try:
        value = read(text, ["seq_power_uw"])["seq_power_uw"]
    except FigureError as error:
        raise ReportError(f"power: {error}") from None
    if value <= 0:
        raise ReportError(f"power: seq_power_uw = {value:g}, so nothing was annotated")
    return value


def text_of(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def figures(work):
    """Violations, the worst setup slack of the slow corners, the worst hold slack of every
    corner, the cell counts and the converting power of the run in work."""
    work = pathlib.Path(work)
    report = work / DRC_REPORT
    drc = route_drc(text_of(work / ROUTE_LOG), text_of(report) if report.exists() else None)
    found = readback(text_of(work / CHECK_LOG))
    result = {
        "drc": drc,
        "antenna_nets": int(found["antenna_nets"]),
        "corners": {corner: (found[f"setup_slack_{corner}"], found[f"hold_slack_{corner}"])
                    for corner in CORNERS},
        "route_violations": drc + int(found["antenna_nets"]),
        "setup_slack_ns": min(found[f"setup_slack_{corner}"] for corner in SETUP_CORNERS),
        "hold_slack_ns": min(found[f"hold_slack_{corner}"] for corner in CORNERS),
        "routed_checks": routed_bench(text_of(work / ACTIVITY_LOG)),
        "seq_power_uw": power(text_of(work / POWER_LOG)),
    }
    result.update({name: int(found[name]) for name in COUNTS})
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        result = figures(args.work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"flow: {result['drc']} DRC violations after detailed route, "
          f"{result['antenna_nets']} antenna nets")
    for corner, (setup, hold) in result["corners"].items():
        judged = "" if corner in SETUP_CORNERS else " (not judged)"
        print(f"flow: {corner} corner, setup slack {setup:.3f} ns{judged}, "
              f"hold slack {hold:.3f} ns")
    print(f"flow: {result['cells']} cells, {result['flip_flops']} flip-flops, "
          f"{result['clock_gates']} clock gates after routing")
    print(f"flow: the routed netlist passes the logic bench's {result['routed_checks']} checks")
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.3f}")
    for name in COUNTS:
        print(f"{name} = {result[name]}")
    print(f"seq_power_uw = {result['seq_power_uw']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
