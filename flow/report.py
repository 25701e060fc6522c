import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold", "cmp_code")

# The flow's own worst slack over both corners, in ns, by check
FLOW_KEYS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}


def read_slacks(path, corner):
    """Setup, hold and cmp-to-code slack in ns from one corner's timing log."""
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


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error.msg})")


def read_route_violations(path):
    value = read_json(path).get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise ValueError(f"{path}: no count of route violations")
    return value


def read_flow_slacks(path):
    """The flow's own worst setup and hold slack in ns, from its final report."""
    metrics = read_json(path)
    slacks = {}
    for check, key in FLOW_KEYS.items():
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: no number under {key}")
        slacks[check] = float(value)
    return slacks


def report(slow_log, fast_log, route_json, flow_json):
    slacks = {"slow": read_slacks(slow_log, "slow"), "fast": read_slacks(fast_log, "fast")}
    flow = read_flow_slacks(flow_json)
    figures = {}

    # The row's figures are the flow's own. The per-corner sessions can differ from them.
    for check in FLOW_KEYS:
        figures[f"{check}_slack_ns"] = flow[check]
    for corner in CORNERS:
        for check in CHECKS:
            figures[f"{corner}_{check}_slack_ns"] = slacks[corner][check]
    for check in CHECKS:
        figures[f"corners_{check}_slack_ns"] = min(slacks[corner][check] for corner in CORNERS)

    figures["route_violations"] = read_route_violations(route_json)
    return figures


def main(arguments):
    if len(arguments) != 4:
        raise SystemExit("usage: report.py SLOW_LOG FAST_LOG ROUTE_JSON FLOW_REPORT_JSON")
    try:
        figures = report(*arguments)
    except ValueError as error:
        raise SystemExit(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main(sys.argv[1:])
