import numpy as np
import pytest

from conftest import CASES
from measure.macro import cell_states
from measure.powerup import compare


def test_flip_and_ones_known_answer():
    enroll = cell_states(CASES / "cells_checker.txt")
    point = enroll.copy()
    point[:4, :] = -point[:4, :]
    figures = compare(enroll, point, 1.2, 1.08)
    assert figures["flips"] == 64
    assert figures["flip_pct"] == pytest.approx(25.0)
    assert figures["ones_pct"] == pytest.approx(50.0)
    assert figures["unresolved"] == 0


def test_ones_follow_the_enrollment_not_the_point():
    enroll = np.full((16, 16), 1.2)
    point = np.full((16, 16), -1.08)
    figures = compare(enroll, point, 1.2, 1.08)
    assert figures["ones_pct"] == pytest.approx(100.0)
    assert figures["flip_pct"] == pytest.approx(100.0)
    swapped = compare(point, enroll, 1.08, 1.2)
    assert swapped["ones_pct"] == pytest.approx(0.0)


def test_unresolved_cells_are_counted_at_each_supply():
    enroll = np.full((16, 16), 1.2)
    point = np.full((16, 16), 1.08)
    point[0, 0] = 0.5
    assert compare(enroll, point, 1.2, 1.08)["unresolved"] == 1
    assert compare(enroll, point, 1.2, 0.9)["unresolved"] == 0


def test_differing_cells_between_two_runs(capsys):
    from measure.powerup import differing_cells, main
    first = cell_states(CASES / "cells_checker.txt")
    second = first.copy()
    second[2, 3] = -second[2, 3]
    second[7, 0] = -0.01 * second[7, 0]
    assert differing_cells(first, second) == 2
    assert differing_cells(second, first) == 2
    main(["powerup", "--differ", str(CASES / "cells_checker.txt"), str(CASES / "cells_checker.txt")])
    assert "differing_cells = 0" in capsys.readouterr().out
    with pytest.raises(ValueError):
        main(["powerup", "--differ", str(CASES / "cells_checker.txt"), str(CASES / "cells_missing.txt")])
