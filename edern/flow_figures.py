# =============================================================================
# flow_figures.py    Slack and violation figures from the flow
# =============================================================================

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
SIDES = ("max", "min")
DRC_METRIC = "detailedroute__route__drc_errors"

# OpenSTA reports an endpoint-free corner as a slack near 1e30.
NO_PATH_NS = 1.0e6

SLACK_LINE = re.compile(r"^slack[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]*$", re.MULTILINE)
ANTENNA_LINE = re.compile(r"^antenna_nets[ \t]+(\S+)[ \t]*$", re.MULTILINE)


class FigureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Timing report
# -----------------------------------------------------------------------------

def read_slacks(text):
    slacks = {}
    for corner, side, value in SLACK_LINE.findall(text):
        if corner not in CORNERS or side not in SIDES:
            raise FigureError(f"unknown slack line: {corner} {side}")
        if (corner, side) in slacks:
            raise FigureError(f"slack {corner} {side} is reported twice")
        try:
            slack = float(value)
        except ValueError:
            raise FigureError(f"slack {corner} {side} is not a number: {value}") from None
        if not math.isfinite(slack) or abs(slack) > NO_PATH_NS:
            raise FigureError(f"slack {corner} {side} times no path: {value}")
        slacks[corner, side] = slack

    missing = [f"{corner} {side}" for corner in CORNERS for side in SIDES
               if (corner, side) not in slacks]
    if missing:
        raise FigureError("no slack for " + ", ".join(missing))
    return slacks


def worst_slacks(text):
    slacks = read_slacks(text)
    setup = min(slacks[corner, "max"] for corner in CORNERS)
    hold = min(slacks[corner, "min"] for corner in CORNERS)
    return setup, hold


def read_count(value, what):
    if isinstance(value, bool):
        raise FigureError(f"{what} is not a count: {value}")
    if isinstance(value, float) and value.is_integer():
        value = int(value)
    if isinstance(value, str) and value.strip().isdigit():
        value = int(value)
    if not isinstance(value, int) or value < 0:
        raise FigureError(f"{what} is not a count: {value}")
    return value


def antenna_nets(text):
    found = ANTENNA_LINE.findall(text)
    if len(found) != 1:
        raise FigureError(f"expected one antenna_nets line, found {len(found)}")
    return read_count(found[0], "antenna_nets")


# -----------------------------------------------------------------------------
# Detailed-route metrics
# -----------------------------------------------------------------------------

def drc_errors(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FigureError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or DRC_METRIC not in metrics:
        raise FigureError(f"route metrics have no {DRC_METRIC}")
    return read_count(metrics[DRC_METRIC], DRC_METRIC)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def figures(timing_text, route_text):
    setup, hold = worst_slacks(timing_text)
    violations = drc_errors(route_text) + antenna_nets(timing_text)
    return [
        f"setup_slack_ns = {setup:.4f}",
        f"hold_slack_ns = {hold:.4f}",
        f"violations = {violations}",
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m edern.flow_figures")
    parser.add_argument("--timing", required=True, help="log of final_timing.tcl")
    parser.add_argument("--route", required=True, help="metrics JSON of detailed routing")
    args = parser.parse_args(argv)

    try:
        with open(args.timing) as file:
            timing_text = file.read()
        with open(args.route) as file:
            route_text = file.read()
        lines = figures(timing_text, route_text)
    except (OSError, FigureError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
