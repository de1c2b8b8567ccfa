#!/usr/bin/env python3
"""ZEBIN control logic: figures of the flow's run

Usage: python3 scripts/flow_figures.py OUT
Prints violations, slack_slow_ns and slack_fast_ns from a run of flow/flow.sh in OUT. Exits non-zero
on a missing file, an unparsed line or two counts that disagree.
"""
import json
import math
import os
import re
import sys

RUN = os.path.join("ihp-sg13g2", "zebin_ctrl", "base")
CORNERS = ("slow", "fast")

VIOLATION = re.compile(r"violation type: \S.*")
SOURCES = re.compile(r"srcs:( \S+)*")
BBOX = re.compile(r"bbox = \(-?\d+\.\d+, -?\d+\.\d+\) - \(-?\d+\.\d+, -?\d+\.\d+\) on Layer \S+")
SLACK = re.compile(r"worst slack (max|min) (\S+)")


class FlowError(Exception):
    """A report is missing, garbled or disagrees with another."""


def drc_report_count(text):
    """Count the violations in the detailed router's DRC report; every line must parse."""
    count = 0
    expect = "violation"
    for n, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        # read each entry as its type, sources and box
        if VIOLATION.fullmatch(line):
            if expect == "bbox":
                raise FlowError(f"DRC report line {n}: entry without a box")
            count += 1
            expect = "srcs"
        elif SOURCES.fullmatch(line) and expect == "srcs":
            expect = "bbox"
        elif BBOX.fullmatch(line) and expect in ("srcs", "bbox"):
            expect = "violation"
        else:
            raise FlowError(f"DRC report line {n} not understood: {line!r}")
    if expect != "violation":
        raise FlowError("DRC report ends inside an entry")
    return count


def route_metric_count(text):
    """Read the final count of routing violations from the route step's metrics (JSON)."""
    try:
        metrics = json.loads(text)
        value = metrics["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError) as err:
        raise FlowError(f"route metrics unreadable: {err}") from err
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"route metrics: bad violation count {value!r}")
    return value


def worst_slack(text):
    """Worst of setup (max) and hold (min) slack in ns from one corner's timing log."""
    found = {}
    for line in text.splitlines():
        m = SLACK.fullmatch(line.strip())
        if not m:
            continue
        kind, value = m.groups()
        if kind in found:
            raise FlowError(f"worst slack {kind} printed twice")
        try:
            slack = float(value)
        except ValueError as err:
            raise FlowError(f"worst slack {kind} not a number: {value!r}") from err
        # refuse an infinite slack: no constrained path
        if not math.isfinite(slack) or abs(slack) >= 1e6:
            raise FlowError(f"worst slack {kind} = {value}: no constrained path")
        found[kind] = slack
    for kind in ("max", "min"):
        if kind not in found:
            raise FlowError(f"worst slack {kind} missing")
    return min(found["max"], found["min"])


def read(path):
    try:
        with open(path, encoding="utf-8") as f:
            return f.read()
    except OSError as err:
        raise FlowError(f"cannot read {path}: {err}") from err


def figures(out):
    """The flow's figures from the run folder OUT, as (name, value) pairs."""
    # count the final route's violations two ways
    metric = route_metric_count(read(os.path.join(out, "logs", RUN, "5_2_route.json")))
    listed = drc_report_count(read(os.path.join(out, "reports", RUN, "5_route_drc.rpt")))
    if metric != listed:
        raise FlowError(f"route metrics say {metric} violations, the DRC report lists {listed}")
    result = [("violations", metric)]

    # take each corner's worst slack
    for corner in CORNERS:
        slack = worst_slack(read(os.path.join(out, f"sta_{corner}.log")))
        result.append((f"slack_{corner}_ns", slack))
    return result


def main(argv):
    if len(argv) != 2:
        print("usage: flow_figures.py OUT", file=sys.stderr)
        return 2
    try:
        result = figures(argv[1])
    except FlowError as err:
        print(f"flow_figures: {err}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
