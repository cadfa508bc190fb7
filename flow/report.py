#!/usr/bin/env python3
# ============================================================================
# report.py  slack and routing figures from the flow's reports
# ============================================================================
import json
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN   = "dabram_bist"
VARIANT  = "base"

SETUP_TITLE = "finish report_checks -path_delay max -scenes slow"
HOLD_TITLE  = "finish report_checks -path_delay min -scenes fast"
DRC_METRIC  = "detailedroute__route__drc_errors"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


# ----------------------------------------------------------------------------
# final timing report
# ----------------------------------------------------------------------------
def sections(text):
    """Split a report into its ruled sections, keyed by title."""
    lines = text.splitlines()
    found = {}
    index = 0
    while index < len(lines):
        if (lines[index].startswith("=====") and index + 2 < len(lines)
                and lines[index + 2].startswith("-----")):
            title = lines[index + 1].strip()
            body = []
            index += 3
            while index < len(lines) and not lines[index].startswith("====="):
                body.append(lines[index])
                index += 1
            if title in found:
                raise ReportError(f"section '{title}' appears twice")
            found[title] = body
        else:
            index += 1
    return found


def worst_group_slack(body, title):
    """Least slack over the path groups of one slack-only table."""
    slacks = []
    header = False
    for line in body:
        text = line.strip()
        if not text or set(text) == {"-"}:
            continue
        if re.fullmatch(r"Group\s+Slack", text):
            header = True
            continue
        match = re.fullmatch(r"(\S+)\s+(" + NUMBER + r")", text)
        if not header or not match:
            raise ReportError(f"unexpected line under '{title}': {text}")
        slacks.append(float(match.group(2)))
    if not slacks:
        raise ReportError(f"no path group under '{title}'")
    return min(slacks)


def timing(report):
    if not report.is_file():
        raise ReportError(f"missing report {report}")
    found = sections(report.read_text())
    figures = {}
    for name, title in (("setup_slack_ns", SETUP_TITLE), ("hold_slack_ns", HOLD_TITLE)):
        if title not in found:
            raise ReportError(f"no section '{title}' in {report}")
        figures[name] = worst_group_slack(found[title], title)
    return figures


# ----------------------------------------------------------------------------
# detailed routing
# ----------------------------------------------------------------------------
def drc_count(report):
    """Violations listed in the detailed router's DRC report."""
    if not report.is_file():
        raise ReportError(f"missing report {report}")
    count = 0
    expected = None
    for line in report.read_text().splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if expected:
                raise ReportError(f"violation without '{expected}' in {report}")
            count += 1
            expected = "srcs:"
        elif expected and line.strip().startswith(expected):
            expected = "bbox" if expected == "srcs:" else None
        else:
            raise ReportError(f"unexpected line in {report}: {line.strip()}")
    if expected:
        raise ReportError(f"last violation without '{expected}' in {report}")
    return count


def drc_metric(metrics):
    if not metrics.is_file():
        raise ReportError(f"missing metrics {metrics}")
    try:
        value = json.loads(metrics.read_text())[DRC_METRIC]
    except (json.JSONDecodeError, KeyError, TypeError):
        raise ReportError(f"no {DRC_METRIC} in {metrics}") from None
    if not isinstance(value, int) or value < 0:
        raise ReportError(f"{DRC_METRIC} is {value!r} in {metrics}")
    return value


def routing(report, metrics):
    listed = drc_count(report)
    counted = drc_metric(metrics)
    if listed != counted:
        raise ReportError(f"{report} lists {listed} violations, the router counted {counted}")
    return listed


# ----------------------------------------------------------------------------
# main
# ----------------------------------------------------------------------------
def figures(work):
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    values = timing(reports / "6_finish.rpt")
    values["route_violations"] = routing(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    return values


def main(argv):
    if len(argv) != 2:
        print("usage: report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        values = figures(argv[1])
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    print(f"route_violations = {values['route_violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
