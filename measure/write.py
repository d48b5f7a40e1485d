"""Write time of the write bench's column, from its wordline and storage node waveforms."""
import os
import sys

import numpy as np

from measure.waves import crossings, read_waves, sample

# the write bench's stimulus: row r is written in the window START + r * PERIOD
ROWS = 16
START = 4e-9
PERIOD = 4e-9
NEVER_NS = 10.0


def row_names(rows):
    return [f"{kind}{row}" for row in range(rows) for kind in ("wl", "q", "qb")]


def read_rows(path, rows):
    time, waves = read_waves(path, row_names(rows))
    for name, values in waves.items():
        if not np.all(np.isfinite(values)):
            raise ValueError(f"{path}: {name} is not finite")
    return time, waves


def write_row(time, wordline, q, qb, row, supply):
    """Write time of one row in seconds (None if the cell never completes) and QB at wordline fall."""
    begin = START + row * PERIOD
    end = begin + PERIOD
    if time[0] > begin or time[-1] < end:
        raise ValueError(f"the waveforms do not cover the window of row {row}")

    # the start-up glitch of a wordline is skipped by taking its rise inside the row's own window
    if sample(time, wordline, [begin])[0] > 0.1 * supply:
        raise ValueError(f"wordline {row} is not low at the start of its window")
    rises = crossings(time, wordline, 0.5 * supply)
    rises = rises[(rises >= begin) & (rises < end)]
    if rises.size == 0:
        return None, float(sample(time, qb, [end])[0])
    start = rises[0]

    falls = crossings(time, wordline, 0.5 * supply, rising=False)
    falls = falls[falls > start]
    qb_end = float(sample(time, qb, [falls[0] if falls.size else time[-1]])[0])

    if sample(time, q, [start])[0] >= 0.9 * supply or sample(time, qb, [start])[0] <= 0.1 * supply:
        raise ValueError(f"cell {row} already holds a one when its wordline rises")
    q_up = crossings(time, q, 0.9 * supply)
    qb_down = crossings(time, qb, 0.1 * supply, rising=False)
    q_up = q_up[q_up > start]
    qb_down = qb_down[qb_down > start]
    if q_up.size == 0 or qb_down.size == 0:
        return None, qb_end
    return float(max(q_up[0], qb_down[0]) - start), qb_end


def measure(time, waves, supply, rows):
    worst = 0.0
    slowest = -1
    qb_end = 0.0
    for row in range(rows):
        done, qb = write_row(time, waves[f"wl{row}"], waves[f"q{row}"], waves[f"qb{row}"], row, supply)
        done_ns = NEVER_NS if done is None else min(done * 1e9, NEVER_NS)
        if done_ns > worst:
            worst = done_ns
            slowest = row
            qb_end = qb
    return {"t_write_ns": worst, "slowest_row": slowest, "qb_end_v": qb_end}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"]) if len(argv) < 3 else float(argv[2])
    time, waves = read_rows(os.path.join(folder, "write_waves.txt"), ROWS)
    figures = measure(time, waves, supply, ROWS)
    print(f"t_write_ns = {figures['t_write_ns']:.4f}")
    print(f"slowest_row = {figures['slowest_row']}")
    print(f"qb_end_v = {figures['qb_end_v']:.4f}")


if __name__ == "__main__":
    main(sys.argv)
