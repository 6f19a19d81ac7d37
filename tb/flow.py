#!/usr/bin/env python3
"""Routed sequencer: worst slacks and violation count from the flow's own reports."""
import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "flow")
LOGS = os.path.join(WORK, "logs", "sky130hd", "sequencer", "base")
REPORTS = os.path.join(WORK, "reports", "sky130hd", "sequencer", "base")

# Reports read:
#   build/flow/sta_slow.rpt, sta_fast.rpt   flow/sta.tcl on 6_final.odb + 6_final.spef, one Liberty each
#   reports/.../5_route_drc.rpt             detailed router's markers, three lines each
#   logs/.../5_2_route.json                 route metrics: DRC count, antenna nets and pins after repair
#   logs/.../6_report.json                  final metrics: max slew, capacitance and fanout violators
# The final setup and hold violation counts are left out, because the slacks already judge them.
ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)
FINISH_KEYS = (
    "finish__timing__drv__max_slew",
    "finish__timing__drv__max_cap",
    "finish__timing__drv__max_fanout",
)

NUMBER = r"(-?\d+(?:\.\d+)?)"
WORST = re.compile(rf"^worst slack (max|min) {NUMBER}$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)$")
SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((MET|VIOLATED)\)$")
BBOX = re.compile(r"^\s*bbox = \( [-\d.]+, [-\d.]+ \) - \( [-\d.]+, [-\d.]+ \) on Layer \S+$")


class FlowError(Exception):
    pass


def worst(values, what):
    if not values:
        raise FlowError(f"no {what} found")
    return min(values)


def read_sta(text):
    """Return (liberty, {"max": slack, "min": slack}) of one corner's report from flow/sta.tcl.

    Each type's slack is the worst over the report_checks paths, which must agree with
    report_worst_slack to the last printed digit.
    """
    lines = text.splitlines()
    if not lines or not lines[0].startswith("liberty "):
        raise FlowError("STA report does not begin with its liberty line")
    liberty = lines[0].split(None, 1)[1].strip()

    # report_worst_slack
    summary = {}
    for line in lines[1:3]:
        match = WORST.match(line.strip())
        if not match:
            raise FlowError(f"unparsed worst slack line: {line!r}")
        if match.group(1) in summary:
            raise FlowError(f"worst slack {match.group(1)} given twice")
        summary[match.group(1)] = float(match.group(2))
    if set(summary) != {"max", "min"}:
        raise FlowError("STA report lacks a worst slack line")

    # report_checks paths
    paths = {"max": [], "min": []}
    kind = None
    for line in lines[3:]:
        if line.strip() == "No paths found.":
            raise FlowError("STA found no constrained path")
        match = PATH_TYPE.match(line.strip())
        if match:
            if kind is not None:
                raise FlowError("path without a slack line in STA report")
            kind = match.group(1)
            continue
        match = SLACK.match(line)
        if match:
            if kind is None:
                raise FlowError(f"slack line outside a path: {line!r}")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"slack sign disagrees with its verdict: {line!r}")
            paths[kind].append(slack)
            kind = None
    if kind is not None:
        raise FlowError("last path of STA report has no slack line")

    slacks = {}
    for kind in ("max", "min"):
        slacks[kind] = worst(paths[kind], f"{kind} path")
        if abs(slacks[kind] - summary[kind]) > 1e-3:
            raise FlowError(f"worst {kind} path {slacks[kind]} disagrees with "
                            f"report_worst_slack {summary[kind]}")
    return liberty, slacks


def corner_slacks(slow_text, fast_text):
    """Return (setup slack at the slow corner, hold slack at the fast corner) in ns."""
    slow_liberty, slow = read_sta(slow_text)
    fast_liberty, fast = read_sta(fast_text)
    if "__ss_" not in os.path.basename(slow_liberty):
        raise FlowError(f"slow corner report was timed with {slow_liberty}")
    if "__ff_" not in os.path.basename(fast_liberty):
        raise FlowError(f"fast corner report was timed with {fast_liberty}")
    return slow["max"], fast["min"]


def count_markers(text):
    """Count the detailed router's DRC markers (violation type, srcs, bbox)."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError("route DRC report is cut short")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if (not kind.strip().startswith("violation type:")
                or not sources.strip().startswith("srcs:") or not BBOX.match(box)):
            raise FlowError(f"unparsed route DRC marker at line {start + 1}: {kind!r}")
    return len(lines) // 3


def metric_counts(metrics, keys, source):
    counts = {}
    for key in keys:
        if key not in metrics:
            raise FlowError(f"{source} has no {key}")
        value = metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{source}: {key} = {value!r} is not a count")
        counts[key] = value
    return counts


def violation_count(route_metrics, finish_metrics, drc_text):
    route = metric_counts(route_metrics, ROUTE_KEYS, "5_2_route.json")
    finish = metric_counts(finish_metrics, FINISH_KEYS, "6_report.json")
    markers = count_markers(drc_text)
    if markers != route["detailedroute__route__drc_errors"]:
        raise FlowError(f"5_route_drc.rpt holds {markers} markers but the route metrics "
                        f"count {route['detailedroute__route__drc_errors']}")
    return sum(route.values()) + sum(finish.values())


def read_text(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing report {path}")
    with open(path) as handle:
        return handle.read()


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error


def figures():
    setup, hold = corner_slacks(read_text(os.path.join(WORK, "sta_slow.rpt")),
                                read_text(os.path.join(WORK, "sta_fast.rpt")))
    violations = violation_count(read_json(os.path.join(LOGS, "5_2_route.json")),
                                 read_json(os.path.join(LOGS, "6_report.json")),
                                 read_text(os.path.join(REPORTS, "5_route_drc.rpt")))
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}


def main(argv):
    # Old reports would pass for new ones, so they go before the flow runs.
    if "--reports-only" not in argv:
        shutil.rmtree(WORK, ignore_errors=True)
        run = subprocess.run(["sh", os.path.join(ROOT, "flow", "run.sh")], cwd=ROOT,
                             stdout=sys.stderr)
        if run.returncode:
            print(f"flow: flow/run.sh failed with exit {run.returncode}", file=sys.stderr)
            return 1
    try:
        values = figures()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    record = os.environ.get("SIGNOFF_DIR")
    if record:
        for name in ("sta_slow.rpt", "sta_fast.rpt"):
            shutil.copy(os.path.join(WORK, name), record)

    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    status = main(sys.argv[1:])
    # the flow's own CPU, for the CI cost table (scripts/bench_cpu.py)
    times = os.times()
    print(f"cpu_s = {times.user + times.system + times.children_user + times.children_system:.1f}")
    sys.exit(status)
