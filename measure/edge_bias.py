"""Power-up decision bias of the array's edge cells against an inner cell, on Magic's netlist.

Every cell gets a source in the gate lead of the pull-up that charges QB, so a tilt t raises that
gate by t. In subthreshold this is a threshold shift of t on one pull-up, which weakens QB's
charging and favours Q = 1. A cell's trip tilt is the tilt at which its power-up turns over, found
by bisection, and an edge cell's bias is its trip tilt minus the inner cell's.
"""
import math
import os
import re
import shutil
import sys
import time
from pathlib import Path

import numpy as np

from model.block import Simulator, SimulationError, joined_lines, read_pairs

ROWS = 16
COLUMNS = 16
INNER = (7, 7)

# three corners (r15c0 is r0c15 under the half turn) and the middles of a row edge and a column edge
EDGES = [(0, 15), (15, 0), (0, 0), (0, 7), (7, 15)]

DECK = Path(__file__).resolve().parent.parent / "benches" / "edge_bias.sp"
ARRAY = "xarray"

# threshold spread of the pull-up pair, sqrt 2 x 2.2 mV um / sqrt(0.15 um x 0.35 um)
SIGMA_MV = math.sqrt(2.0) * 2.2 / math.sqrt(0.15 * 0.35)

# the other cells decide as a drawn array would, from a fixed draw of pull-up tilts, and then from
# the same draw inverted, so that the neighbours' decisions cancel in the mean of the two
SEED = 1
BACKGROUNDS = ("balanced", "drawn", "inverse")

BRACKET_MV = 16.0
WIDEST_MV = 64.0
RESOLUTION_MV = 0.1

STEP_NS = 0.1
STOP_NS = 260.0
MAX_STEP_NS = 0.5

NODE = re.compile(r"xbit_(\d+)_(\d+)_qb?$")
GATE = re.compile(r"xbit_(\d+)_(\d+)_q$")


def name(cell):
    return f"r{cell[0]}c{cell[1]}"


def tilt_source(cell):
    return f"vtilt_{cell[0]}_{cell[1]}"


def tilted_netlist(text, rows=ROWS, columns=COLUMNS):
    """The netlist with a source vtilt_R_C between each cell's Q and the gate of its QB pull-up."""
    lines = joined_lines(text)
    cells = set()
    for line in lines:
        for word in line.split()[1:]:
            match = NODE.match(word.lower())
            if match:
                cells.add((int(match.group(1)), int(match.group(2))))
    expected = {(row, column) for row in range(rows) for column in range(columns)}
    if cells != expected:
        raise ValueError(f"netlist holds {len(cells)} cells with storage nodes, expected {len(expected)}")

    result = []
    tilted = {}
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == "gibkeysram_array":
            inside = True
        elif keyword.startswith(".ends"):
            inside = False
        result.append(line)
        if not inside or not keyword.startswith("x") or len(words) < 6 or words[5].lower() != "sg13_lv_pmos":
            continue
        drain, gate, source = (word.lower() for word in words[1:4])
        match = GATE.match(gate)
        if not match:
            continue
        cell = (int(match.group(1)), int(match.group(2)))
        prefix = f"xbit_{cell[0]}_{cell[1]}"
        if {drain, source} != {f"{prefix}_qb", "vdda"}:
            continue
        if cell in tilted:
            raise ValueError(f"cell {name(cell)} has two pull-ups of QB ({tilted[cell]} and {words[0]})")
        tilted[cell] = words[0]
        words[2] = f"{prefix}_tilt"
        result[-1] = " ".join(words)
        result.append(f"{tilt_source(cell)} {prefix}_tilt {prefix}_q dc 0")
    missing = sorted(expected - set(tilted))
    if missing:
        raise ValueError(f"no pull-up of QB found in {' '.join(name(cell) for cell in missing)}")
    return "\n".join(result) + "\n"


def background(kind, tested, seed=SEED, sigma=SIGMA_MV):
    """Tilts in mV of every untested cell: none, a fixed normal draw, or that draw inverted."""
    if kind not in BACKGROUNDS:
        raise ValueError(f"unknown background {kind}")
    draw = np.random.default_rng(seed).normal(0.0, sigma, (ROWS, COLUMNS))
    sign = {"balanced": 0.0, "drawn": 1.0, "inverse": -1.0}[kind]
    return {(row, column): sign * float(draw[row, column])
            for row in range(ROWS) for column in range(COLUMNS) if (row, column) not in tested}


def states(split, supply):
    """Power-up value of each cell, +1 for Q high, from Q - QB at the end of the run."""
    split = np.asarray(split, dtype=float)
    if not np.all(np.isfinite(split)) or not math.isfinite(supply) or supply <= 0:
        raise SimulationError("final split or supply is not a finite value")
    undecided = np.nonzero(np.abs(split) < 0.5 * supply)[0]
    if undecided.size:
        raise SimulationError(f"cells {' '.join(map(str, undecided))} split by less than half the supply")
    return np.sign(split).astype(int)


def final_states(path, count):
    """Power-up values of count cells and the thermometer, from the last row of a run's wrdata
    file of VDDA, the thermometer and each cell's Q and QB."""
    _, table = read_pairs(path, 2 + 2 * count)
    final = table[-1]
    return states(final[2::2] - final[3::2], float(final[0])), float(final[1])


def find_trips(decide, cells, bracket=BRACKET_MV, widest=WIDEST_MV, resolution=RESOLUTION_MV):
    """Bisect every cell's trip tilt at once; decide maps tilts to power-up values.

    Returns each cell's final bracket (tilt that gave Q low, tilt that gave Q high) and the number
    of runs.
    """
    brackets = {}
    runs = 0
    span = bracket
    while True:
        open_cells = [cell for cell in cells if cell not in brackets]
        if not open_cells:
            break
        if span > widest:
            raise SimulationError(f"{' '.join(name(cell) for cell in open_cells)} did not turn over "
                                  f"within {widest:g} mV")
        outcome = {}
        for tilt in (-span, span):
            tilts = {cell: sum(brackets[cell]) / 2 if cell in brackets else tilt for cell in cells}
            values = decide(tilts)
            runs += 1
            for cell in open_cells:
                outcome.setdefault(cell, []).append(values[cell])
        for cell in open_cells:
            low, high = outcome[cell]
            if low == -1 and high == 1:
                brackets[cell] = (-span, span)
            elif low == 1 and high == -1:
                raise SimulationError(f"{name(cell)} powers up against its tilt")
        span *= 2

    while any(high - low > resolution for low, high in brackets.values()):
        tilts = {cell: sum(brackets[cell]) / 2 for cell in cells}
        values = decide(tilts)
        runs += 1
        for cell in cells:
            low, high = brackets[cell]
            if high - low <= resolution:
                continue
            middle = tilts[cell]
            brackets[cell] = (middle, high) if values[cell] < 0 else (low, middle)
    return brackets, runs


def trip(limits):
    return 0.5 * (limits[0] + limits[1])


def biases(trips, inner=INNER, edges=EDGES):
    """Each edge cell's bias in mV against the inner cell.

    trips maps each background to the cells' trip tilts. The bias is the mean over the drawn
    background and its inverse of the edge trip minus the inner trip, and for the balanced
    background the same difference alone.
    """
    result = {}
    for cell in edges:
        paired = [trips[kind][cell] - trips[kind][inner] for kind in ("drawn", "inverse")]
        result[cell] = (float(np.mean(paired)), trips["balanced"][cell] - trips["balanced"][inner])
    return result


def worst(values):
    """The cell whose value is largest in magnitude, and that value."""
    if not values:
        raise ValueError("no values to pick from")
    cell = max(values, key=lambda key: abs(values[key]))
    return cell, values[cell]


class ArrayBench:
    """The deck in one interactive ngspice process, rerun with new tilts for every decision."""

    def __init__(self, folder, cells):
        self.folder = folder
        self.cells = cells
        self.simulator = Simulator(folder, log_name="edge_bias.log")
        self.runs = 0
        self.seconds = []
        self.thermometer = None
        self.table = open(os.path.join(folder, "runs.txt"), "w")
        self.label = ""
        self.simulator.run(["source edge_bias.sp"])

    def set_tilts(self, tilts):
        self.simulator.run([f"alter v.{ARRAY}.{tilt_source(cell)} dc = {1e-3 * tilt:.9g}"
                            for cell, tilt in tilts.items()])

    def decide(self, tilts):
        self.set_tilts(tilts)
        self.runs += 1
        output = f"run_{self.runs}.txt"
        nodes = " ".join(f"v({ARRAY}.xbit_{row}_{column}_q) v({ARRAY}.xbit_{row}_{column}_qb)"
                         for row, column in self.cells)
        start = time.monotonic()
        self.simulator.run([
            "destroy all",
            "delete all",
            f"save v(vdda) v(therm) {nodes}",
            f"tran {STEP_NS}n {STOP_NS}n 0 {MAX_STEP_NS}n uic",
            f"wrdata {output} v(vdda) v(therm) {nodes}",
        ], [output])
        self.seconds.append(time.monotonic() - start)
        path = os.path.join(self.folder, output)
        values, self.thermometer = final_states(path, len(self.cells))
        os.remove(path)
        result = dict(zip(self.cells, (int(value) for value in values)))
        for cell in self.cells:
            self.table.write(f"{self.label} {self.runs} {name(cell)} {tilts[cell]:.6f} {result[cell]}\n")
        self.table.flush()
        return result

    def close(self):
        self.table.close()
        return self.simulator.close()


def prepare(folder, header, netlist):
    with open(netlist) as handle:
        text = tilted_netlist(handle.read())
    with open(os.path.join(folder, "array_tilted.spice"), "w") as handle:
        handle.write(text)
    if os.path.abspath(header) != os.path.abspath(os.path.join(folder, "header.spice")):
        shutil.copyfile(header, os.path.join(folder, "header.spice"))
    shutil.copyfile(DECK, os.path.join(folder, "edge_bias.sp"))


def measure(folder):
    cells = [INNER] + EDGES
    bench = ArrayBench(folder, cells)
    trips = {}
    try:
        for kind in BACKGROUNDS:
            bench.label = kind
            bench.set_tilts(background(kind, cells))
            brackets, _ = find_trips(bench.decide, cells)
            trips[kind] = {cell: trip(limits) for cell, limits in brackets.items()}
    finally:
        status = bench.close()
    if status != 0:
        raise SimulationError(f"ngspice ended with status {status}")
    return trips, bench


def figures(trips, runs, seconds, thermometer):
    """The printed figures, in mV and in units of the pull-up pair's spread."""
    result = []
    for kind in BACKGROUNDS:
        for cell, value in trips[kind].items():
            result.append((f"trip_mv_{kind}_{name(cell)}", value))
    paired = biases(trips)
    for cell, (bias, balanced) in paired.items():
        result.append((f"bias_mv_{name(cell)}", bias))
        result.append((f"bias_sigma_{name(cell)}", bias / SIGMA_MV))
        result.append((f"bias_balanced_mv_{name(cell)}", balanced))
    cell, value = worst({cell: bias for cell, (bias, _) in paired.items()})
    result += [
        ("bias_worst_mv", value),
        ("bias_worst_sigma", value / SIGMA_MV),
        ("bias_worst_row", cell[0]),
        ("bias_worst_column", cell[1]),
        ("sigma_mv", SIGMA_MV),
        ("runs", runs),
        ("run_seconds", float(np.mean(seconds))),
        ("therm_mv", 1e3 * thermometer),
    ]
    return result


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        prepare(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        trips, bench = measure(folder)
        values = figures(trips, bench.runs, bench.seconds, bench.thermometer)
    except (SimulationError, ValueError, OSError, KeyError) as error:
        print(f"edge_bias: {error}", file=sys.stderr)
        return 1
    for label, value in values:
        print(f"{label} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
