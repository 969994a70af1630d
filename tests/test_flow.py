import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from bioisolink import flow

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


def paths_of(report):
    """The path blocks of a report_checks output, each starting at its Startpoint line."""
    return ["Startpoint:" + block for block in re.split(r"^Startpoint:", report.read_text(), flags=re.M)[1:]]


def make_run(folder, slow="flow_slack_slow.rpt", fast="flow_slack_fast.rpt", route="flow_route.json"):
    logs = folder / "logs" / flow.DESIGN
    reports = folder / "reports" / flow.DESIGN
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for case, target in ((route, logs / "5_2_route.json"), (slow, reports / "6_slack_slow.rpt"),
                         (fast, reports / "6_slack_fast.rpt")):
        if case is not None:
            shutil.copy(CASES / case, target)
    return folder


# known answers

def test_violations_add_route_and_antenna_counts():
    assert flow.read_violations(CASES / "flow_route.json") == 5


def test_slow_report():
    assert flow.read_slacks(CASES / "flow_slack_slow.rpt", "slow") == {"setup": 0.3601, "hold": 0.6354}


def test_fast_report():
    assert flow.read_slacks(CASES / "flow_slack_fast.rpt", "fast") == {"setup": 1.0409, "hold": 0.1586}


def test_violated_path_is_negative():
    assert flow.read_slacks(CASES / "flow_slack_violated.rpt", "slow")["setup"] == -0.25


def test_figures_of_a_run(tmp_path):
    assert flow.figures(make_run(tmp_path)) == {
        "violations": 5,
        "setup_slow_ns": 0.3601,
        "hold_slow_ns": 0.6354,
        "setup_fast_ns": 1.0409,
        "hold_fast_ns": 0.1586,
    }


def test_command_prints_the_figures(tmp_path):
    result = subprocess.run([sys.executable, "-m", "bioisolink.flow", str(make_run(tmp_path))], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "violations = 5",
        "setup_slow_ns = 0.3601",
        "hold_slow_ns = 0.6354",
        "setup_fast_ns = 1.0409",
        "hold_fast_ns = 0.1586",
    ]


# worst of several paths, in either order

@pytest.mark.parametrize("order", [1, -1])
def test_worst_path_in_either_order(tmp_path, order):
    report = tmp_path / "slack.rpt"
    report.write_text("\n".join(paths_of(CASES / "flow_slack_slow.rpt")[::order]))
    assert flow.read_slacks(report, "slow") == {"setup": 0.3601, "hold": 0.6354}


# reports that must fail

@pytest.mark.parametrize("case, message", [
    ("flow_slack_no_slack.rpt", "path 3 is incomplete"),
    ("flow_slack_no_paths.rpt", "reports no timing path"),
    ("absent.rpt", "cannot read"),
])
def test_bad_slack_report(case, message):
    with pytest.raises(flow.FlowReportError, match=message):
        flow.read_slacks(CASES / case, "slow")


def test_report_of_the_other_corner():
    with pytest.raises(flow.FlowReportError, match="timed at corner slow, not fast"):
        flow.read_slacks(CASES / "flow_slack_slow.rpt", "fast")


def test_report_without_hold_paths(tmp_path):
    report = tmp_path / "slack.rpt"
    report.write_text("\n".join(block for block in paths_of(CASES / "flow_slack_slow.rpt")
                                if "Path Type: max" in block))
    with pytest.raises(flow.FlowReportError, match="no hold path"):
        flow.read_slacks(report, "slow")


@pytest.mark.parametrize("case, message", [
    ("flow_route_no_antenna.json", "no count detailedroute__antenna__violating__nets"),
    ("flow_route_cut.json", "not valid JSON"),
    ("absent.json", "cannot read"),
])
def test_bad_route_metrics(case, message):
    with pytest.raises(flow.FlowReportError, match=message):
        flow.read_violations(CASES / case)


@pytest.mark.parametrize("missing", ["slow", "fast", "route"])
def test_command_fails_on_a_missing_report(tmp_path, missing):
    run = make_run(tmp_path, **{missing: None})
    result = subprocess.run([sys.executable, "-m", "bioisolink.flow", str(run)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "cannot read" in result.stderr
