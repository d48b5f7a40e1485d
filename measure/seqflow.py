"""Figures of the sequencer's run through the stock flow (flow/run.sh)."""
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
STAGE = Path("ihp-sg13g2") / "gibkeysram_seq" / "base"
SLACK = re.compile(r"^slack (\w+) (\w+) (\S+)$")

# OpenSTA reports 1e30 where no path is constrained
UNCONSTRAINED = 1e6


def slacks(path):
    """Worst slack of each corner and check, from the lines that flow/report.tcl writes."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = SLACK.match(line.strip())
        if not match:
            continue
        corner, check, text = match.groups()
        key = (corner, check)
        if key in found:
            raise ValueError(f"{path}: {check} slack at {corner} given twice")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: {check} slack at {corner} is not a number: {text}")
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise ValueError(f"{path}: no constrained {check} path at {corner} ({text})")
        found[key] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in CHECKS
               if (corner, check) not in found]
    if missing:
        raise ValueError(f"{path}: no slack for {', '.join(missing)}")
    return found


def worst(found, check):
    """The smallest slack of one check over the corners."""
    return min(found[(corner, check)] for corner in CORNERS)


def metric(path, name):
    """One figure from a stage's metrics file, which must be a number."""
    data = json.loads(Path(path).read_text())
    if name not in data:
        raise ValueError(f"{path}: no {name}")
    value = data[name]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {name} is not a number: {value!r}")
    return value


def count(path, name):
    value = metric(path, name)
    if value != int(value) or value < 0:
        raise ValueError(f"{path}: {name} is not a count: {value!r}")
    return int(value)


def figures(work):
    work = Path(work)
    reports = work / "reports" / STAGE
    logs = work / "logs" / STAGE
    found = slacks(reports / "seqflow.rpt")
    lines = [("setup_slack_ns", worst(found, "setup")), ("hold_slack_ns", worst(found, "hold"))]
    for corner in CORNERS:
        for check in CHECKS:
            lines.append((f"{check}_slack_{corner}_ns", found[(corner, check)]))
    route = logs / "5_2_route.json"
    final = logs / "6_report.json"
    lines += [
        ("route_violations", count(route, "detailedroute__route__drc_errors")),
        ("antenna_nets", count(route, "detailedroute__antenna__violating__nets")),
        ("cell_count", count(final, "finish__design__instance__count__stdcell")),
        ("core_area_um2", metric(final, "finish__design__core__area")),
    ]
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.seqflow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        lines = figures(argv[1])
    except (OSError, ValueError) as error:
        print(f"seqflow: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
