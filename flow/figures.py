"""Slack and routing figures of the offset_search flow.

Usage: python3 flow/figures.py SLACK_FILE DRC_REPORT ROUTE_METRICS

SLACK_FILE holds the four worst slacks that flow/flow.tcl writes, one "name value"
line each. The violations are those of the detailed router's final report, which
must agree with the count in its metrics. Prints name = value lines, and exits 1
on a missing file, an unparsed line or a disagreement.
"""

import json
import math
import re
import sys
from pathlib import Path

SLACKS = [
    "setup_slack_slow_ns",
    "hold_slack_slow_ns",
    "setup_slack_fast_ns",
    "hold_slack_fast_ns",
]

# a slack beyond this is an unconstrained design, not a result
SLACK_BOUND_NS = 1.0e4


class FigureError(Exception):
    pass


def read_slacks(path):
    text = Path(path).read_text()
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in SLACKS:
            raise FigureError(f"{path}:{number}: unparsed line: {line!r}")
        if fields[0] in slacks:
            raise FigureError(f"{path}:{number}: {fields[0]} given twice")
        try:
            value = float(fields[1])
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number: {fields[1]!r}") from None
        if not math.isfinite(value) or abs(value) > SLACK_BOUND_NS:
            raise FigureError(f"{path}:{number}: {fields[0]} = {fields[1]} is no timed slack")
        slacks[fields[0]] = value
    missing = [name for name in SLACKS if name not in slacks]
    if missing:
        raise FigureError(f"{path}: missing {', '.join(missing)}")
    return slacks


def count_violations(report, metrics):
    """Violations in the detailed router's final report, checked against its own count."""
    text = Path(report).read_text()
    listed = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if listed == 0 and text.strip():
        raise FigureError(f"{report}: text but no violation entries")
    try:
        data = json.loads(Path(metrics).read_text())
    except json.JSONDecodeError as error:
        raise FigureError(f"{metrics}: {error}") from None
    counted = data.get("detailedroute__route__drc_errors") if isinstance(data, dict) else None
    if not isinstance(counted, int) or isinstance(counted, bool):
        raise FigureError(f"{metrics}: no final detailedroute__route__drc_errors")
    if counted != listed:
        raise FigureError(f"{report} lists {listed} violations, {metrics} counts {counted}")
    return listed


def main(argv):
    if len(argv) != 4:
        print("usage: figures.py SLACK_FILE DRC_REPORT ROUTE_METRICS", file=sys.stderr)
        return 2
    try:
        slacks = read_slacks(argv[1])
        violations = count_violations(argv[2], argv[3])
    except (OSError, UnicodeDecodeError, FigureError) as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name in SLACKS:
        print(f"{name} = {slacks[name]:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
