"""Setup and hold of the macro's inputs and its clock to Q, with the table over the corners."""
import math
import os
import sys
import tomllib

import numpy as np

from measure.waves import crossings, read_waves, sample

GROUPS = {
    "ce": ("ce",),
    "we": ("we",),
    "a": tuple(f"a{bit}" for bit in range(5)),
    "d": tuple(f"d{bit}" for bit in range(8)),
}
TESTS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
HEADER = ["test", "input", "low_s", "high_s", "failed_low", "passed_high", "figure_s"]
# a search that ends wider than this did not run its steps
WIDEST_BRACKET = 20e-12

# the clock to Q bench reads address 0 (0xff in the stored checkerboard) at the second rising
# edge and then addresses 1 and 0 in turn; the first read is left out because Q starts unknown
FIRST_READ = 2
READS = 5
WORDS = (0x00, 0xFF)
WAVE_NAMES = ["clk"] + [f"q{bit}" for bit in range(8)] + ["vdd"]
# Q is checked this long before the next rising edge
SAMPLE_AHEAD = 0.5e-9

CORNERS = ("typ", "slow", "fast", "sf", "fs")
LATCH_FILE = "timing_latch.txt"
READ_FILE = "timing_read_waves.txt"


def read_trials(path):
    """The search results of the latch bench, one row a test and input, each checked."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != HEADER:
        raise ValueError(f"{path}: no result header (the search stopped or never ran)")
    if len(lines) < 2 or len(lines[-1]) != 2 or lines[-1][0] != "faults":
        raise ValueError(f"{path}: no faults line at the end")
    if float(lines[-1][1]) != 0:
        raise ValueError(f"{path}: {lines[-1][1]} measurements failed in the search")
    trials = {}
    for fields in lines[1:-1]:
        if len(fields) != len(HEADER):
            raise ValueError(f"{path}: not a result row: {' '.join(fields)}")
        test, name = fields[0], fields[1]
        if test not in TESTS or not any(name in members for members in GROUPS.values()):
            raise ValueError(f"{path}: unknown test or input: {test} {name}")
        if (test, name) in trials:
            raise ValueError(f"{path}: {test} {name} twice")
        low, high, failed_low, passed_high, figure = (float(field) for field in fields[2:])
        if not all(math.isfinite(value) for value in (low, high, figure)):
            raise ValueError(f"{path}: {test} {name}: not a finite number")
        if failed_low != 1:
            raise ValueError(f"{path}: {test} {name} passed at the lowest offset tried")
        if passed_high != 1:
            raise ValueError(f"{path}: {test} {name} failed at its passing end")
        if not 0 < high - low <= WIDEST_BRACKET:
            raise ValueError(f"{path}: {test} {name}: bracket {low:g} to {high:g} s")
        trials[(test, name)] = figure
    missing = [f"{test} {name}" for test in TESTS for members in GROUPS.values()
               for name in members if (test, name) not in trials]
    if missing:
        raise ValueError(f"{path}: no result for {', '.join(missing)}")
    return trials


def latch_figures(trials):
    """Worst setup and hold of each input group, over rising and falling inputs, in ns."""
    figures = {}
    for group, members in GROUPS.items():
        for kind in ("setup", "hold"):
            worst = max(trials[(f"{kind}_{edge}", name)]
                        for edge in ("rise", "fall") for name in members)
            figures[f"{kind}_{group}_ns"] = worst * 1e9
    return figures


def clock_to_q(time, waves):
    """Fastest and slowest Q edge after a read's CLK rise, both at half supply, in ns."""
    supply = float(np.median(waves["vdd"]))
    half = 0.5 * supply
    edges = crossings(time, waves["clk"], half)
    if edges.size < FIRST_READ + READS + 1:
        raise ValueError(f"{edges.size} clock edges, {FIRST_READ + READS + 1} needed")
    delays = []
    for read in range(READS):
        start = edges[FIRST_READ + read]
        stop = edges[FIRST_READ + read + 1]
        word = WORDS[read % 2]
        for bit in range(8):
            values = waves[f"q{bit}"]
            high = bool((word >> bit) & 1)
            if (sample(time, values, [stop - SAMPLE_AHEAD])[0] > half) != high:
                raise ValueError(f"read {read} at {start:.4g} s: q{bit} is not {int(high)}")
            inside = (time >= start) & (time <= stop)
            if not inside.any():
                raise ValueError(f"no samples in read {read}")
            window = np.nonzero(inside)[0]
            window = np.arange(max(window[0] - 1, 0), window[-1] + 1)
            found = np.concatenate([
                crossings(time[window], values[window], half, rising=True),
                crossings(time[window], values[window], half, rising=False),
            ])
            found = found[(found > start) & (found < stop)]
            if found.size == 0:
                raise ValueError(f"read {read} at {start:.4g} s: q{bit} did not change")
            delays.append(found.min() - start)
            delays.append(found.max() - start)
    return {"clock_to_q_min_ns": min(delays) * 1e9, "clock_to_q_max_ns": max(delays) * 1e9}


def read_clock_to_q(folder):
    time, waves = read_waves(os.path.join(folder, READ_FILE), WAVE_NAMES)
    return clock_to_q(time, waves)


def corner_points(limits):
    with open(limits, "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    missing = [name for name in CORNERS if name not in corners]
    if missing:
        raise ValueError(f"{limits}: no corner {', '.join(missing)}")
    return corners


def table(runs, limits):
    """The markdown table, one line a corner, from a signoff sim folder of both benches."""
    corners = corner_points(limits)
    columns = ["setup_ce_ns", "hold_ce_ns", "setup_we_ns", "hold_we_ns", "setup_a_ns",
               "hold_a_ns", "setup_d_ns", "hold_d_ns", "clock_to_q_min_ns", "clock_to_q_max_ns"]
    lines = [
        f"Setup and hold from the macro pins (50%) to CLK rise (50%), and CLK to Q (50%) into "
        f"the harness's load, in ns; nominal models, runs in {runs}.",
        "",
        "| corner | process | VDD (V) | temp (C) | CE setup | CE hold | WE setup | WE hold "
        "| A setup | A hold | D setup | D hold | CLK to Q min | CLK to Q max |",
        "|" + "---|" * 14,
    ]
    for name in CORNERS:
        figures = latch_figures(read_trials(
            os.path.join(runs, "spec", "timing_latch", name, LATCH_FILE)))
        figures.update(read_clock_to_q(os.path.join(runs, "spec", "timing_read", name)))
        corner = corners[name]
        cells = [name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}"]
        cells += [f"{figures[column]:.3f}" for column in columns]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 2 or argv[1] not in ("latch", "read", "table"):
        raise SystemExit("usage: timing.py latch|read [FOLDER] | table RUNS LIMITS OUTPUT")
    if argv[1] == "table":
        if len(argv) != 5:
            raise SystemExit("usage: timing.py table RUNS LIMITS OUTPUT")
        text = table(argv[2], argv[3])
        with open(argv[4], "w") as handle:
            handle.write(text)
        return
    folder = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", ".")
    if argv[1] == "latch":
        figures = latch_figures(read_trials(os.path.join(folder, LATCH_FILE)))
    else:
        figures = read_clock_to_q(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv)
