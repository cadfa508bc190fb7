# ============================================================================
# test_flow_report.py  slack and routing figures from flow reports
# ============================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))
import report  # noqa: E402


def work_folder(path, finish, drc, metrics):
    reports = path / "reports" / "ihp-sg13g2" / "dabram_bist" / "base"
    logs = path / "logs" / "ihp-sg13g2" / "dabram_bist" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if finish:
        shutil.copy(CASES / finish, reports / "6_finish.rpt")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    if metrics:
        shutil.copy(CASES / metrics, logs / "5_2_route.json")
    return path


# ----------------------------------------------------------------------------
# slack
# ----------------------------------------------------------------------------
def test_slack_taken_at_its_own_corner():
    # Setup at fast and hold at slow are worse here and must be passed over
    figures = report.timing(CASES / "finish_other_corner_worse.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(2.4445, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(0.1023, abs=1e-4)


def test_worst_group_in_the_other_order():
    figures = report.timing(CASES / "finish_own_corner_worse.rpt")
    assert figures["setup_slack_ns"] == pytest.approx(3.12, abs=1e-4)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0312, abs=1e-4)


def test_missing_corner_fails():
    with pytest.raises(report.ReportError, match="scenes fast"):
        report.timing(CASES / "finish_slow_only.rpt")


@pytest.mark.parametrize("case", ["finish_garbled.rpt", "finish_empty_table.rpt"])
def test_unreadable_table_fails(case):
    with pytest.raises(report.ReportError):
        report.timing(CASES / case)


def test_missing_timing_report_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.timing(tmp_path / "6_finish.rpt")


# ----------------------------------------------------------------------------
# routing
# ----------------------------------------------------------------------------
def test_known_violation_count():
    assert report.routing(CASES / "drc_two.rpt", CASES / "route_two.json") == 2


def test_clean_route():
    assert report.routing(CASES / "drc_none.rpt", CASES / "route_zero.json") == 0


def test_count_that_disagrees_with_the_router_fails():
    with pytest.raises(report.ReportError, match="lists 2"):
        report.routing(CASES / "drc_two.rpt", CASES / "route_zero.json")


def test_garbled_drc_report_fails():
    with pytest.raises(report.ReportError):
        report.routing(CASES / "drc_garbled.rpt", CASES / "route_two.json")


def test_router_metric_missing_fails():
    with pytest.raises(report.ReportError, match="drc_errors"):
        report.routing(CASES / "drc_none.rpt", CASES / "route_no_metric.json")


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(report.ReportError, match="missing"):
        report.routing(tmp_path / "5_route_drc.rpt", CASES / "route_zero.json")


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------
def run(work):
    return subprocess.run([sys.executable, str(ROOT / "flow" / "report.py"), str(work)],
                          capture_output=True, text=True)


def test_prints_three_figures(tmp_path):
    work = work_folder(tmp_path, "finish_other_corner_worse.rpt", "drc_two.rpt", "route_two.json")
    result = run(work)
    assert result.returncode == 0
    assert result.stdout.splitlines() == [
        "setup_slack_ns = 2.4445",
        "hold_slack_ns = 0.1023",
        "route_violations = 2",
    ]


@pytest.mark.parametrize("missing", ["finish", "drc", "metrics"])
def test_any_missing_report_exits_non_zero(tmp_path, missing):
    files = {"finish": "finish_own_corner_worse.rpt", "drc": "drc_none.rpt",
             "metrics": "route_zero.json"}
    files[missing] = None
    result = run(work_folder(tmp_path, **files))
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
