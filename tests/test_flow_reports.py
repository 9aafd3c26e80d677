import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "flow"))
import flow_reports  # noqa: E402

CASES = Path(__file__).parent / "cases"


def slack_reports(*names):
    return {name: (CASES / name).read_text() for name in names}


def run_folder(root, route="flow_route_metrics.json", slow="flow_slack_slow.rpt", fast="flow_slack_fast.rpt"):
    logs = root / "logs" / flow_reports.RESULT_PATH
    logs.mkdir(parents=True)
    for source, target in ((route, logs / "5_2_route.json"), (slow, root / "slack_slow.rpt"), (fast, root / "slack_fast.rpt")):
        if source:
            shutil.copy(CASES / source, target)
    return root


# worst over corners
def test_worst_setup_and_hold_come_from_different_corners():
    setup, hold = flow_reports.worst_slack(slack_reports("flow_slack_slow.rpt", "flow_slack_fast.rpt"))
    assert setup == pytest.approx(8.6553)
    assert hold == pytest.approx(0.1159)


def test_worst_slack_does_not_depend_on_order():
    forward = flow_reports.worst_slack(slack_reports("flow_slack_slow.rpt", "flow_slack_fast.rpt"))
    backward = flow_reports.worst_slack(slack_reports("flow_slack_fast.rpt", "flow_slack_slow.rpt"))
    assert forward == backward


def test_negative_slack_is_kept():
    setup, hold = flow_reports.corner_slack("worst slack max -0.0125\nworst slack min -1.5\n")
    assert (setup, hold) == (-0.0125, -1.5)


# broken slack reports
def test_truncated_slack_report_fails():
    with pytest.raises(flow_reports.ReportError, match="no worst min slack"):
        flow_reports.worst_slack(slack_reports("flow_slack_slow.rpt", "flow_slack_truncated.rpt"))


def test_unconstrained_slack_report_fails():
    with pytest.raises(flow_reports.ReportError, match="no path was timed"):
        flow_reports.corner_slack((CASES / "flow_slack_unconstrained.rpt").read_text())


def test_no_slack_reports_fail():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slack({})


# route violations
def test_route_violations_are_the_final_count():
    assert flow_reports.route_violations((CASES / "flow_route_metrics.json").read_text()) == 2


def test_truncated_route_metrics_fail():
    with pytest.raises(flow_reports.ReportError, match="not valid JSON"):
        flow_reports.route_violations((CASES / "flow_route_truncated.json").read_text())


def test_route_metrics_without_count_fail():
    with pytest.raises(flow_reports.ReportError, match="no count"):
        flow_reports.route_violations('{"detailedroute__route__drc_errors__iter:0": 3}')


# whole run folder
def test_run_folder_prints_three_figures(tmp_path, capsys):
    work = run_folder(tmp_path)
    assert flow_reports.main(["flow_reports.py", str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2",
        "setup_slack_ns = 8.6553",
        "hold_slack_ns = 0.1159",
    ]


@pytest.mark.parametrize("missing", ["route", "slow", "fast"])
def test_missing_report_fails_and_prints_nothing(tmp_path, capsys, missing):
    work = run_folder(tmp_path, **{missing: None})
    assert flow_reports.main(["flow_reports.py", str(work)]) != 0
    assert capsys.readouterr().out == ""


def test_truncated_report_in_run_folder_fails(tmp_path, capsys):
    work = run_folder(tmp_path, fast="flow_slack_truncated.rpt")
    assert flow_reports.main(["flow_reports.py", str(work)]) != 0
    assert capsys.readouterr().out == ""
