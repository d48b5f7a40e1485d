"""Errors of the macro bench: host reads, the cells after each write pass, and the key stream."""
import os
import sys

import numpy as np

from measure.table import read_columns
from measure.waves import crossings, read_waves, sample

WORDS = 32
BITS = 8


def read_hex_lines(path, count):
    """count lines of one hex word each; an unknown digit gives None for that word."""
    words = []
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if not text:
                continue
            words.append(parse_word(text))
    if len(words) != count:
        raise ValueError(f"{path}: {len(words)} words, {count} expected")
    return words


def parse_word(text):
    try:
        value = int(text, 16)
    except ValueError:
        if all(character in "0123456789abcdefxzABCDEFXZ" for character in text):
            return None
        raise ValueError(f"not a hex word: {text}")
    if not 0 <= value < 1 << BITS:
        raise ValueError(f"word out of range: {text}")
    return value


def read_errors(path, count=64):
    """Wrong bits over the host reads; an unknown word counts all its bits."""
    wrong = 0
    lines = 0
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise ValueError(f"{path}: expected address, expected and read word: {line.strip()}")
            expected = parse_word(fields[1])
            got = parse_word(fields[2])
            if expected is None:
                raise ValueError(f"{path}: unknown expected word: {line.strip()}")
            wrong += BITS if got is None else bin(expected ^ got).count("1")
            lines += 1
    if lines != count:
        raise ValueError(f"{path}: {lines} reads, {count} expected")
    return wrong


def cell_states(path):
    """16 x 16 signed node differences v(q) - v(qb)."""
    rows, columns, states = read_columns(path, 3)
    grid = np.full((16, 16), np.nan)
    for row, column, state in zip(rows, columns, states):
        grid[int(row), int(column)] = state
    if np.isnan(grid).any() or len(states) != 256:
        raise ValueError(f"{path}: 256 distinct cells expected")
    return grid


def pass_states(path):
    """Three grids of v(q) - v(qb): after the first and the second write pass, and at the end."""
    rows, columns, first, second, last = read_columns(path, 5)
    grids = [np.full((16, 16), np.nan) for _ in range(3)]
    for index, (row, column) in enumerate(zip(rows, columns)):
        for grid, states in zip(grids, (first, second, last)):
            grid[int(row), int(column)] = states[index]
    if len(rows) != 256 or any(np.isnan(grid).any() for grid in grids):
        raise ValueError(f"{path}: 256 distinct cells expected")
    return grids


def checkerboard(inverse):
    """Cell bits of the written pattern: words of ones where A1 xor A0 is 1, or the inverse."""
    row, column = np.indices((16, 16))
    return ((row & 1) ^ (column & 1) ^ int(inverse)).astype(int)


def write_errors(states, inverse, supply):
    """Cells that differ from the written pattern or are not split by half the supply."""
    resolved = np.abs(states) >= 0.5 * supply
    return int(np.sum(((states > 0).astype(int) != checkerboard(inverse)) | ~resolved))


def stream_bits(words):
    """Bit of each cell from a stream: word a holds row a >> 1, columns 2 b + (a & 1)."""
    grid = np.full((16, 16), -1)
    for address, word in enumerate(words):
        row, parity = address >> 1, address & 1
        for bit in range(BITS):
            grid[row, 2 * bit + parity] = -1 if word is None else (word >> bit) & 1
    return grid


def node_bits(states, supply):
    """Bit of each cell from its split; -1 where the split is under half the supply."""
    bits = (states > 0).astype(int)
    bits[np.abs(states) < 0.5 * supply] = -1
    return bits


def stream_errors(words, states, supply):
    """Streamed bits that differ from their cell or whose cell is not split by half the supply."""
    nodes = node_bits(states, supply)
    return int(np.sum((stream_bits(words) != nodes) | (nodes < 0)))


def worst_split(time, split, enable, supply):
    fires = crossings(time, enable, 0.5 * supply)
    if fires.size == 0:
        raise ValueError("the sense amplifiers never fired")
    return float(np.min(sample(time, split, fires))), int(fires.size)


def rdy_edges(time, ready, power, supply):
    """RDY rising edges in each window that starts at a PWR_EN rise; the worst count."""
    ups = crossings(time, power, 0.5 * supply)
    if ups.size == 0:
        raise ValueError("PWR_EN never rose")
    edges = crossings(time, ready, 0.5 * supply)
    bounds = list(ups) + [np.inf]
    counts = [int(np.sum((edges >= bounds[i]) & (edges < bounds[i + 1]))) for i in range(ups.size)]
    return max(counts, key=lambda count: abs(count - 1)), ups.size


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"]) if len(argv) < 3 else float(argv[2])
    path = lambda name: os.path.join(folder, name)

    wrong_reads = read_errors(path("reads.txt"))
    first, second, last = pass_states(path("cells.txt"))
    wrong_writes = write_errors(first, False, supply) + write_errors(second, True, supply)
    wrong_stream = stream_errors(read_hex_lines(path("stream.txt"), WORDS), last, supply)

    time, waves = read_waves(path("macro_waves.txt"), ["split", "sae", "rdy", "pwr_en"])
    split, fires = worst_split(time, waves["split"], waves["sae"], supply)
    edges, powerups = rdy_edges(time, waves["rdy"], waves["pwr_en"], supply)

    print(f"read_errors = {wrong_reads}")
    print(f"write_errors = {wrong_writes}")
    print(f"stream_errors = {wrong_stream}")
    print(f"errors = {wrong_reads + wrong_writes + wrong_stream}")
    print(f"split_mv = {split * 1000:.1f}")
    print(f"sense_events = {fires}")
    print(f"rdy_edges = {edges}")
    print(f"powerups = {powerups}")


if __name__ == "__main__":
    main(sys.argv)
