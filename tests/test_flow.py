"""Tests of the flow script's report reading."""

import pathlib
import shutil

import pytest

from measure import flow

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def case(name):
    """Return the text of one written case."""
    return (CASES / name).read_text()


def finished_flow(home):
    """Lay the cases out as a finished flow's folders, and return them."""
    where = flow.folders(home)
    for folder in where.values():
        folder.mkdir(parents=True)
    shutil.copy(CASES / "flow_report.log", where["logs"] / "6_report.log")
    shutil.copy(CASES / "flow_report.json", where["logs"] / "6_report.json")
    shutil.copy(CASES / "flow_route.json", where["logs"] / "5_2_route.json")
    shutil.copy(CASES / "flow_final.sdc", where["results"] / "6_1_fill.sdc")
    shutil.copy(CASES / "flow_drc.lyrdb", where["reports"] / "6_drc.lyrdb")
    return where


def test_slack_known_answer():
    assert flow.slacks(case("flow_report.json")) == (21.5462, 0.210246)


def test_untimed_slack_fails():
    with pytest.raises(ValueError, match="no path was timed"):
        flow.slacks(case("flow_report_untimed.json"))


def test_garbled_metrics_fail():
    with pytest.raises(ValueError, match="cannot be parsed"):
        flow.slacks(case("flow_report_garbled.json"))


def test_missing_slack_fails():
    with pytest.raises(ValueError, match="finish__timing__setup__ws"):
        flow.slacks(case("flow_route.json"))


def test_session_reads_corners_and_sdc():
    assert flow.session(case("flow_report.log")) == (["fast", "slow"], "6_1_fill.sdc")


def test_derate_known_answer():
    assert flow.derate(case("flow_final.sdc")) == (0.95, 1.05)


def test_missing_derate_fails():
    with pytest.raises(ValueError, match="does not derate"):
        flow.derate(case("flow_no_derate.sdc"))


def test_eased_cell_derate_fails():
    with pytest.raises(ValueError, match="weaker"):
        flow.derate(case("flow_eased_derate.sdc"))


def test_route_errors_known_answer():
    assert flow.route_errors(case("flow_route.json")) == 3


def test_missing_route_errors_fail():
    with pytest.raises(ValueError, match="drc_errors"):
        flow.route_errors(case("flow_route_missing.json"))


def test_drc_items_known_answer():
    assert flow.drc_errors(case("flow_drc.lyrdb")) == 2


def test_garbled_drc_report_fails():
    with pytest.raises(ValueError, match="cannot be parsed"):
        flow.drc_errors(case("flow_drc_garbled.lyrdb"))


def test_finished_flow_gives_figures(tmp_path):
    finished_flow(tmp_path)
    assert flow.figures(tmp_path) == {"setup_slack_ns": 21.5462, "hold_slack_ns": 0.210246,
                                      "route_violations": 5}


@pytest.mark.parametrize("folder, name", [
    ("logs", "6_report.log"), ("logs", "6_report.json"), ("logs", "5_2_route.json"),
    ("results", "6_1_fill.sdc"), ("reports", "6_drc.lyrdb")])
def test_missing_report_fails(tmp_path, folder, name):
    where = finished_flow(tmp_path)
    (where[folder] / name).unlink()
    with pytest.raises(ValueError, match="is missing"):
        flow.figures(tmp_path)


def test_one_corner_fails(tmp_path):
    where = finished_flow(tmp_path)
    shutil.copy(CASES / "flow_report_one_corner.log", where["logs"] / "6_report.log")
    with pytest.raises(ValueError, match="corners"):
        flow.figures(tmp_path)
