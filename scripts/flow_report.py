#!/usr/bin/env python3
import argparse
import json
import math
import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def read_metrics(path):
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}")


def number(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReportError(f"{path}: no number under {key}")
    return value


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}")


def corners_read(log):
    return set(re.findall(r"^read_liberty -corner (\S+) ", read_text(log), re.M))


def violations_listed(report):
    return len(re.findall(r"^\s*violation type:", read_text(report), re.M))


def main():
    parser = argparse.ArgumentParser(description="Slack and routing violations of a finished ORFS run")
    parser.add_argument("work", type=Path, help="the run's WORK_HOME")
    parser.add_argument("stem", help="PLATFORM/DESIGN_NICKNAME/FLOW_VARIANT")
    parser.add_argument("--corners", default="slow fast", help="Liberty corners that the run must have timed")
    args = parser.parse_args()

    logs = args.work / "logs" / args.stem
    reports = args.work / "reports" / args.stem

    # the final report's session must hold every corner, or its worst slack leaves one out
    final_log = logs / "6_report.log"
    missing = set(args.corners.split()) - corners_read(final_log)
    if missing:
        raise ReportError(f"{final_log}: corners {' '.join(sorted(missing))} were not read")

    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    setup = number(final, "finish__timing__setup__ws", final_path)
    hold = number(final, "finish__timing__hold__ws", final_path)

    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    violations = number(route, "detailedroute__route__drc_errors", route_path)
    listed = violations_listed(reports / "5_route_drc.rpt")
    if listed != violations:
        raise ReportError(f"{route_path} counts {violations} violations, 5_route_drc.rpt lists {listed}")

    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {int(violations)}")


if __name__ == "__main__":
    try:
        main()
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        sys.exit(1)
