"""Routed-logic figures from the OpenROAD flow"""

import json
import math
import os
import re
import subprocess
import sys

WORK = os.path.join("build", "flow")
ROUTE_METRICS = os.path.join("logs", "sky130hd", "tacmir_logic", "base", "5_2_route.json")
ROUTE_KEY = "detailedroute__route__drc_errors"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def number(text, what):
    """A finite float, or FlowError naming what it should have been."""
    if not re.fullmatch(NUMBER, text):
        raise FlowError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def worst_slack(text, source):
    """Worst of setup and hold slack in ns from two report_worst_slack lines."""
    slacks = {}
    for line in text.splitlines():
        match = re.match(r"worst slack (max|min)\s+(\S+)\s*$", line)
        if match:
            if match.group(1) in slacks:
                raise FlowError(f"{source}: two 'worst slack {match.group(1)}' lines")
            slacks[match.group(1)] = number(match.group(2), f"{source}: worst slack {match.group(1)}")
    for check in ("max", "min"):
        if check not in slacks:
            raise FlowError(f"{source}: no 'worst slack {check}' line")
    return min(slacks.values())


def total_power_mw(text, source):
    """Total power in mW from the Total row of report_power, which is in watts."""
    rows = [line.split() for line in text.splitlines() if line.startswith("Total ")]
    if len(rows) != 1:
        raise FlowError(f"{source}: {len(rows)} 'Total' rows in the power report, expected 1")
    fields = rows[0]
    if len(fields) != 6 or not fields[5].endswith("%"):
        raise FlowError(f"{source}: the 'Total' row has an unexpected layout: {' '.join(fields)}")
    parts = [number(field, f"{source}: Total power") for field in fields[1:5]]
    if min(parts) < 0 or not math.isclose(sum(parts[:3]), parts[3], rel_tol=1e-3, abs_tol=1e-12):
        raise FlowError(f"{source}: internal, switching and leakage power do not add up to the total")
    return parts[3] * 1e3


def route_violations(text, source):
    """Detailed-route violations left by the router, from its metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"{source}: not JSON ({error})") from error
    if ROUTE_KEY not in metrics:
        raise FlowError(f"{source}: no {ROUTE_KEY}")
    value = metrics[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{source}: {ROUTE_KEY} is {value!r}, not a count")
    return value


def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def figures(work=WORK):
    """Every figure of the flow bench from the reports of one run."""
    folder = os.path.join(work, "figures")
    slow = os.path.join(folder, "slow.rpt")
    fast = os.path.join(folder, "fast.rpt")
    typical = os.path.join(folder, "typical.rpt")
    route = os.path.join(work, ROUTE_METRICS)
    return {
        "slack_slow_ns": worst_slack(read(slow), slow),
        "slack_fast_ns": worst_slack(read(fast), fast),
        "route_violations": route_violations(read(route), route),
        "power_mw": total_power_mw(read(typical), typical),
    }


def main():
    print("flow: running flow/run.sh", flush=True)
    if subprocess.run(["bash", "flow/run.sh"]).returncode != 0:
        print("flow: flow/run.sh failed", file=sys.stderr)
        return 1
    try:
        values = figures()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
