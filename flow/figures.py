import json
import math
import re
import sys
from pathlib import Path

ROUTE_LINE = re.compile(r"violation type: .+|\s+srcs: .*|\s+bbox = .+ on Layer \S+")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)


def route_violations(report, metrics):
    lines = [line for line in Path(report).read_text().splitlines() if line.strip()]
    for line in lines:
        if not ROUTE_LINE.fullmatch(line):
            raise ValueError(f"{report}: unread line: {line!r}")
    count = sum(line.startswith("violation type:") for line in lines)

    # an empty report reads as clean, so the count must match the router's own final figure
    final = json.loads(Path(metrics).read_text())["detailedroute__route__drc_errors"]
    if count != final:
        raise ValueError(f"{report} lists {count} violations, {metrics} gives {final}")
    return count


def slacks(report):
    text = Path(report).read_text()
    warning = re.search(r"^(Warning|Error).*", text, re.MULTILINE)
    if warning:
        raise ValueError(f"{report}: {warning.group()}")
    for kind in ("unannotated", "partially unannotated"):
        if not re.search(rf"^Found 0 {kind} drivers\.$", text, re.MULTILINE):
            raise ValueError(f"{report}: some nets have no extracted parasitics")

    found = {}
    for kind, value in SLACK_LINE.findall(text):
        if kind in found:
            raise ValueError(f"{report}: worst {kind} slack given twice")
        found[kind] = float(value)
        if not math.isfinite(found[kind]):
            raise ValueError(f"{report}: worst {kind} slack is {value}, so no path was timed")
    if set(found) != {"max", "min"}:
        raise ValueError(f"{report}: no worst max and min slack")
    return found


def worst(corners):
    timing = {corner: slacks(report) for corner, report in corners.items()}
    return {kind: min((timing[corner][kind], corner) for corner in timing) for kind in ("max", "min")}


def main(arguments):
    route_report, route_metrics, *pairs = arguments
    corners = dict(pair.split("=", 1) for pair in pairs)
    if len(corners) < 2:
        raise ValueError("give at least two corners as NAME=REPORT")
    result = worst(corners)
    print(f"route_violations = {route_violations(route_report, route_metrics)}")
    print(f"setup_slack_ns = {result['max'][0]}")
    print(f"hold_slack_ns = {result['min'][0]}")
    print(f"worst setup at {result['max'][1]}, worst hold at {result['min'][1]}", file=sys.stderr)


if __name__ == "__main__":
    main(sys.argv[1:])
