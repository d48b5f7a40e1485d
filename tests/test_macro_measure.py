import numpy as np
import pytest

from conftest import CASES
from measure.macro import (cell_states, checkerboard, pass_states, read_errors, read_hex_lines, rdy_edges, stream_bits,
                           stream_errors, worst_split, write_errors)


def test_read_errors_count_wrong_bits():
    assert read_errors(CASES / "reads_two_wrong.txt") == 2


def test_unknown_read_counts_every_bit():
    # the case also holds the two wrong bits of reads_two_wrong.txt
    assert read_errors(CASES / "reads_unknown.txt") == 10


def test_short_or_garbled_reads_fail():
    with pytest.raises(ValueError):
        read_errors(CASES / "reads_short.txt")
    with pytest.raises(ValueError):
        read_errors(CASES / "reads_garbled.txt")


def test_stream_maps_address_and_bit_to_cell():
    words = [0] * 32
    words[3] = 1 << 2
    grid = stream_bits(words)
    assert grid[1, 5] == 1
    assert grid.sum() == 1


def test_stream_matches_its_cells():
    last = pass_states(CASES / "cells_passes.txt")[2]
    words = read_hex_lines(CASES / "stream_checker.txt", 32)
    assert stream_errors(words, last, 1.2) == 0


def test_stream_flags_flipped_and_unresolved_cells():
    last = pass_states(CASES / "cells_passes.txt")[2]
    words = read_hex_lines(CASES / "stream_checker.txt", 32)
    last[0, 0] = -last[0, 0]
    last[4, 9] = 0.2
    assert stream_errors(words, last, 1.2) == 2


def test_checkerboard_differs_from_its_four_neighbours():
    grid = checkerboard(False)
    assert grid[0, 0] == 0 and grid[0, 1] == 1 and grid[1, 0] == 1 and grid[1, 1] == 0
    assert np.all(grid[:, 1:] != grid[:, :-1]) and np.all(grid[1:, :] != grid[:-1, :])
    assert np.all(checkerboard(True) == 1 - grid)


def test_write_passes_match_their_patterns():
    first, second, _ = pass_states(CASES / "cells_passes.txt")
    assert write_errors(first, False, 1.2) == 0
    assert write_errors(second, True, 1.2) == 0
    # each pass set against the other pattern is wrong in every cell
    assert write_errors(first, True, 1.2) == 256
    assert write_errors(second, False, 1.2) == 256


def test_write_to_wrong_row_and_weak_cell_count():
    first, _, _ = pass_states(CASES / "cells_passes.txt")
    first[3, :] = first[2, :]
    first[9, 9] = 0.4 * first[9, 9]
    assert write_errors(first, False, 1.2) == 17


def test_bad_cells_or_stream_fail():
    with pytest.raises(ValueError):
        cell_states(CASES / "cells_missing.txt")
    with pytest.raises(ValueError):
        pass_states(CASES / "cells_passes_missing.txt")
    with pytest.raises(ValueError):
        pass_states(CASES / "cells_passes_short_row.txt")
    with pytest.raises(ValueError):
        read_hex_lines(CASES / "stream_garbled.txt", 32)
    with pytest.raises(ValueError):
        read_hex_lines(CASES / "stream_checker.txt", 31)


def pulses(time, starts, width):
    return np.where(np.any([(time >= s) & (time < s + width) for s in starts], axis=0), 1.2, 0.0)


def test_rdy_edges_worst_window_in_both_orders():
    time = np.linspace(0, 1000, 100001)
    power = pulses(time, [100, 600], 300)
    single = pulses(time, [200, 700], 100)
    double = pulses(time, [200, 250, 700], 30)
    assert rdy_edges(time, single, power, 1.2) == (1, 2)
    assert rdy_edges(time, double, power, 1.2) == (2, 2)
    late_double = pulses(time, [200, 700, 750], 30)
    assert rdy_edges(time, late_double, power, 1.2) == (2, 2)
    none_first = pulses(time, [700], 30)
    assert rdy_edges(time, none_first, power, 1.2) == (0, 2)


def test_worst_split_in_both_orders():
    time = np.linspace(0, 100, 10001)
    enable = pulses(time, [20, 60], 10)
    falling = np.where(time < 50, 0.2, 0.1)
    rising = np.where(time < 50, 0.1, 0.2)
    assert worst_split(time, falling, enable, 1.2)[0] == pytest.approx(0.1)
    assert worst_split(time, rising, enable, 1.2)[0] == pytest.approx(0.1)
    assert worst_split(time, rising, enable, 1.2)[1] == 2


def test_no_sense_enable_fails():
    time = np.linspace(0, 100, 101)
    with pytest.raises(ValueError):
        worst_split(time, time, np.zeros_like(time), 1.2)
