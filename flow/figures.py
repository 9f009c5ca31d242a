import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATES = {"early": 0.95, "late": 1.05}

DRC_RECORD = re.compile(r"violation type: \S.*")
DRC_DETAIL = re.compile(r"\t(srcs: .*|bbox = .*)")
ROUTE_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
CORNER_SLACK = re.compile(r"corner (\w+) (setup_slack_ns|hold_slack_ns) (-?\d+(?:\.\d+)?)")
CONSTRAINT_WARNINGS = re.compile(r"constraint_warnings (\d+)")
DERATE = re.compile(r"set_timing_derate -(early|late) (\d+(?:\.\d+)?)")


class FlowReportError(ValueError):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"{path}: missing")
    return path.read_text()


def drc_records(text):
    """Violations in a detailed-route DRC report, which is empty when routing is clean."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if DRC_RECORD.fullmatch(line):
            count += 1
        elif DRC_DETAIL.fullmatch(line) and count > 0:
            continue
        elif line.strip():
            raise FlowReportError(f"DRC report line {number} unread: {line!r}")
    return count


def route_counts(text):
    """DRC violations after the last detailed route and antenna nets of the check after it."""
    routes = list(ROUTE_VIOLATIONS.finditer(text))
    if not routes:
        raise FlowReportError("route log: no count of violations")
    last = routes[-1]
    antennas = list(ANTENNA_NETS.finditer(text, last.end()))
    if not antennas:
        raise FlowReportError("route log: no antenna check after the last detailed route")
    return int(last.group(1)), int(antennas[-1].group(1))


def corner_slacks(text, corners=CORNERS):
    """Worst setup and hold slack over the corners, from the per-corner report."""
    slacks = {}
    warnings = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        slack = CORNER_SLACK.fullmatch(line.strip())
        warning = CONSTRAINT_WARNINGS.fullmatch(line.strip())
        if slack:
            key = (slack.group(1), slack.group(2))
            if key in slacks:
                raise FlowReportError(f"corner report line {number}: {key} given twice")
            slacks[key] = float(slack.group(3))
            if abs(slacks[key]) > 1e6:
                raise FlowReportError(f"corner report line {number}: no path timed")
        elif warning:
            warnings = int(warning.group(1))
        else:
            raise FlowReportError(f"corner report line {number} unread: {line!r}")
    if warnings is None:
        raise FlowReportError("corner report: no count of constraint warnings")
    if warnings:
        raise FlowReportError(f"corner report: {warnings} constraint warnings, see 6_check_setup.rpt")
    worst = {}
    for figure in ("setup_slack_ns", "hold_slack_ns"):
        missing = [corner for corner in corners if (corner, figure) not in slacks]
        if missing:
            raise FlowReportError(f"corner report: no {figure} for {', '.join(missing)}")
        worst[figure] = min(slacks[(corner, figure)] for corner in corners)
    return worst


def check_derates(text):
    """The final constraints must still hold the 5% derates that the slack figures assume."""
    found = {kind: float(value) for kind, value in DERATE.findall(text)}
    for kind, value in DERATES.items():
        if found.get(kind) is None or abs(found[kind] - value) > 1e-6:
            raise FlowReportError(f"final constraints: {kind} derate is {found.get(kind)}, not {value}")


def figures(reports, logs, results):
    reports, logs, results = Path(reports), Path(logs), Path(results)
    drc = drc_records(read(reports / "5_route_drc.rpt"))
    routed, antennas = route_counts(read(logs / "5_2_route.log"))
    if routed != drc:
        raise FlowReportError(f"route log counts {routed} violations, DRC report holds {drc}")
    read(reports / "drt_antennas.log")
    check_derates(read(results / "6_final.sdc"))
    worst = corner_slacks(read(reports / "6_corners.rpt"))
    return {"violations": drc + antennas, **worst}


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: figures.py REPORTS LOGS RESULTS")
    try:
        found = figures(*sys.argv[1:])
    except FlowReportError as error:
        sys.exit(f"figures.py: {error}")
    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")
