#!/usr/bin/env python3
"""Split to ground the coupling capacitors of an extracted netlist between nets that no device joins.

The extracted array couples every storage node to its neighbours' nodes, bitlines and wordlines.
Those capacitors join nets that share no device, so they fill the simulator's matrix with a
two-dimensional mesh and multiply the cost of each LU factorisation. Each such capacitor is
replaced by the same value from each of its nets to the ground net, which keeps every net's total
capacitance and every device, and leaves the matrix with the pattern of the devices alone.
"""
import argparse
import re
import sys
from collections import defaultdict

DEVICE = re.compile(r"^[xXmM]")
CAPACITOR = re.compile(r"^[cC]")
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?[a-zA-Z]*$", re.IGNORECASE)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value_of(field):
    """A SPICE number with its scale suffix; anything else is an error."""
    match = VALUE.match(field)
    if not match:
        raise ValueError(f"not a capacitance: {field}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def logical_lines(text):
    """Join SPICE continuation lines."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def device_nets(fields):
    """The nets of a device line: every field after the name up to the model or first parameter."""
    nets = []
    for field in fields[1:]:
        if "=" in field:
            break
        nets.append(field)
    return nets[:-1]


def lump(text, ground):
    lines = logical_lines(text)
    joined = set()
    for line in lines:
        fields = line.split()
        if fields and DEVICE.match(fields[0]):
            nets = device_nets(fields)
            for first in nets:
                for second in nets:
                    joined.add((first, second))

    kept = []
    to_ground = defaultdict(float)
    split = 0
    total = 0.0
    for line in lines:
        fields = line.split()
        if fields and CAPACITOR.match(fields[0]) and len(fields) >= 4:
            first, second, value = fields[1], fields[2], value_of(fields[3])
            if ground not in (first, second) and (first, second) not in joined:
                to_ground[first] += value
                to_ground[second] += value
                split += 1
                total += value
                continue
        kept.append(line)

    ends = [index for index, line in enumerate(kept) if line.split()[:1] == [".ends"]]
    if not ends:
        raise ValueError("no .ends line in the netlist")
    end = ends[-1]
    added = [f"Clump{index} {net} {ground} {value:.6g}" for index, (net, value) in
             enumerate(sorted(to_ground.items()))]
    note = [f"* {split} coupling capacitors ({total * 1e15:.3f} fF) between nets that no device joins",
            f"* are split to {ground} by scripts/lump_couplings.py"]
    return "\n".join(note + kept[:end] + added + kept[end:]) + "\n", split, total


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--ground", default="VSS")
    options = parser.parse_args(argv)
    with open(options.source) as handle:
        text = handle.read()
    result, split, total = lump(text, options.ground)
    with open(options.target, "w") as handle:
        handle.write(result)
    print(f"split {split} capacitors, {total * 1e15:.3f} fF, to {options.ground}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
