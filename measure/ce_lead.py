"""CE's lead before the CLK rise: the figures of one ce_lead run, and the shortest lead of a
sweep at which every read is right."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from measure.read import settle_time
from measure.waves import crossings, read_waves, sample

# rising edges at 40, 60, 80, 100 and 120 ns; the fifth one reads
READ_EDGE = 4
BITS = 8
NEVER_NS = 20.0
SAMPLE_AHEAD = 0.5e-9
MIN_SPLIT_MV = 150.0
CASES = {0: "after_rdy", 1: "after_write"}
NAMES = (["clk", "ce"] + [f"q{bit}" for bit in range(BITS)] + ["sae"]
         + [name for bit in range(BITS) for name in (f"dl{bit}", f"dlb{bit}")] + ["case", "stored"])
FIGURES = ("case", "lead_ns", "read_errors", "split_mv", "t_access_ns")
LINE = re.compile(r"^(\w+) = (\S+)$")
LEAD_IN_NAME = re.compile(r"^(.+)_lead_([^_]+)(.*)$")


def flag(waves, name, allowed):
    """A bench setting written as a constant column."""
    values = np.unique(waves[name])
    if values.size != 1 or values[0] not in allowed:
        raise ValueError(f"column {name} holds {values[:4]}, one of {sorted(allowed)} expected")
    return int(values[0])


def measure(time, waves, supply):
    half = 0.5 * supply
    edges = crossings(time, waves["clk"], half)
    if edges.size < READ_EDGE + 2:
        raise ValueError(f"{edges.size} rising clock edges, {READ_EDGE + 2} needed")
    previous, edge, stop = edges[READ_EDGE - 1:READ_EDGE + 2]

    # the lead is taken at the macro's pins, after the kit buffers
    rises = crossings(time, waves["ce"], half)
    rises = rises[(rises > previous) & (rises < stop)]
    if rises.size != 1:
        raise ValueError(f"{rises.size} rises of CE in the read cycle, 1 expected")
    lead = edge - rises[0]

    case = flag(waves, "case", CASES)
    high = bool(flag(waves, "stored", {0, 1}))

    # a bit already at the expected level before the edge proves no read, so it counts as wrong
    wrong = 0
    worst = 0.0
    for bit in range(BITS):
        values = waves[f"q{bit}"]
        before = sample(time, values, [edge])[0] > half
        delay = settle_time(time, values, edge, stop, high, supply)
        after = sample(time, values, [stop - SAMPLE_AHEAD])[0] > half
        worst = max(worst, NEVER_NS * 1e-9 if delay is None else delay)
        wrong += int(before == high or delay is None or after != high)

    # split toward the expected data, so a split of the wrong sign is negative
    # no sense enable in the read cycle reads as no split
    fires = crossings(time, waves["sae"], half)
    fires = fires[(fires >= edge) & (fires <= stop)]
    if fires.size == 0:
        split = 0.0
    else:
        sign = 1.0 if high else -1.0
        split = min(sign * (sample(time, waves[f"dl{bit}"], fires[:1])[0]
                            - sample(time, waves[f"dlb{bit}"], fires[:1])[0]) for bit in range(BITS))
    return {
        "case": case,
        "lead_ns": lead * 1e9,
        "read_errors": wrong,
        "split_mv": split * 1e3,
        "t_access_ns": worst * 1e9,
    }


def print_run(figures):
    print(f"case = {figures['case']}")
    print(f"lead_ns = {figures['lead_ns']:.4f}")
    print(f"read_errors = {figures['read_errors']}")
    print(f"split_mv = {figures['split_mv']:.1f}")
    print(f"t_access_ns = {figures['t_access_ns']:.4f}")


def figures_of(folder):
    """The figures printed in a run's logs; each must be there once and be a finite number."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.is_file():
            raise ValueError(f"{path}: missing")
        for line in path.read_text(errors="replace").splitlines():
            match = LINE.match(line.strip())
            if not match or match.group(1) not in FIGURES:
                continue
            name, text = match.groups()
            if name in found:
                raise ValueError(f"{path}: {name} printed twice")
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path}: {name} is not a number: {text}")
            if not math.isfinite(value):
                raise ValueError(f"{path}: {name} is not finite: {text}")
            found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{folder}: no {', '.join(missing)}")
    if found["case"] not in CASES:
        raise ValueError(f"{folder}: unknown case {found['case']:g}")
    return found


def passes(figures):
    return figures["read_errors"] == 0 and figures["split_mv"] >= MIN_SPLIT_MV


def shortest_passing(runs):
    """The shortest lead above which every run of the sweep passes; None if the longest fails."""
    best = None
    for figures in sorted(runs, key=lambda run: run["lead_ns"], reverse=True):
        if not passes(figures):
            break
        best = figures
    return best


def collect(sweep):
    """Runs of a sweep folder grouped by everything in their names but the lead."""
    if not Path(sweep).is_dir():
        raise ValueError(f"{sweep}: no such folder")
    folders = sorted(path for path in Path(sweep).iterdir() if path.is_dir())
    if not folders:
        raise ValueError(f"{sweep}: no runs")
    groups = {}
    for folder in folders:
        match = LEAD_IN_NAME.match(folder.name)
        if not match:
            raise ValueError(f"{folder}: no lead in the run's name")
        figures = figures_of(folder)
        figures["run"] = folder.name
        groups.setdefault(match.group(1) + match.group(3), []).append(figures)
    for group, runs in groups.items():
        if len({run["case"] for run in runs}) != 1:
            raise ValueError(f"{group}: runs of more than one case")
    return groups


def summary(groups):
    """Lines of the table and the worst shortest lead; raises when a group has no passing lead."""
    lines = ["| runs | case | lead_ns | read_errors | split_mv | t_access_ns | read |",
             "|---|---|---|---|---|---|---|"]
    shortest = {}
    for group in sorted(groups):
        runs = sorted(groups[group], key=lambda run: run["lead_ns"])
        for run in runs:
            lines.append(f"| {group} | {CASES[int(run['case'])]} | {run['lead_ns']:.3f} | "
                         f"{run['read_errors']:g} | {run['split_mv']:.1f} | {run['t_access_ns']:.3f} | "
                         f"{'right' if passes(run) else 'wrong'} |")
        shortest[group] = shortest_passing(runs)
    failed = [group for group, best in shortest.items() if best is None]
    if failed:
        raise ValueError("no passing lead at the longest lead of " + ", ".join(failed))
    lines.append("")
    for group in sorted(shortest):
        best = shortest[group]
        lines.append(f"{group} {CASES[int(best['case'])]}: shortest passing lead "
                     f"{best['lead_ns']:.3f} ns ({best['run']})")
    worst = max(sorted(shortest), key=lambda group: shortest[group]["lead_ns"])
    lines.append(f"ce_lead_ns = {shortest[worst]['lead_ns']:.3f}")
    lines.append(f"worst: {worst} {CASES[int(shortest[worst]['case'])]}")
    return lines, shortest[worst]["lead_ns"]


def main(argv):
    if len(argv) == 2 and argv[1] == "run":
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
        time, waves = read_waves(os.path.join(folder, "ce_lead_waves.txt"), NAMES)
        print_run(measure(time, waves, supply))
        return 0
    if len(argv) != 2:
        raise SystemExit("usage: python3 -m measure.ce_lead run | SWEEP_FOLDER")
    try:
        lines, _ = summary(collect(argv[1]))
    except ValueError as error:
        print(f"ce_lead: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
