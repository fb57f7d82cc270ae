import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))

import flow_report  # noqa: E402
from flow_report import FlowReportError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "seq_flow"


# corner report

def test_known_slacks_read_back():
    slacks = flow_report.read_corner_slack(CASES / "corner_slack.rpt")
    assert slacks == {"slow": (1.2345, 0.4202), "fast": (1.5826, 0.1122)}


@pytest.mark.parametrize("name", ["corner_slack.rpt", "corner_slack_swapped.rpt"])
def test_worst_of_two_corners_in_either_order(name):
    slacks = flow_report.read_corner_slack(CASES / name)
    setup, hold, setup_corner, hold_corner = flow_report.worst_slack(slacks)
    assert setup == pytest.approx(1.2345, abs=1e-9)
    assert hold == pytest.approx(0.1122, abs=1e-9)
    assert (setup_corner, hold_corner) == ("slow", "fast")


def test_negative_slack_keeps_its_sign():
    slacks = flow_report.read_corner_slack(CASES / "corner_slack_negative.rpt")
    setup, hold, setup_corner, hold_corner = flow_report.worst_slack(slacks)
    assert setup == pytest.approx(-0.3170, abs=1e-9)
    assert hold == pytest.approx(-0.0210, abs=1e-9)
    assert (setup_corner, hold_corner) == ("slow", "fast")


@pytest.mark.parametrize("name", [
    "corner_slack_garbled.rpt",
    "corner_slack_one_corner.rpt",
    "corner_slack_no_hold.rpt",
    "corner_slack_unconstrained.rpt",
    "no_such_report.rpt",
])
def test_bad_corner_report_fails(name):
    with pytest.raises(FlowReportError):
        flow_report.read_corner_slack(CASES / name)


# detailed route

def test_route_violations_read_back():
    assert flow_report.read_route_violations(CASES / "route_clean.json") == 0
    assert flow_report.read_route_violations(CASES / "route_violations.json") == 3


@pytest.mark.parametrize("name", ["route_no_count.json", "route_truncated.json", "no_such_route.json"])
def test_bad_route_metrics_fail(name):
    with pytest.raises(FlowReportError):
        flow_report.read_route_violations(CASES / name)


# derate

def test_derate_read_back():
    assert flow_report.read_derate(CASES / "final.sdc") == (0.95, 1.05)


@pytest.mark.parametrize("name", ["final_no_derate.sdc", "final_small_derate.sdc", "no_such.sdc"])
def test_missing_or_small_derate_fails(name):
    with pytest.raises(FlowReportError):
        flow_report.read_derate(CASES / name)


# whole reader on a work folder laid out as the flow leaves it

def work_folder(tmp_path, slack="corner_slack.rpt", route="route_clean.json", sdc="final.sdc"):
    paths = flow_report.stage_paths(tmp_path)
    for key, name in (("slack", slack), ("route", route), ("sdc", sdc)):
        if name is None:
            continue
        paths[key].parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / name, paths[key])
    return tmp_path


def test_main_prints_the_three_figures(tmp_path, capsys):
    work = work_folder(tmp_path, slack="corner_slack_negative.rpt", route="route_violations.json")
    assert flow_report.main([str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = -0.3170" in lines
    assert "hold_slack_ns = -0.0210" in lines
    assert "route_violations = 3" in lines


@pytest.mark.parametrize("missing", ["slack", "route", "sdc"])
def test_main_fails_on_a_missing_report(tmp_path, missing):
    work = work_folder(tmp_path, **{missing: None})
    assert flow_report.main([str(work)]) != 0


def test_main_fails_on_a_garbled_report(tmp_path):
    work = work_folder(tmp_path, slack="corner_slack_garbled.rpt")
    assert flow_report.main([str(work)]) != 0
