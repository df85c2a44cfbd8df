#!/usr/bin/env python3
# Slack and routing figures of the control logic flow

import json
import sys

import tulip_measure as tm

CORNERS = ("slow", "fast")
DELAYS = ("max", "min")
FLOW_FOLDER = "orfs/{kind}/ihp-sg13g2/tulip_ctrl/base"
DRC_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"


def read_timing(path, corner):
    # Return {delay: [(slack, start, end)]} of one corner's path report
    lines = tm.read_lines(path)
    number, first = lines[0]
    if first.split() != ["corner", corner]:
        raise tm.MeasureError(f"{path} line {number}: expected 'corner {corner}'")

    ports = {"input": set(), "output": set()}
    paths = {delay: {} for delay in DELAYS}
    for number, text in lines[1:]:
        fields = text.split()
        if len(fields) == 2 and fields[0] in ports:
            ports[fields[0]].add(fields[1])
        elif len(fields) == 5 and fields[0] == "path" and fields[1] in paths:
            _, delay, start, end, value = fields
            slack = tm.parse_number(value, path, number)
            if start not in ports["input"] or end not in ports["output"]:
                raise tm.MeasureError(f"{path} line {number}: {start} to {end} is not an input to an output")
            if (start, end) in paths[delay]:
                raise tm.MeasureError(f"{path} line {number}: {delay} path {start} to {end} is given twice")
            paths[delay][(start, end)] = slack
        else:
            raise tm.MeasureError(f"{path} line {number}: cannot read '{text.strip()}'")

    # Every port must lie on a timed path, or the constraints leave it out
    for kind in ports:
        if not ports[kind]:
            raise tm.MeasureError(f"{path} lists no {kind} port")
    for delay, found in paths.items():
        if not found:
            raise tm.MeasureError(f"{path} has no {delay} paths")
        starts = {start for start, _ in found}
        ends = {end for _, end in found}
        unstarted = sorted(ports["input"] - starts)
        if unstarted:
            raise tm.MeasureError(f"{path}: no {delay} path starts at input {unstarted[0]}")
        unended = sorted(ports["output"] - ends)
        if unended:
            raise tm.MeasureError(f"{path}: no {delay} path ends at output {unended[0]}")
    return {delay: sorted((slack, start, end) for (start, end), slack in found.items()) for delay, found in paths.items()}


def read_metrics(path, keys):
    if not path.is_file():
        raise tm.MeasureError(f"{path} is missing")
    try:
        metrics = json.loads(path.read_text())
    except ValueError:
        raise tm.MeasureError(f"{path} is not JSON") from None
    values = {}
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise tm.MeasureError(f"{path} has no count {key}")
        values[key] = value
    return values


def count_drc(path):
    # Count the router's violations, one 'violation type:' line each
    if not path.is_file():
        raise tm.MeasureError(f"{path} is missing")
    text = path.read_text()
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if text.strip() and count == 0:
        raise tm.MeasureError(f"{path} holds no violation entries")
    return count


def measure(folder):
    # Worst slack of each delay over the corners
    worst = {}
    for corner in CORNERS:
        timing = read_timing(folder / f"sta_{corner}.rpt", corner)
        for delay in DELAYS:
            slack, start, end = timing[delay][0]
            tm.note(f"{corner} {delay}: {len(timing[delay])} paths, worst {slack:.4f} ns from {start} to {end}")
            if delay not in worst or slack < worst[delay]:
                worst[delay] = slack

    # Violations left by the detailed router
    logs = folder / FLOW_FOLDER.format(kind="logs")
    reports = folder / FLOW_FOLDER.format(kind="reports")
    metrics = read_metrics(logs / "5_2_route.json", (DRC_ERRORS, ANTENNA_NETS))
    drc = count_drc(reports / "5_route_drc.rpt")
    if drc != metrics[DRC_ERRORS]:
        raise tm.MeasureError(f"the router's report lists {drc} violations but its metrics count {metrics[DRC_ERRORS]}")
    tm.note(f"route: {drc} DRC violations, {metrics[ANTENNA_NETS]} nets over the antenna rule")

    return [
        ("setup_slack_ns", worst["max"]),
        ("hold_slack_ns", worst["min"]),
        ("route_violations", drc + metrics[ANTENNA_NETS]),
    ]


if __name__ == "__main__":
    sys.exit(tm.run(measure))
