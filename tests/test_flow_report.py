import pathlib
import shutil
import subprocess
import sys

import pytest

from gertune.flow_report import LOGS, REPORTS, ReportError, route_violations, worst_slack

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def text(name):
    return (CASES / name).read_text()


def test_met_report():
    assert worst_slack(text("flow_finish_met.rpt")) == pytest.approx(0.12)


def test_setup_worse_than_hold():
    assert worst_slack(text("flow_finish_setup_worse.rpt")) == pytest.approx(-1.25)


def test_hold_worse_than_setup():
    assert worst_slack(text("flow_finish_hold_worse.rpt")) == pytest.approx(-1.25)


def test_garbled_slack():
    with pytest.raises(ReportError, match="unreadable slack"):
        worst_slack(text("flow_finish_garbled.rpt"))


def test_one_corner():
    with pytest.raises(ReportError, match="no corner"):
        worst_slack(text("flow_finish_one_corner.rpt"))


def test_no_paths():
    with pytest.raises(ReportError, match="no paths"):
        worst_slack(text("flow_finish_no_paths.rpt"))


def test_typical_corner_refused():
    with pytest.raises(ReportError, match="not slow or fast"):
        worst_slack(text("flow_finish_met.rpt").replace("Corner: fast", "Corner: typ"))


def test_clean_route():
    assert route_violations(text("flow_route_drc_clean.rpt"), text("flow_route_clean.log")) == 0


def test_two_violations():
    assert route_violations(text("flow_route_drc_two.rpt"), text("flow_route_two.log")) == 2


def test_report_and_log_disagree():
    with pytest.raises(ReportError, match="lists 0 violations, its log 2"):
        route_violations(text("flow_route_drc_clean.rpt"), text("flow_route_two.log"))


def test_garbled_route_report():
    with pytest.raises(ReportError):
        route_violations(text("flow_route_drc_garbled.rpt"), text("flow_route_two.log"))


def test_router_log_cut_short():
    with pytest.raises(ReportError, match="no count"):
        route_violations(text("flow_route_drc_clean.rpt"), text("flow_route_cut.log"))


def work_home(folder, finish, drc, log):
    for sub, name, case in ((REPORTS, "6_finish.rpt", finish), (REPORTS, "5_route_drc.rpt", drc),
                            (LOGS, "5_2_route.log", log)):
        (folder / sub).mkdir(parents=True, exist_ok=True)
        if case:
            shutil.copy(CASES / case, folder / sub / name)
    return subprocess.run([sys.executable, "-m", "gertune.flow_report", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_prints_both_figures(tmp_path):
    result = work_home(tmp_path, "flow_finish_setup_worse.rpt", "flow_route_drc_two.rpt", "flow_route_two.log")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["worst_slack_ns = -1.25", "route_violations = 2"]


def test_command_fails_without_a_report(tmp_path):
    result = work_home(tmp_path, "flow_finish_met.rpt", None, "flow_route_clean.log")
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_fails_on_a_garbled_report(tmp_path):
    result = work_home(tmp_path, "flow_finish_garbled.rpt", "flow_route_drc_clean.rpt", "flow_route_clean.log")
    assert result.returncode != 0
    assert result.stdout == ""
