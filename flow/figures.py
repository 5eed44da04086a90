import argparse
import json
import math
import re
import sys
from pathlib import Path

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
REPORTED_VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)

# Slack beyond this means that nothing was timed
UNTIMED_NS = 1e6


class FigureError(RuntimeError):
    """A report is missing or can't be read."""


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"can't read {path}: {error}") from error


def worst_slacks(text, source="timing report"):
    """Setup and hold slack (ns) from one corner's report_worst_slack -max and -min lines."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise FigureError(f"{source} has two worst {kind} slacks")
        try:
            slack = float(value)
        except ValueError:
            raise FigureError(f"{source}: worst {kind} slack '{value}' is not a number") from None
        if not math.isfinite(slack) or abs(slack) > UNTIMED_NS:
            raise FigureError(f"{source}: worst {kind} slack {value} means that no path was timed")
        found[kind] = slack
    missing = {"max", "min"} - set(found)
    if missing:
        raise FigureError(f"{source} has no worst {' or '.join(sorted(missing))} slack")
    return found["max"], found["min"]


def worst_of_corners(slacks):
    """The worse setup and the worse hold slack over corners, from {corner: (setup, hold)}."""
    if not slacks:
        raise FigureError("no corner was timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def route_violations(log, report, source="detailed route"):
    """Violations left by the detailed router: the log's last count, which must agree with its report."""
    counts = VIOLATIONS.findall(log)
    if not counts:
        raise FigureError(f"{source} log has no count of violations")
    count = int(counts[-1])
    listed = len(REPORTED_VIOLATION.findall(report))
    if listed != count:
        raise FigureError(f"{source} log counts {count} violations and its report lists {listed}")
    return count


def design_size(metrics, source="final metrics"):
    """Standard cells (fill excluded) and their area (um2) from the flow's final metrics."""
    try:
        values = json.loads(metrics)
        return int(values["finish__design__instance__count__stdcell"]), \
            float(values["finish__design__instance__area__stdcell"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise FigureError(f"{source} can't be read: {error}") from error


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--timing", nargs="+", required=True, help="one timing log for each corner")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--route-report", required=True)
    parser.add_argument("--metrics", required=True)
    args = parser.parse_args()

    slacks = {}
    for path in args.timing:
        corner = Path(path).stem.removeprefix("timing_")
        slacks[corner] = worst_slacks(read_text(path), path)
        print(f"setup_slack_{corner}_ns = {slacks[corner][0]:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner][1]:.4f}")
    setup, hold = worst_of_corners(slacks)
    violations = route_violations(read_text(args.route_log), read_text(args.route_report), args.route_log)
    cells, area = design_size(read_text(args.metrics), args.metrics)

    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.0f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FigureError as error:
        print(f"flow figures failed: {error}", file=sys.stderr)
        sys.exit(1)
