import numpy as np
import pytest

from conftest import CASES
from measure.macro import cell_states, read_errors, read_hex_lines, rdy_edges, stream_bits, stream_errors, worst_split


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
    states = cell_states(CASES / "cells_checker.txt")
    words = read_hex_lines(CASES / "stream_checker.txt", 32)
    assert stream_errors(words, states, 1.2) == 0


def test_stream_flags_flipped_and_unresolved_cells():
    states = cell_states(CASES / "cells_checker.txt")
    words = read_hex_lines(CASES / "stream_checker.txt", 32)
    states[0, 0] = -states[0, 0]
    states[4, 9] = 0.2
    assert stream_errors(words, states, 1.2) == 2


def test_bad_cells_or_stream_fail():
    with pytest.raises(ValueError):
        cell_states(CASES / "cells_missing.txt")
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
