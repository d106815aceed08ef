"""The flow bench's report reader on copies of a clean run's reports."""
import shutil

import pytest

from measure import flow_report
from measure.flow_report import ReportError


@pytest.fixture
def reports(tmp_path, cases):
    folder = tmp_path / "reports"
    shutil.copytree(cases / "flow_reports", folder)
    return folder


def figures_of(folder):
    return dict(flow_report.figures(folder))


def test_clean_run(reports):
    figures = figures_of(reports)
    assert figures["violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(17.139)
    assert figures["hold_slack_ns"] == pytest.approx(0.21)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.6869)


def test_drc_and_antenna_violations_add_up(reports, cases):
    shutil.copy(cases / "flow_drc_violations.rpt", reports / "5_route_drc.rpt")
    shutil.copy(cases / "flow_antenna_violations.log", reports / "drt_antennas.log")
    figures = figures_of(reports)
    assert figures["drc_violations"] == 3
    assert figures["antenna_violations"] == 2
    assert figures["violations"] == 5


@pytest.mark.parametrize("name", ["5_route_drc.rpt", "drt_antennas.log", "6_corner_slack.rpt", "6_finish.rpt"])
def test_missing_report_fails(reports, name):
    (reports / name).unlink()
    with pytest.raises(ReportError, match="no such report"):
        figures_of(reports)


def test_unknown_drc_line_fails(reports):
    (reports / "5_route_drc.rpt").write_text("[ERROR DRT-0000] routing stopped\n")
    with pytest.raises(ReportError, match="not a DRC entry"):
        figures_of(reports)


def test_antenna_summary_must_match(reports):
    (reports / "drt_antennas.log").write_text("Net: clk\n  Pin: x/A\nNumber of nets violated: 2\n")
    with pytest.raises(ReportError, match="summary says 2"):
        figures_of(reports)


def test_missing_corner_fails(reports):
    (reports / "6_corner_slack.rpt").write_text("slow setup_slack_ns 17.1390 hold_slack_ns 0.6869\n")
    with pytest.raises(ReportError, match="no slack for fast"):
        figures_of(reports)


def test_untimed_corner_fails(reports):
    (reports / "6_corner_slack.rpt").write_text(
        "slow setup_slack_ns 17.1390 hold_slack_ns 0.6869\nfast setup_slack_ns 1e30 hold_slack_ns 0.2100\n")
    with pytest.raises(ReportError, match="no path timed"):
        figures_of(reports)


def test_finish_report_must_agree(reports):
    path = reports / "6_finish.rpt"
    path.write_text(path.read_text().replace("worst slack max 17.14", "worst slack max 12.00"))
    with pytest.raises(ReportError, match="worst setup slack"):
        figures_of(reports)


def test_command_prints_figures(reports, capsys):
    assert flow_report.main([str(reports)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 0" in lines
    assert "hold_slack_ns = 0.2100" in lines


def test_command_fails_on_a_bad_report(reports, capsys):
    (reports / "6_finish.rpt").unlink()
    assert flow_report.main([str(reports)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "error" in captured.err
