import pytest

from conftest import CASES
from measure.guard import BOUNDS, figures, main, violations


def test_held_case_passes():
    assert violations(figures(CASES / "guard_held.log"), BOUNDS["guard_clock_stopped"]) == []


def test_open_case_fails_and_names_the_figure():
    bad = violations(figures(CASES / "guard_open.log"), BOUNDS["guard_clock_stopped"])
    assert len(bad) == 1 and bad[0].startswith("wl_race_v = 1.22")


def test_bound_is_strict_and_each_figure_is_judged():
    bounds = {"a_v": 0.1, "b_v": 0.1}
    assert violations({"a_v": 0.05, "b_v": 0.1}, bounds) == ["b_v = 0.1 (under 0.1 needed)"]
    assert violations({"a_v": 0.1, "b_v": 0.05}, bounds) == ["a_v = 0.1 (under 0.1 needed)"]


def test_missing_figure_fails():
    assert violations({}, BOUNDS["guard_power_down"]) == [
        "wen_hold_v_mid missing", "wlen_hold_v_mid missing", "wlen_hold_v_low missing"]


def test_garbled_repeated_or_absent_log_fails(tmp_path):
    with pytest.raises(ValueError):
        figures(CASES / "guard_twice.log")
    with pytest.raises(ValueError):
        figures(CASES / "guard_garbled.log")
    with pytest.raises(FileNotFoundError):
        figures(tmp_path / "run.log")


def test_main_returns_failure_for_an_open_run(tmp_path):
    run = tmp_path / "guard_clock_stopped" / "typ_sample_1"
    run.mkdir(parents=True)
    (run / "run.log").write_text((CASES / "guard_open.log").read_text())
    assert main(["guard", str(run)]) == 1
    (run / "run.log").write_text((CASES / "guard_held.log").read_text())
    assert main(["guard", str(run)]) == 0
