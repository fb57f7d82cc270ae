"""Worst setup and hold slack over the flow's corners, and the detailed router's violation count."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "tgc_seq"
VARIANT = "base"
CORNERS = ("slow", "fast")
EARLY_DERATE = 0.95
LATE_DERATE = 1.05

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CORNER_LINE = re.compile(r"^corner (\S+)$")
SLACK_LINE = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
DERATE_LINE = re.compile(rf"^set_timing_derate -(early|late) ({NUMBER})$")


class FlowReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"{path}: {error.strerror}") from None


def read_corner_slack(path, corners=CORNERS):
    """{corner: (setup_ns, hold_ns)} from the corner report, every named corner exactly once."""
    found = {}
    corner = None
    for number, line in enumerate(read_text(path).splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        heading = CORNER_LINE.match(line)
        slack = SLACK_LINE.match(line)
        if heading:
            corner = heading.group(1)
            if corner in found:
                raise FlowReportError(f"{path}:{number}: corner {corner} twice")
            found[corner] = {}
        elif slack and corner is not None:
            side, value = slack.group(1), float(slack.group(2))
            if side in found[corner]:
                raise FlowReportError(f"{path}:{number}: worst slack {side} twice at {corner}")
            if not math.isfinite(value) or abs(value) >= 1e6:
                raise FlowReportError(f"{path}:{number}: no timed path at {corner}: {line}")
            found[corner][side] = value
        else:
            raise FlowReportError(f"{path}:{number}: unread line: {line}")

    missing = [name for name in corners if name not in found]
    if missing:
        raise FlowReportError(f"{path}: no corner {', '.join(missing)}")
    extra = [name for name in found if name not in corners]
    if extra:
        raise FlowReportError(f"{path}: unexpected corner {', '.join(extra)}")
    slacks = {}
    for name in corners:
        sides = found[name]
        if set(sides) != {"max", "min"}:
            raise FlowReportError(f"{path}: corner {name} lacks its setup or hold slack")
        slacks[name] = (sides["max"], sides["min"])
    return slacks


def worst_slack(slacks):
    """(setup_ns, hold_ns, setup corner, hold corner): the least of each over the corners."""
    setup_corner = min(slacks, key=lambda name: slacks[name][0])
    hold_corner = min(slacks, key=lambda name: slacks[name][1])
    return slacks[setup_corner][0], slacks[hold_corner][1], setup_corner, hold_corner


def read_route_violations(path):
    """Violations left by the detailed router, from its stage's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{path}: not JSON ({error.msg})") from None
    key = "detailedroute__route__drc_errors"
    value = metrics.get(key) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowReportError(f"{path}: no count under {key}")
    return value


def read_derate(path):
    """(early, late) derates of the final constraints, which must hold 5% each way."""
    derates = {}
    for line in read_text(path).splitlines():
        match = DERATE_LINE.match(line.strip())
        if match:
            derates[match.group(1)] = float(match.group(2))
    if set(derates) != {"early", "late"}:
        raise FlowReportError(f"{path}: no early and late set_timing_derate on the whole design")
    early, late = derates["early"], derates["late"]
    if early > EARLY_DERATE + 1e-9 or late < LATE_DERATE - 1e-9:
        raise FlowReportError(f"{path}: derates {early} and {late} are under 5%")
    return early, late


def stage_paths(work):
    work = Path(work)
    tail = Path(PLATFORM, DESIGN, VARIANT)
    return {
        "slack": work / "reports" / tail / "6_corner_slack.rpt",
        "route": work / "logs" / tail / "5_2_route.json",
        "sdc": work / "results" / tail / "6_final.sdc",
    }


def figures(work):
    paths = stage_paths(work)
    read_derate(paths["sdc"])
    slacks = read_corner_slack(paths["slack"])
    setup, hold, _, _ = worst_slack(slacks)
    violations = read_route_violations(paths["route"])
    return slacks, setup, hold, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        slacks, setup, hold, violations = figures(args.work)
    except FlowReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"corner {corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
