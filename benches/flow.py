#!/usr/bin/env python3
"""Bench flow: pll_ctrl through the stock OpenROAD flow, judged from the flow's own reports."""

import argparse
import json
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
WORK = ROOT / "build" / "flow"
DESIGN = Path("sky130hd") / "pll_ctrl" / "base"

SETUP_SECTION = "finish report_checks -path_delay max"
HOLD_SECTION = "finish report_checks -path_delay min"
SETUP_METRIC = "finish__timing__setup__ws"
HOLD_METRIC = "finish__timing__hold__ws"

HEADER = re.compile(r"^={20,}\n(.+)\n-{20,}$", re.M)
SLACK = re.compile(r"^(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)$")
VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
MARKER = re.compile(r"^\s*violation type:")
# the report prints two decimals
ROUNDING_NS = 0.006


class FlowReportError(Exception):
    pass


@dataclass
class TimingPath:
    slack: float
    start: str
    end: str
    corner: str
    group: str


# reports

def sections(text):
    """Each section of a report_metrics file by its title, which must not repeat."""
    found = {}
    headers = list(HEADER.finditer(text))
    for index, header in enumerate(headers):
        title = header[1].strip()
        if title in found:
            raise FlowReportError(f"section {title!r} appears twice")
        stop = headers[index + 1].start() if index + 1 < len(headers) else len(text)
        found[title] = text[header.end():stop]
    return found


def section(found, title):
    if title not in found:
        raise FlowReportError(f"the report has no section {title!r}")
    return found[title]


def parse_paths(body, title):
    """Every path that a report_checks section prints, each closed by its slack line."""
    paths, current = [], None
    for line in body.splitlines():
        text = line.strip()
        key, _, value = text.partition(":")
        if key == "Startpoint":
            if current is not None:
                raise FlowReportError(f"{title}: a path from {current['start']} has no slack line")
            current = {"start": value.strip().split(" (")[0]}
        elif key in ("Endpoint", "Corner", "Path Group") and current is not None:
            current[key] = value.strip().split(" (")[0]
        elif "slack (" in text:
            match = SLACK.match(text)
            if not match:
                raise FlowReportError(f"{title}: garbled slack line {text!r}")
            if current is None or "Endpoint" not in current:
                raise FlowReportError(f"{title}: a slack line without its start and end points")
            slack = float(match[1])
            met = match[2] == "MET"
            if (met and slack < 0) or (not met and slack > 0):
                raise FlowReportError(f"{title}: {text!r} contradicts itself")
            paths.append(TimingPath(slack, current["start"], current["Endpoint"], current.get("Corner", "?"),
                                    current.get("Path Group", "?")))
            current = None
    if current is not None:
        raise FlowReportError(f"{title}: the path from {current['start']} has no slack line")
    if not paths:
        raise FlowReportError(f"{title}: no path")
    return paths


def worst(paths):
    return min(paths, key=lambda path: path.slack)


def metric(metrics, name):
    value = metrics.get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"the final metrics give no number for {name}")
    return float(value)


def timing(text, metrics):
    """The worst setup and hold slack over every corner and path group, from the final metrics,
    each with its path from the final report, whose rounded slack must agree."""
    found = sections(text)
    figures = []
    for title, name in ((SETUP_SECTION, SETUP_METRIC), (HOLD_SECTION, HOLD_METRIC)):
        path = worst(parse_paths(section(found, title), title))
        slack = metric(metrics, name)
        if abs(slack - path.slack) > ROUNDING_NS:
            raise FlowReportError(f"{name} of {slack} ns disagrees with the worst path's {path.slack} ns in {title!r}")
        figures.append((slack, path))
    return figures


def route_violations(log, drc):
    """Violations left by the detailed router: the larger of its last count and its report's markers."""
    counts = []
    for line in log.splitlines():
        if "DRT-0199" in line:
            match = VIOLATIONS.match(line.strip())
            if not match:
                raise FlowReportError(f"garbled router line {line.strip()!r}")
            counts.append(int(match[1]))
    if ROUTE_DONE not in log:
        raise FlowReportError("the router's log does not say that detailed routing completed")
    if not counts:
        raise FlowReportError("the router's log holds no count of violations")
    markers = sum(1 for line in drc.splitlines() if MARKER.match(line))
    return max(counts[-1], markers)


def design_size(metrics):
    """Instances and area without fill, and the taps among them, from the final metrics."""
    try:
        return (int(metrics["finish__design__instance__count"]),
                int(metrics["finish__design__instance__count__class:tap_cell"]),
                float(metrics["finish__design__instance__area"]))
    except (KeyError, TypeError, ValueError) as error:
        raise FlowReportError(f"the final metrics lack the design's size: {error}") from error


def read(path):
    if not path.is_file():
        raise FlowReportError(f"{path} is missing")
    return path.read_text()


# run

def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def run_flow(log_path, work):
    with open(log_path, "w") as log:
        done = subprocess.run(["bash", str(SCRIPT), str(work)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode:
        tail = "\n".join(read(log_path).splitlines()[-30:])
        raise FlowReportError(f"the flow stopped (exit {done.returncode}), see {log_path}:\n{tail}")


def judge(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    try:
        metrics = json.loads(read(logs / "6_report.json"))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"the final metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowReportError("the final metrics are not a table")
    setup, hold = timing(read(reports / "6_finish.rpt"), metrics)
    violations = route_violations(read(logs / "5_2_route.log"), read(reports / "5_route_drc.rpt"))
    return setup, hold, violations, design_size(metrics)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--log", help="the flow's own output (default $SIGNOFF_DIR/flow.log)")
    args = parser.parse_args()
    try:
        if args.log:
            log_path, work = Path(args.log), WORK
        elif os.environ.get("SIGNOFF_DIR"):
            log_path, work = Path(os.environ["SIGNOFF_DIR"]) / "flow.log", Path(os.environ["SIGNOFF_DIR"]) / "flow"
        else:
            raise FlowReportError("give --log or set SIGNOFF_DIR")
        run_flow(log_path.resolve(), work.resolve())
        setup, hold, violations, (instances, taps, area) = judge(work.resolve())
    except FlowReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for side, (_, path) in (("setup", setup), ("hold", hold)):
        print(f"info: worst {side} path {path.start} to {path.end}, {path.group}, corner {path.corner}")
    print(f"info: {instances} instances with {taps} taps, {area:.0f} um^2 without fill")
    print(f"setup_slack_ns = {setup[0]:.4f}")
    print(f"hold_slack_ns = {hold[0]:.4f}")
    print(f"route_violations = {violations}")
    print(f"bench_cpu_s = {cpu_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
