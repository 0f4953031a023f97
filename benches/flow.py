"""Figures of the flow bench: slack at the slow and fast corners and violations, from the flow's own reports."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DESIGN = Path("ihp-sg13g2/talwake_ctrl/base")

# the corner report prints three decimals and the stock metrics carry more
AGREEMENT_NS = 0.002

SECTION = re.compile(r"^(setup|hold) slack, corner (\S+)$")
ROW = re.compile(r"^(\S.*?)\s+(-?\d+\.\d+)$")


class FlowError(Exception):
    pass


def corner_slacks(text):
    slacks = {}
    section = None
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or re.fullmatch(r"-+", line) or re.fullmatch(r"Group\s+Slack", line):
            continue
        heading = SECTION.match(line)
        row = ROW.match(line)
        if heading:
            section = heading.groups()
            if section in slacks:
                raise FlowError(f"corner report: {section[0]} at {section[1]} appears twice")
            slacks[section] = {}
        elif row and section:
            slacks[section][row.group(1)] = float(row.group(2))
        else:
            raise FlowError(f"corner report, line {number}: cannot read '{line}'")

    worst = {}
    for check in CHECKS:
        for corner in CORNERS:
            groups = slacks.get((check, corner))
            if not groups:
                raise FlowError(f"corner report: no {check} slack at {corner}")
            worst[check, corner] = min(groups.values())
    return worst


def count(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"{source}: {key} is {value!r}, not a count")
    return value


def slack(metrics, key, source):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{source}: {key} is {value!r}, not a slack")
    return float(value)


def route_drc_entries(text):
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def figures(corner_report, final_metrics, route_metrics, route_drc_report):
    worst = corner_slacks(corner_report)
    found = {}
    for check in CHECKS:
        for corner in CORNERS:
            found[f"{check}_slack_{corner}_ns"] = worst[check, corner]
        found[f"{check}_slack_ns"] = min(worst[check, corner] for corner in CORNERS)

    # the stock metrics hold the worst of both corners, so they must agree with the corner report
    for check in CHECKS:
        stock = slack(final_metrics, f"finish__timing__{check}__ws", "final metrics")
        if abs(stock - found[f"{check}_slack_ns"]) > AGREEMENT_NS:
            raise FlowError(f"{check} slack: corner report {found[f'{check}_slack_ns']:.3f} ns, "
                            f"final metrics {stock:.3f} ns")

    drc = count(route_metrics, "detailedroute__route__drc_errors", "route metrics")
    listed = route_drc_entries(route_drc_report)
    if listed != drc:
        raise FlowError(f"routing DRC: the report lists {listed}, the route metrics count {drc}")

    found["route_drc_violations"] = drc
    found["antenna_violations"] = count(route_metrics, "detailedroute__antenna__violating__nets", "route metrics")
    for kind in ("slew", "cap", "fanout"):
        found[f"max_{kind}_violations"] = count(final_metrics, f"finish__timing__drv__max_{kind}", "final metrics")
    found["violations"] = sum(value for name, value in found.items() if name.endswith("_violations"))
    return found


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def read_json(path):
    try:
        return json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path} is not JSON: {error}") from error


def read_figures(work):
    reports = work / "reports" / DESIGN
    logs = work / "logs" / DESIGN
    return figures(
        read_text(reports / "6_finish_corners.rpt"),
        read_json(logs / "6_report.json"),
        read_json(logs / "5_2_route.json"),
        read_text(reports / "5_route_drc.rpt"),
    )


def main():
    if not os.environ.get("SIGNOFF_DIR"):
        print("flow: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    # a fresh work folder every run, so that make reuses nothing
    work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    shutil.rmtree(work, ignore_errors=True)

    start = time.monotonic()
    run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    if run.returncode:
        print(f"flow: flow/run.sh exited with {run.returncode}", file=sys.stderr)
        return 1

    try:
        found = read_figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.1f}")
    print(f"wall_minutes = {(time.monotonic() - start) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
