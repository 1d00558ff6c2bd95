#!/usr/bin/env python3
"""Sign-off figures of the sequencer flow, read from its final reports and metrics."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

DESIGN = "hoyden_pa_sequencer"
PLATFORM = "sky130hd"
VARIANT = "base"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "setup_slack_ns", "hold": "hold_slack_ns"}
METRICS = {"setup": "finish__timing__setup__ws", "hold": "finish__timing__hold__ws"}

CORNER_LINE = re.compile(r"^corner (\S+) (\S+) (\S+)$")
DRC_VIOLATION = re.compile(r"^\s*violation type:", re.MULTILINE)

# OpenSTA gives about 1e30 where no path is constrained.
SLACK_BOUND_NS = 1e3
# The per-corner report rounds to 0.1 ps.
AGREEMENT_NS = 1e-3


class FlowReportError(Exception):
    pass


def run_folders(run_dir):
    run_dir = Path(run_dir)
    tail = Path(PLATFORM) / DESIGN / VARIANT
    return run_dir / "reports" / tail, run_dir / "logs" / tail


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror or error}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{path}: not a table of metrics")
    return metrics


def metric_number(metrics, key, source):
    if key not in metrics:
        raise FlowReportError(f"{source}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{source}: {key} is {value!r}, not a number")
    return value


def parse_number(text, source):
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{source}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{source}: {text!r} is not finite")
    return value


def read_corner_slacks(path, corners=CORNERS):
    """{(corner, check): slack in ns} for every corner and check, from the lines at the head of the report."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.startswith("corner "):
            continue
        source = f"{path}:{number}"
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise FlowReportError(f"{source}: unreadable line {line!r}")
        corner, check, text = match.groups()
        if check not in CHECKS:
            raise FlowReportError(f"{source}: unknown check {check!r}")
        if (corner, check) in slacks:
            raise FlowReportError(f"{source}: {corner} {check} given twice")
        value = parse_number(text, source)
        if abs(value) > SLACK_BOUND_NS:
            raise FlowReportError(f"{source}: {corner} {check} slack {text} means no constrained path")
        slacks[corner, check] = value

    missing = [f"{corner} {check}" for corner in corners for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FlowReportError(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def read_route_violations(metrics_path, drc_path):
    """Violations left by the detailed router, from its metrics and checked against its DRC report."""
    count = metric_number(read_metrics(metrics_path), "detailedroute__route__drc_errors", metrics_path)
    if count != int(count) or count < 0:
        raise FlowReportError(f"{metrics_path}: {count} is not a count of violations")
    listed = len(DRC_VIOLATION.findall(read_text(drc_path)))
    if listed != count:
        raise FlowReportError(f"{drc_path} lists {listed} violations where the metrics give {int(count)}")
    return int(count)


def collect(run_dir, corners=CORNERS):
    """The figures that could be read, and the reasons for those that could not."""
    reports, logs = run_folders(run_dir)
    figures = {}
    errors = []

    try:
        figures["route_violations"] = read_route_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
    except FlowReportError as error:
        errors.append(str(error))

    # Worst over the corners, held against the flow's own metrics
    try:
        slacks = read_corner_slacks(reports / "6_finish_corners.rpt", corners)
        final = logs / "6_report.json"
        metrics = read_metrics(final)
        for check, name in CHECKS.items():
            worst = min(slacks[corner, check] for corner in corners)
            flow_worst = metric_number(metrics, METRICS[check], final)
            if abs(worst - flow_worst) > AGREEMENT_NS:
                raise FlowReportError(f"{final}: {METRICS[check]} is {flow_worst} where the corners give {worst}")
            figures[name] = worst
        for corner in corners:
            for check in CHECKS:
                figures[f"{check}_slack_{corner}_ns"] = slacks[corner, check]
        figures["cell_count"] = int(metric_number(metrics, "finish__design__instance__count__stdcell", final))
    except FlowReportError as error:
        errors.append(str(error))

    return figures, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", help="WORK_HOME of the flow run")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    args = parser.parse_args(argv)

    figures, errors = collect(args.run_dir, tuple(args.corners))
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    for error in errors:
        print(f"flow_reports: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
