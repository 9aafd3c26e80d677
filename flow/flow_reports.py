"""Routing and timing figures of the howler_ctrl flow, read from its reports."""

import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RESULT_PATH = Path("ihp-sg13g2") / "howler_ctrl" / "base"
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


def route_violations(text, source="route metrics"):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"{source}: not valid JSON ({error})") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise ReportError(f"{source}: no count of detailed-route violations")
    return count


def corner_slack(text, source="slack report"):
    """Setup and hold slack (ns) of one corner, from report_worst_slack -max and -min."""
    found = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in found:
            raise ReportError(f"{source}: worst {kind} slack given twice")
        try:
            number = float(value)
        except ValueError:
            raise ReportError(f"{source}: worst {kind} slack '{value}' is not a number") from None
        if not math.isfinite(number):
            raise ReportError(f"{source}: worst {kind} slack is {value}, so no path was timed")
        found[kind] = number
    for kind in ("max", "min"):
        if kind not in found:
            raise ReportError(f"{source}: no worst {kind} slack")
    return found["max"], found["min"]


def worst_slack(reports):
    """Worst setup and hold slack over several corners' reports, given as {name: text}."""
    if not reports:
        raise ReportError("no slack reports")
    slacks = [corner_slack(text, name) for name, text in reports.items()]
    return min(setup for setup, _ in slacks), min(hold for _, hold in slacks)


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None


def figures(work):
    work = Path(work)
    route = work / "logs" / RESULT_PATH / "5_2_route.json"
    violations = route_violations(read(route), str(route))
    reports = {}
    for corner in CORNERS:
        path = work / f"slack_{corner}.rpt"
        reports[str(path)] = read(path)
    setup, hold = worst_slack(reports)
    return {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}


def main(argv):
    if len(argv) != 2:
        print(f"usage: {argv[0]} RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {values['route_violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
