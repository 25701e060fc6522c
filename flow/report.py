import json
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")


def read_slacks(path, corner):
    """Setup and hold slack in ns from one corner's timing log."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}")
    slacks = {}
    for check in CHECKS:
        found = re.findall(rf"^{corner}_{check}_slack_ns = (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$", text, re.M)
        if len(found) != 1:
            raise ValueError(f"{path}: {len(found)} lines of {corner}_{check}_slack_ns")
        slacks[check] = float(found[0])
    return slacks


def read_route_violations(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error.msg})")
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise ValueError(f"{path}: no count of route violations")
    return value


def report(slow_log, fast_log, route_json):
    slacks = {"slow": read_slacks(slow_log, "slow"), "fast": read_slacks(fast_log, "fast")}
    figures = {}
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{corner}_{check}_slack_ns"] = slacks[corner][check]
    for check in CHECKS:
        figures[f"{check}_slack_ns"] = min(slacks[corner][check] for corner in CORNERS)
    figures["route_violations"] = read_route_violations(route_json)
    return figures


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: report.py SLOW_LOG FAST_LOG ROUTE_JSON")
    try:
        figures = report(*arguments)
    except ValueError as error:
        raise SystemExit(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
