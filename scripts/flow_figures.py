#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow_figures.py    Slack and routing figures from the OpenROAD flow
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys

SETUP_KEY = "finish__timing__setup__ws"
HOLD_KEY = "finish__timing__hold__ws"
ROUTE_KEY = "detailedroute__route__drc_errors"

# OpenSTA reports an unconstrained check as a slack near 1e30
UNCONSTRAINED_NS = 1e20


class FlowError(Exception):
    pass


# ============================================================================
# Report files
# ============================================================================
def read_metrics(path):
    try:
        with open(path, encoding="utf-8") as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")
    except json.JSONDecodeError:
        raise FlowError(f"{path} is not valid JSON")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path} holds no metrics table")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{key} in {path} is not a number: {value!r}")
    if not math.isfinite(value):
        raise FlowError(f"{key} in {path} is not finite: {value!r}")
    return value


def timed_corners(path):
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")
    return set(re.findall(r"^read_liberty -corner (\S+) ", text, re.MULTILINE))


# ============================================================================
# Figures
# ============================================================================
def flow_figures(logs, corners):
    final_json = os.path.join(logs, "6_report.json")
    final_log = os.path.join(logs, "6_report.log")
    route_json = os.path.join(logs, "5_2_route.json")

    # The final timing must have read every corner's Liberty
    found = timed_corners(final_log)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise FlowError(f"{final_log} reads no Liberty for corner {', '.join(missing)}")

    final = read_metrics(final_json)
    setup = metric(final, SETUP_KEY, final_json)
    hold = metric(final, HOLD_KEY, final_json)
    for name, value in (("setup", setup), ("hold", hold)):
        if abs(value) >= UNCONSTRAINED_NS:
            raise FlowError(f"{name} slack {value:g} in {final_json} is unconstrained")

    violations = metric(read_metrics(route_json), ROUTE_KEY, route_json)
    if violations < 0 or violations != int(violations):
        raise FlowError(f"{ROUTE_KEY} in {route_json} is not a count: {violations!r}")

    return setup, hold, int(violations)


def main():
    parser = argparse.ArgumentParser(description="Slack and routing figures from the OpenROAD flow")
    parser.add_argument("--logs", required=True, help="the flow's log folder of the design")
    parser.add_argument("--corners", nargs="+", required=True, help="corners the flow must time")
    args = parser.parse_args()

    try:
        setup, hold, violations = flow_figures(args.logs, args.corners)
    except FlowError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup slack {setup:.4f} ns, hold slack {hold:.4f} ns over corners {' '.join(args.corners)}")
    print(f"worst_slack_ns = {min(setup, hold):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
