import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "flow" / "logic_flow.py"
spec = importlib.util.spec_from_file_location("logic_flow", SCRIPT)
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "logic_flow"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_after_the_last_iteration():
    assert logic_flow.route_violations(case("route.log")) == 2


def test_route_violations_missing():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.route_violations("[INFO DRT-0195] Start 1st optimization iteration.\n")


def test_route_report_entries():
    assert logic_flow.route_report_entries(case("route_drc.rpt")) == 2
    assert logic_flow.route_report_entries("") == 0


def test_antenna_violations_from_the_last_check():
    assert logic_flow.antenna_violations(case("route.log")) == 1


def test_antenna_violations_missing():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.antenna_violations("[INFO DRT-0199]   Number of violations = 0.\n")


def test_drc_items():
    assert logic_flow.drc_violations(case("drc_two.lyrdb")) == 2
    assert logic_flow.drc_violations(case("drc_clean.lyrdb")) == 0


@pytest.mark.parametrize("text", [case("drc_truncated.lyrdb"), "", "<report-database/>"])
def test_drc_garbled(text):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.drc_violations(text)


@pytest.mark.parametrize("name", ["slack_groups.rpt", "slack_groups_swapped.rpt"])
def test_worst_slack_over_groups(name):
    assert logic_flow.worst_slack(case(name), "slow") == pytest.approx(3.4109)


def test_worst_slack_negative():
    assert logic_flow.worst_slack(case("slack_violated.rpt"), "fast") == pytest.approx(-0.052)


@pytest.mark.parametrize("name, corner", [
    ("slack_groups.rpt", "fast"),
    ("slack_mixed_corners.rpt", "slow"),
    ("slack_no_paths.rpt", "slow"),
])
def test_worst_slack_refused(name, corner):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.worst_slack(case(name), corner)


def test_missing_report(tmp_path):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read(tmp_path / "6_slack_slow_setup.rpt")


def test_flow_home_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.flow_home()
