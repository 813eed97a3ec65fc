"""Figures of the sequencer's ORFS run: routing violations and slack at each corner."""

import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# Violations that the flow reports as final: detailed-route DRC (after its
# last iteration), nets still breaking the antenna rule after the router's
# repair, and max slew, capacitance and fanout in the final report.
ROUTE_COUNTS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
FINISH_COUNTS = ("finish__timing__drv__max_slew", "finish__timing__drv__max_cap",
                 "finish__timing__drv__max_fanout")

# The per-corner file is written with four decimals.
ROUNDING_NS = 1e-3


class ReportError(Exception):
    pass


def read_metrics(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a metrics object")
    return data


def count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {key} is missing or not a count ({value!r})")
    return value


def number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: {key} is missing or not a number ({value!r})")
    return float(value)


def corner_slack(path):
    """Read lines 'CORNER setup|hold SLACK' into {(corner, check): slack}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from None
    slack = {}
    for line in lines:
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 3 or words[0] not in CORNERS or words[1] not in CHECKS:
            raise ReportError(f"{path}: unexpected line {line!r}")
        key = (words[0], words[1])
        if key in slack:
            raise ReportError(f"{path}: {words[0]} {words[1]} appears twice")
        try:
            value = float(words[2])
        except ValueError:
            raise ReportError(f"{path}: no number in {line!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{path}: {line!r} is not finite")
        slack[key] = value
    missing = [f"{c} {k}" for c in CORNERS for k in CHECKS if (c, k) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    return slack


def figures(route_json, finish_json, slack_report):
    """Return (violations, worst slack at slow, worst slack at fast) in ns."""
    route = read_metrics(route_json)
    finish = read_metrics(finish_json)
    violations = sum(count(route, key, route_json) for key in ROUTE_COUNTS)
    violations += sum(count(finish, key, finish_json) for key in FINISH_COUNTS)

    slack = corner_slack(slack_report)

    # The hook and ORFS's own metric come from the same session, so their
    # worst values must agree.
    for check in CHECKS:
        ours = min(slack[(corner, check)] for corner in CORNERS)
        flow = number(finish, f"finish__timing__{check}__ws", finish_json)
        if abs(ours - flow) > ROUNDING_NS:
            raise ReportError(f"{slack_report}: worst {check} slack {ours} differs from "
                              f"the final report's {flow}")

    worst = {corner: min(slack[(corner, check)] for check in CHECKS) for corner in CORNERS}
    return violations, worst["slow"], worst["fast"]


def main(argv):
    if len(argv) != 3:
        print("usage: seq_flow_report.py WORK_HOME DESIGN_NICKNAME", file=sys.stderr)
        return 2
    work, design = Path(argv[1]), argv[2]
    logs = work / "logs" / "sky130hd" / design / "base"
    reports = work / "reports" / "sky130hd" / design / "base"
    try:
        violations, slow, fast = figures(logs / "5_2_route.json", logs / "6_report.json",
                                         reports / "6_corner_slack.rpt")
    except ReportError as error:
        print(f"seq_flow_report: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slow:.4f}")
    print(f"slack_fast_ns = {fast:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
