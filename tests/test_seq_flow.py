import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases" / "seq" / "flow"
SCRIPT = Path(__file__).parent.parent / "scripts" / "seq_flow_report.py"

spec = importlib.util.spec_from_file_location("seq_flow_report", SCRIPT)
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def figures(route="5_2_route.json", finish="6_report.json", slack="6_corner_slack.rpt"):
    return report.figures(CASES / route, CASES / finish, CASES / slack)


def test_known_answer():
    # 1 DRC error, 2 antenna nets, 3 slew violations
    violations, slow, fast = figures()
    assert violations == 6
    assert slow == pytest.approx(-0.1)
    assert fast == pytest.approx(0.2)


def test_worst_of_setup_and_hold_both_orders():
    # slow: setup -0.1, hold 0.3; fast: setup 1.2, hold 0.2
    _, slow, fast = figures()
    assert (slow, fast) == pytest.approx((-0.1, 0.2))
    # swapped: slow setup 0.3, hold -0.1; fast setup 0.2, hold 1.2
    _, slow, fast = figures(finish="6_report_swapped.json", slack="6_corner_slack_swapped.rpt")
    assert (slow, fast) == pytest.approx((-0.1, 0.2))


def test_disagreeing_final_report_fails():
    with pytest.raises(report.ReportError, match="differs"):
        figures(slack="6_corner_slack_swapped.rpt")


@pytest.mark.parametrize("slack", ["6_corner_slack_garbled.rpt", "6_corner_slack_no_fast.rpt",
                                   "missing.rpt"])
def test_bad_slack_report_fails(slack):
    with pytest.raises(report.ReportError):
        figures(slack=slack)


@pytest.mark.parametrize("finish", ["6_report_garbled.json", "missing.json"])
def test_bad_metrics_fail(finish):
    with pytest.raises(report.ReportError):
        figures(finish=finish)


def test_missing_count_fails(tmp_path):
    route = tmp_path / "5_2_route.json"
    route.write_text('{"detailedroute__route__drc_errors": 0}')
    with pytest.raises(report.ReportError, match="antenna"):
        report.figures(route, CASES / "6_report.json", CASES / "6_corner_slack.rpt")


def test_main_prints_nothing_on_error(tmp_path, capsys):
    assert report.main(["seq_flow_report.py", str(tmp_path), "vco_seq"]) == 1
    assert capsys.readouterr().out == ""
