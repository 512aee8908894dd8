import shutil
from pathlib import Path

import pytest

from avelo import ctrl_flow

CASES = Path(__file__).parent / "cases"
CORNERS = ["slow", "fast"]


def run_folder(tmp_path, slack="ctrl_flow_slack.rpt", route="ctrl_flow_route.json"):
    """A flow run's report and log folders holding the given cases (None: the file is absent)."""
    reports, logs = tmp_path / "reports", tmp_path / "logs"
    reports.mkdir()
    logs.mkdir()
    if slack is not None:
        shutil.copy(CASES / slack, reports / ctrl_flow.SLACK_REPORT)
    if route is not None:
        shutil.copy(CASES / route, logs / ctrl_flow.ROUTE_METRICS)
    return reports, logs


def slack_report(tmp_path, text):
    path = tmp_path / "slack.rpt"
    path.write_text(text)
    return path


# A KNOWN RUN

def test_figures_of_a_known_run(tmp_path):
    found = ctrl_flow.figures(*run_folder(tmp_path), CORNERS)
    assert found["setup_slack_ns"] == pytest.approx(39.2101, abs=1e-9)
    assert found["hold_slack_ns"] == pytest.approx(0.1180, abs=1e-9)
    assert found["route_violations"] == 0


def test_violations_left_are_the_last_iterations(tmp_path):
    found = ctrl_flow.figures(*run_folder(tmp_path, route="ctrl_flow_route_left.json"), CORNERS)
    assert found["route_violations"] == 5


def test_main_prints_the_three_figures(tmp_path, capsys):
    assert ctrl_flow.main([*map(str, run_folder(tmp_path)), *CORNERS]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 39.2101", "hold_slack_ns = 0.118", "route_violations = 0"]


# THE WORSE CORNER

@pytest.mark.parametrize("lines", [
    ["slow setup 1.5", "slow hold -0.1", "fast setup -0.25", "fast hold 0.3"],
    ["fast hold 0.3", "fast setup -0.25", "slow hold -0.1", "slow setup 1.5"],
])
def test_worst_is_the_least_slack_in_either_order(tmp_path, lines):
    slacks = ctrl_flow.read_slacks(slack_report(tmp_path, "\n".join(lines) + "\n"), CORNERS)
    assert ctrl_flow.worst(slacks, "setup") == pytest.approx(-0.25)
    assert ctrl_flow.worst(slacks, "hold") == pytest.approx(-0.1)


@pytest.mark.parametrize("slow, fast", [(2.0, 0.5), (0.5, 2.0)])
def test_worse_of_two_corners_either_way(tmp_path, slow, fast):
    text = f"slow setup {slow}\nslow hold {fast}\nfast setup {fast}\nfast hold {slow}\n"
    slacks = ctrl_flow.read_slacks(slack_report(tmp_path, text), CORNERS)
    assert ctrl_flow.worst(slacks, "setup") == pytest.approx(0.5)
    assert ctrl_flow.worst(slacks, "hold") == pytest.approx(0.5)


# WHAT MUST FAIL

def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="cannot read"):
        ctrl_flow.figures(*run_folder(tmp_path, slack=None), CORNERS)


def test_missing_route_metrics_fail(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="cannot read"):
        ctrl_flow.figures(*run_folder(tmp_path, route=None), CORNERS)


def test_garbled_slack_report_fails(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="fast setup"):
        ctrl_flow.figures(*run_folder(tmp_path, slack="ctrl_flow_slack_garbled.rpt"), CORNERS)


def test_garbled_route_metrics_fail(tmp_path):
    with pytest.raises(ctrl_flow.FlowError, match="cannot read"):
        ctrl_flow.figures(*run_folder(tmp_path, route="ctrl_flow_route_garbled.json"), CORNERS)


@pytest.mark.parametrize("text, reason", [
    ("slow setup 1.0\nslow hold 0.2\n", "no setup slack at corner fast"),
    ("slow setup 1.0\nslow hold 0.2\nfast setup 1.0\n", "no hold slack at corner fast"),
    ("slow setup 1.0\nslow hold 0.2\nfast setup 1.0\nfast hold 0.2\nfast hold 0.3\n", "twice"),
    ("slow setup 1.0\nslow hold 0.2\nfast setup 1.0\nfast hold 0.2\ntyp setup 1.0\n", "not asked for"),
    ("slow setup 1.0\nslow hold 0.2\nfast setup nan\nfast hold 0.2\n", "is nan"),
    ("slow setup 1.0\nslow hold 0.2\nfast recovery 1.0\nfast hold 0.2\n", "not 'CORNER"),
    ("", "no setup slack at corner slow"),
])
def test_incomplete_slack_report_fails(tmp_path, text, reason):
    with pytest.raises(ctrl_flow.FlowError, match=reason):
        ctrl_flow.read_slacks(slack_report(tmp_path, text), CORNERS)


@pytest.mark.parametrize("text", [
    '{"detailedroute__route__drc_errors__iter:0": 3}',
    '{"detailedroute__route__drc_errors": -1}',
    '{"detailedroute__route__drc_errors": "0"}',
    '{"detailedroute__route__drc_errors": 1.5}',
    '[0]',
])
def test_route_metrics_without_a_count_fail(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(ctrl_flow.FlowError):
        ctrl_flow.read_route_violations(path)


def test_main_fails_with_no_figure_lines(tmp_path, capsys):
    reports, logs = run_folder(tmp_path, slack="ctrl_flow_slack_garbled.rpt")
    assert ctrl_flow.main([str(reports), str(logs), *CORNERS]) == 1
    assert capsys.readouterr().out == ""
