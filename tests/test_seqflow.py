import shutil

import pytest

from conftest import CASES
from measure.seqflow import STAGE, count, figures, main, metric, slacks, worst


def work_tree(root, report="seqflow_slack.rpt", route="seqflow_route.json",
              final="seqflow_final.json"):
    reports = root / "reports" / STAGE
    logs = root / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for case, target in ((report, reports / "seqflow.rpt"), (route, logs / "5_2_route.json"),
                         (final, logs / "6_report.json")):
        if case:
            shutil.copy(CASES / case, target)
    return root


def test_slack_of_each_corner_and_check():
    found = slacks(CASES / "seqflow_slack.rpt")
    assert found == {("slow", "setup"): 0.6997, ("slow", "hold"): 0.2938,
                     ("fast", "setup"): 1.4696, ("fast", "hold"): 0.1236}


def test_worst_corner_is_picked_in_either_order():
    found = slacks(CASES / "seqflow_slack.rpt")
    assert worst(found, "setup") == 0.6997
    assert worst(found, "hold") == 0.1236
    found = slacks(CASES / "seqflow_slack_reversed.rpt")
    assert worst(found, "setup") == -0.4382
    assert worst(found, "hold") == 0.0519


@pytest.mark.parametrize("case", ["seqflow_slack_no_fast_hold.rpt", "seqflow_slack_garbled.rpt",
                                  "seqflow_slack_twice.rpt", "seqflow_slack_unconstrained.rpt"])
def test_incomplete_or_garbled_slack_report_fails(case):
    with pytest.raises(ValueError):
        slacks(CASES / case)


def test_absent_or_empty_slack_report_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        slacks(tmp_path / "seqflow.rpt")
    (tmp_path / "seqflow.rpt").write_text("")
    with pytest.raises(ValueError):
        slacks(tmp_path / "seqflow.rpt")


def test_route_count_is_the_final_one():
    assert count(CASES / "seqflow_route.json", "detailedroute__route__drc_errors") == 3
    assert count(CASES / "seqflow_route.json", "detailedroute__antenna__violating__nets") == 1
    assert metric(CASES / "seqflow_final.json", "finish__design__core__area") == 10048.1


@pytest.mark.parametrize("case", ["seqflow_route_no_count.json", "seqflow_route_garbled.json",
                                  "seqflow_route_text_count.json", "seqflow_route_half_count.json"])
def test_missing_or_garbled_route_count_fails(case):
    with pytest.raises(ValueError):
        count(CASES / case, "detailedroute__route__drc_errors")


def test_figures_of_a_whole_run(tmp_path):
    lines = dict(figures(work_tree(tmp_path, report="seqflow_slack_reversed.rpt")))
    assert lines["setup_slack_ns"] == -0.4382
    assert lines["hold_slack_ns"] == 0.0519
    assert lines["setup_slack_fast_ns"] == -0.4382
    assert lines["hold_slack_slow_ns"] == 0.0519
    assert lines["route_violations"] == 3
    assert lines["antenna_nets"] == 1
    assert lines["cell_count"] == 312


def test_main_prints_figures(tmp_path, capsys):
    assert main(["seqflow", str(work_tree(tmp_path))]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[:2] == ["setup_slack_ns = 0.6997", "hold_slack_ns = 0.1236"]
    assert "route_violations = 3" in out
    assert "core_area_um2 = 10048.1000" in out


@pytest.mark.parametrize("missing", ["report", "route", "final"])
def test_main_fails_without_figures_on_a_missing_report(tmp_path, capsys, missing):
    assert main(["seqflow", str(work_tree(tmp_path, **{missing: None}))]) == 1
    assert capsys.readouterr().out == ""


def test_main_fails_on_a_garbled_route_count(tmp_path, capsys):
    assert main(["seqflow", str(work_tree(tmp_path, route="seqflow_route_garbled.json"))]) == 1
    assert capsys.readouterr().out == ""
