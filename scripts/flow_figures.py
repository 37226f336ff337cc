#!/usr/bin/env python3
# ------------------------------------------------------------------
# flow_figures.py  slack and routing figures of a flow run
# ------------------------------------------------------------------
"""Reads the reports of a cal_sar run of the stock OpenROAD flow (the folder
given, else $SIGNOFF_DIR) and prints the worst derated setup and hold slack
over the slow and fast corners and the detailed-routing DRC violations."""

import json
import math
import os
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN   = "cal_sar"
VARIANT  = "base"
CORNERS  = ("slow", "fast")
CHECKS   = ("setup", "hold")
HEADER   = ["corner", "check", "slack_ns"]

# OpenSTA gives a huge slack where no path is constrained
UNCONSTRAINED_NS = 1e9

# the flow's metrics keep six significant digits
AGREE_NS       = 1e-3
AGREE_RELATIVE = 1e-5

STOCK_METRICS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}
DRC_METRIC    = "detailedroute__route__drc_errors"
VIOLATION     = "violation type:"


class BadReport(Exception):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise BadReport(f"{path}: no such file")
    return path.read_text(errors="replace")


def read_metrics(text, source="metrics"):
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise BadReport(f"{source}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise BadReport(f"{source}: not a table of metrics")
    return metrics


def metric_number(metrics, key, source="metrics"):
    if key not in metrics:
        raise BadReport(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise BadReport(f"{source}: {key} is not a number ({value!r})")
    return value


# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------

def corner_slacks(text, corners=CORNERS, source="corner slack report"):
    """Slack of each corner and check, from the table that the final report step writes."""
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or rows[0] != HEADER:
        raise BadReport(f"{source}: no '{' '.join(HEADER)}' header")

    slacks = {}
    for number, fields in enumerate(rows[1:], start=2):
        if len(fields) != 3 or fields[0] not in corners or fields[1] not in CHECKS:
            raise BadReport(f"{source}: row {number} unread: {' '.join(fields)}")
        corner, check, value = fields
        try:
            slack = float(value)
        except ValueError:
            raise BadReport(f"{source}: row {number} has no number: {value}") from None
        if not math.isfinite(slack) or abs(slack) >= UNCONSTRAINED_NS:
            raise BadReport(f"{source}: no constrained {check} path at the {corner} corner")
        if (corner, check) in slacks:
            raise BadReport(f"{source}: {corner} {check} given twice")
        slacks[(corner, check)] = slack

    missing = [f"{corner} {check}" for corner in corners for check in CHECKS
               if (corner, check) not in slacks]
    if missing:
        raise BadReport(f"{source}: no slack for {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    return {check: min(slack for (_, each), slack in slacks.items() if each == check)
            for check in CHECKS}


def check_stock_metrics(worst, metrics, source="final metrics"):
    """The worst slacks must match the flow's own metrics of the same session."""
    for check, key in STOCK_METRICS.items():
        stock = metric_number(metrics, key, source)
        if abs(stock - worst[check]) > AGREE_NS + AGREE_RELATIVE * abs(stock):
            raise BadReport(f"{source}: {key} is {stock}, the corner report gives {worst[check]}")


# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------

def drc_count(text, source="DRC report"):
    """Violations in a detailed-route DRC report, each a 'violation type:' line and its indented details."""
    count = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if line.startswith(VIOLATION):
            count += 1
        elif not (line[0].isspace() and count > 0):
            raise BadReport(f"{source}: line {number} unread: {line.strip()}")
    return count


def route_violations(metrics, drc_text, source="route metrics"):
    """Final detailed-route violations, where the metric and the DRC report must agree."""
    reported = metric_number(metrics, DRC_METRIC, source)
    if reported != int(reported) or reported < 0:
        raise BadReport(f"{source}: {DRC_METRIC} is not a count ({reported})")
    listed = drc_count(drc_text)
    if listed != reported:
        raise BadReport(f"{source}: {DRC_METRIC} is {int(reported)}, the DRC report lists {listed}")
    return listed


# ------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------

def figures(run):
    run = Path(run)
    reports = run / "reports" / PLATFORM / DESIGN / VARIANT
    logs = run / "logs" / PLATFORM / DESIGN / VARIANT

    slack_report = reports / "6_corner_slack.rpt"
    final_metrics = logs / "6_report.json"
    route_metrics = logs / "5_2_route.json"
    drc_report = reports / "5_route_drc.rpt"

    worst = worst_slacks(corner_slacks(read_text(slack_report), source=str(slack_report)))
    check_stock_metrics(worst, read_metrics(read_text(final_metrics), str(final_metrics)),
                        str(final_metrics))
    violations = route_violations(read_metrics(read_text(route_metrics), str(route_metrics)),
                                  read_text(drc_report), str(route_metrics))
    return {"setup_slack_ns": worst["setup"], "hold_slack_ns": worst["hold"], "violations": violations}


def main(argv):
    if len(argv) > 1:
        run = argv[1]
    elif os.environ.get("SIGNOFF_DIR"):
        run = os.environ["SIGNOFF_DIR"]
    else:
        print("usage: flow_figures.py RUN_FOLDER (or set SIGNOFF_DIR)", file=sys.stderr)
        return 1

    try:
        values = figures(run)
    except BadReport as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
