"""Figures of the routed logic."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

from tonebit.records import RecordError

SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
CHECKS = {"max": "setup", "min": "hold"}
ROUTE_METRIC = "detailedroute__route__drc_errors"
VIOLATION = re.compile(r"^violation type:", re.M)


def read_slack(path):
    """Worst setup and hold slack in ns from one corner's report_worst_slack -max and -min."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    found = SLACK.findall(path.read_text(errors="replace"))
    slack = {}
    for kind, text in found:
        check = CHECKS[kind]
        if check in slack:
            raise RecordError(f"{path}: worst {check} slack reported twice")
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{path}: garbled worst {check} slack {text!r}") from None
        if not math.isfinite(value):
            raise RecordError(f"{path}: worst {check} slack is {text}, so no path is timed")
        slack[check] = value
    for check in CHECKS.values():
        if check not in slack:
            raise RecordError(f"{path}: no worst {check} slack")
    return slack


def worst(values):
    """The corner with the least value, and that value, from {corner: value}."""
    if not values:
        raise RecordError("no corners to compare")
    corner = min(values, key=values.get)
    return corner, values[corner]


def read_route_violations(metrics, report):
    """Detailed-route DRC violations of the final route, from the flow's metrics, checked against its report."""
    metrics, report = Path(metrics), Path(report)
    for path in (metrics, report):
        if not path.is_file():
            raise RecordError(f"{path}: no such file")
    try:
        data = json.loads(metrics.read_text())
    except json.JSONDecodeError as error:
        raise RecordError(f"{metrics}: not JSON ({error})") from None
    if not isinstance(data, dict) or ROUTE_METRIC not in data:
        raise RecordError(f"{metrics}: no {ROUTE_METRIC}")
    count = data[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise RecordError(f"{metrics}: {ROUTE_METRIC} is {count!r}, not a count")

    # The report lists each violation of the last iteration, so a disagreement means a stale or foreign file
    listed = len(VIOLATION.findall(report.read_text(errors="replace")))
    if listed != count:
        raise RecordError(f"{report}: lists {listed} violations, the metrics {count}")
    return count


def corner_report(text):
    """Split 'NAME=PATH' into its corner name and report path."""
    name, separator, path = text.partition("=")
    if not separator or not name or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=PATH")
    return name, path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tonebit.flow", description="figures of the routed logic")
    parser.add_argument("--metrics", required=True, help="the flow's detailed-route metrics (5_2_route.json)")
    parser.add_argument("--drc", required=True, help="the flow's detailed-route DRC report (5_route_drc.rpt)")
    parser.add_argument("--corner", type=corner_report, action="append", required=True, help="NAME=slack report")
    arguments = parser.parse_args(argv)

    try:
        violations = read_route_violations(arguments.metrics, arguments.drc)
        slack = {name: read_slack(path) for name, path in arguments.corner}
        if len(slack) != len(arguments.corner):
            raise RecordError("a corner is named twice")
    except RecordError as error:
        sys.exit(f"error: {error}")

    print(f"route_violations = {violations}")
    for name, values in slack.items():
        for check, value in values.items():
            print(f"{check}_slack_{name}_ns = {value:.4f}")
    for check in CHECKS.values():
        corner, value = worst({name: values[check] for name, values in slack.items()})
        print(f"{check}_slack_ns = {value:.4f}")
        print(f"worst {check} slack at the {corner} corner")


if __name__ == "__main__":
    main()
