from pathlib import Path

import pytest

from scripts.plot_datasheet import flip_figures, worst_flips

CASES = Path(__file__).parent / "cases"


def test_flip_figures_by_corner_point_and_sample():
    figures = flip_figures(CASES / "plot_powerup")
    assert figures == {
        ("typ", (85.0, 1.08), 1): 3.516,
        ("typ", (85.0, 1.08), 2): 3.906,
        ("fs", (-40.0, 1.32), 1): 7.422,
    }


def test_worst_of_the_samples_in_either_order():
    first = {("typ", (85.0, 1.08), 1): 3.516, ("typ", (85.0, 1.08), 2): 3.906}
    second = {("typ", (85.0, 1.08), 2): 3.906, ("typ", (85.0, 1.08), 1): 3.516}
    assert worst_flips(first) == worst_flips(second) == {("typ", (85.0, 1.08)): 3.906}


def test_garbled_log_fails():
    with pytest.raises(ValueError, match="no flip_pct"):
        flip_figures(CASES / "plot_powerup_garbled")


def test_missing_log_fails():
    with pytest.raises(FileNotFoundError):
        flip_figures(CASES / "plot_powerup_missing")


def test_folder_without_runs_fails(tmp_path):
    with pytest.raises(ValueError, match="no powerup runs"):
        flip_figures(tmp_path)
