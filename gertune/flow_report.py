"""Worst slack and routing violations of the SAR from the OpenROAD flow's reports."""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
REPORTS = "reports/ihp-sg13g2/sar_cal/base"
LOGS = "logs/ihp-sg13g2/sar_cal/base"

SECTION = re.compile(r"^finish report_checks -path_delay (min|max)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
VIOLATION = ("violation type:", "srcs:", "bbox = ")


class ReportError(Exception):
    pass


def worst_slack(text):
    """Worst slack in ns of the final report's min and max path checks, each path timed at a slow or fast corner."""
    sections = {}
    current = None
    corner = None
    for number, line in enumerate(text.splitlines(), start=1):
        match = SECTION.match(line.strip())
        if match:
            current = match.group(1)
            sections.setdefault(current, [])
            corner = None
            continue
        if line.startswith("finish "):
            current = None
            continue
        if current is None:
            continue
        if line.startswith("Corner:"):
            corner = line.split(":", 1)[1].strip()
            if corner not in CORNERS:
                raise ReportError(f"line {number}: path timed at corner {corner!r}, not slow or fast")
        elif "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"line {number}: unreadable slack line {line.strip()!r}")
            if corner is None:
                raise ReportError(f"line {number}: slack of a path with no corner")
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                raise ReportError(f"line {number}: slack {value} marked {match.group(2)}")
            sections[current].append(value)
            corner = None
    for kind in ("max", "min"):
        if not sections.get(kind):
            raise ReportError(f"no paths under report_checks -path_delay {kind}")
    return min(min(values) for values in sections.values())


def route_violations(report_text, log_text):
    """Violations in the detailed router's final report, which must agree with its log's last count."""
    lines = [line.strip() for line in report_text.splitlines() if line.strip()]
    if len(lines) % len(VIOLATION):
        raise ReportError(f"router report has {len(lines)} lines, not whole violations")
    for number, line in enumerate(lines):
        if not line.startswith(VIOLATION[number % len(VIOLATION)]):
            raise ReportError(f"router report: unexpected line {line!r}")
    count = len(lines) // len(VIOLATION)

    counts = ROUTER_COUNT.findall(log_text)
    if not counts:
        raise ReportError("the router's log gives no count of violations")
    if int(counts[-1]) != count:
        raise ReportError(f"router report lists {count} violations, its log {counts[-1]}")
    return count


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gertune.flow_report", description=__doc__)
    parser.add_argument("work_home", type=Path, help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        slack = worst_slack((args.work_home / REPORTS / "6_finish.rpt").read_text())
        violations = route_violations((args.work_home / REPORTS / "5_route_drc.rpt").read_text(),
                                      (args.work_home / LOGS / "5_2_route.log").read_text())
    except (ReportError, OSError) as error:
        sys.exit(f"gertune.flow_report: {error}")
    print(f"worst_slack_ns = {slack:.4g}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    main()
