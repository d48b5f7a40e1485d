import importlib.util

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure.macro import stream_bits

spec = importlib.util.spec_from_file_location("show_response", ROOT / "scripts" / "show_response.py")
show_response = importlib.util.module_from_spec(spec)
spec.loader.exec_module(show_response)

# the case's cells when the race is decided: ones at (0, 0), (0, 3), (7, 9) and (15, 14), and
# (10, 6) split by 0.2 V only; at RDY (10, 6) and (4, 4) are ones, and at the end (10, 6) alone
KEY_AT_RACE = "01 02 " + "00 " * 13 + "10 " + "00 " * 4 + "xx " + "00 " * 9 + "80 00"


def test_split_under_half_the_supply_is_unresolved():
    states = np.array([[0.59, 0.61, -0.61, -0.59]])
    assert show_response.node_bits(states, 1.2).tolist() == [[-1, 1, 0, -1]]
    assert show_response.node_bits(states, 1.0).tolist() == [[1, 1, 0, 0]]


def test_cell_to_word_and_bit():
    bits = np.zeros((16, 16), dtype=int)
    bits[1, 5] = 1
    bits[15, 14] = 1
    words = show_response.node_words(bits)
    assert words[3] == 1 << 2
    assert words[30] == 1 << 7
    assert sum(words) == 4 + 128


def test_unresolved_cell_leaves_its_word_unknown():
    bits = np.zeros((16, 16), dtype=int)
    bits[10, 6] = -1
    words = show_response.node_words(bits)
    assert words[20] is None
    assert words.count(None) == 1


def test_words_follow_the_stream_order():
    bits = np.random.default_rng(7).integers(0, 2, (16, 16))
    assert np.array_equal(stream_bits(show_response.node_words(bits)), bits)


def test_differing_cells_count_flips_and_unresolved_later_cells():
    shown = np.zeros((4, 4), dtype=int)
    later = shown.copy()
    later[0, 1] = 1
    later[2, 3] = -1
    assert show_response.differing_cells(shown, later) == 2
    assert show_response.differing_cells(later, shown) == 2
    assert show_response.differing_cells(later, later) == 1
    assert show_response.differing_cells(shown, shown) == 0


def test_response_from_the_cell_nodes(capsys):
    show_response.main([str(CASES / "demo_run"), "1.2", "--cells", "cells_race.txt"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("power-up response from the cell nodes in cells_race.txt")
    assert lines[1] == "1001" + "0" * 12
    assert lines[8] == "0" * 9 + "1" + "0" * 6
    assert lines[11] == "0" * 6 + "x" + "0" * 9
    assert lines[16] == "0" * 14 + "10"
    assert lines[17] == "key from the cell nodes (words 0 to 31): " + KEY_AT_RACE
    assert lines[18] == "ones: 4 of 256, unresolved cells: 1"


def test_stream_and_its_check_against_rdy(capsys):
    show_response.main([str(CASES / "demo_run"), "1.2", "--check-rdy"])
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "power-up response (row 0 first, column 0 on the left)"
    assert lines[11] == "0" * 6 + "1" + "0" * 9
    assert lines[17] == "key (words 0 to 31): " + KEY_AT_RACE.replace("xx", "08")
    assert lines[18].startswith("stream_errors = 0 ")
    # (4, 4) was a one at RDY and streams as a zero
    assert lines[19].endswith(": 1")


def test_follow_shows_the_race_then_counts_the_cells_at_rdy(capsys):
    folder = CASES / "demo_run"
    assert show_response.follow(folder, 1.2, folder / "run.log") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "demo: array off and cleared, t = 100 ns of about 1400 ns"
    assert lines[1] == "demo: PWR_EN rose at t = 411 ns, power-up race"
    assert lines[3].startswith("demo: race decided at t = 490 ns")
    assert lines[4].startswith("power-up response from the cell nodes in cells_race.txt")
    assert lines[22] == "ones: 4 of 256, unresolved cells: 1"
    assert lines[23].startswith("demo: RDY at t = 574 ns")
    assert lines[24] == "cells in cells_rdy.txt that differ from the response shown or are unresolved: 2"
    # the last line has no newline yet, and is read once the run has ended
    assert lines[-1] == "demo: DONE at t = 1391 ns, the stream has ended"
    assert not any(line.startswith(("doAnalyses", "harness", "10 :")) for line in lines)


def test_follow_shows_the_cells_at_rdy_without_a_decided_race(capsys):
    folder = CASES / "demo_run_rdy_only"
    assert show_response.follow(folder, 1.2, folder / "run.log") == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[3].startswith("demo: RDY at t = 574 ns")
    assert lines[4].startswith("power-up response from the cell nodes in cells_rdy.txt")
    assert lines[9] == "0000100000000000"
    assert lines[22] == "ones: 6 of 256, unresolved cells: 0"


def test_follow_fails_without_a_response(capsys):
    folder = CASES / "demo_run_no_response"
    assert show_response.follow(folder, 1.2, folder / "run.log") == 1
    assert "power-up response" not in capsys.readouterr().out


def test_follow_fails_on_a_missing_run_log(tmp_path):
    (tmp_path / "end").touch()
    assert show_response.follow(tmp_path, 1.2, tmp_path / "end") == 1


def test_missing_or_garbled_cell_states_fail():
    for name, error in (("demo_run_missing", FileNotFoundError), ("demo_run_garbled", ValueError)):
        folder = CASES / name
        with pytest.raises(error):
            show_response.follow(folder, 1.2, folder / "run.log")
        with pytest.raises(error):
            show_response.main([str(folder), "1.2", "--cells", "cells_race.txt"])
    with pytest.raises(FileNotFoundError):
        show_response.main([str(CASES / "demo_run_rdy_only"), "1.2", "--check-rdy"])
