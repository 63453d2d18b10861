#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys

PLATFORM = "sky130hd"
DESIGN = "bunstim_seq"

# figure, report, metric
FIGURES = [
    ("setup_slack_ns", "6_report.json", "finish__timing__setup__ws"),
    ("hold_slack_ns", "6_report.json", "finish__timing__hold__ws"),
    ("route_violations", "5_2_route.json", "detailedroute__route__drc_errors"),
]


class FlowError(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise FlowError(f"{path}: no such report")
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def number(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path}: no {key}")
    value = metrics[key]
    # JSON true and false load as int subclasses, and the flow writes "N/A" where it has no figure.
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is not a number ({value!r})")
    if not math.isfinite(value):
        raise FlowError(f"{path}: {key} is not finite")
    return value


def figures(work_home):
    logs = os.path.join(work_home, "logs", PLATFORM, DESIGN, "base")
    reports = {}
    result = {}
    for figure, report, key in FIGURES:
        path = os.path.join(logs, report)
        if path not in reports:
            reports[path] = load(path)
        result[figure] = number(reports[path], key, path)

    violations = result["route_violations"]
    if violations < 0 or violations != int(violations):
        raise FlowError(f"route violations not a count ({violations!r})")
    result["route_violations"] = int(violations)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="slack and routing figures of the sequencer's flow run")
    parser.add_argument("work_home", help="the flow's WORK_HOME")
    arguments = parser.parse_args(argv)

    try:
        result = figures(arguments.work_home)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
