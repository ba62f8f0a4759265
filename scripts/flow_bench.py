#!/usr/bin/env python3
"""Figures of the lock detector's OpenROAD run: routing violations, worst slacks and power."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
RESULTS = Path("results/sky130hd/lock_detect/base")
LOGS = Path("logs/sky130hd/lock_detect/base")

# a slack this large means that nothing was timed
NO_PATH_NS = 1e6

CORNER_LINE = re.compile(r"^corner (\S+) setup_ns (\S+) hold_ns (\S+)$", re.MULTILINE)


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what} '{text}' is not a number")
    if not math.isfinite(value):
        raise FlowError(f"{what} is {text}")
    return value


def route_violations(metrics):
    """Violations left by the detailed router, from its metrics file."""
    try:
        figures = json.loads(Path(metrics).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{metrics}: {error}")
    count = figures.get("detailedroute__route__drc_errors")
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"{metrics}: no count of detailed-route violations")
    return count


def worst_slacks(text):
    """Worst setup and hold slack (ns) over the corners, from the slack report's corner lines."""
    setup = {}
    hold = {}
    for corner, setup_text, hold_text in CORNER_LINE.findall(text):
        if corner not in CORNERS or corner in setup:
            raise FlowError(f"unexpected or repeated corner line for '{corner}'")
        setup[corner] = number(setup_text, f"{corner} setup slack")
        hold[corner] = number(hold_text, f"{corner} hold slack")
    missing = [corner for corner in CORNERS if corner not in setup]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    for corner in CORNERS:
        if abs(setup[corner]) >= NO_PATH_NS or abs(hold[corner]) >= NO_PATH_NS:
            raise FlowError(f"no timed path at the {corner} corner")
    return min(setup.values()), min(hold.values())


def total_power(text):
    """Total power (W) from the power report, whose every pin must carry simulated activity."""
    annotated = re.findall(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if len(annotated) != 1:
        raise FlowError("no activity annotation in the power report")
    if int(annotated[0]) != 0:
        raise FlowError(f"{annotated[0]} pins without simulated activity")
    totals = re.findall(r"^total_power_w (\S+)$", text, re.MULTILINE)
    if len(totals) != 1:
        raise FlowError("no total power in the power report")
    power = number(totals[0], "total power")
    if power <= 0:
        raise FlowError(f"total power {totals[0]} W")
    return power


def read_run(folder):
    folder = Path(folder)
    try:
        slack_text = (folder / "slack.log").read_text(errors="replace")
        power_text = (folder / "power.log").read_text(errors="replace")
    except OSError as error:
        raise FlowError(str(error))
    setup, hold = worst_slacks(slack_text)
    return {
        "route_violations": route_violations(folder / LOGS / "5_2_route.json"),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "power_uw": total_power(power_text) * 1e6,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the figures of a lock_detect flow run.")
    parser.add_argument("folder", help="the run's work folder (build/flow)")
    options = parser.parse_args(argv)
    try:
        figures = read_run(options.folder)
    except FlowError as error:
        print(f"flow_bench.py: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {figures['route_violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"power_uw = {figures['power_uw']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
