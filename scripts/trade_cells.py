#!/usr/bin/env python3
"""Bitcell variants for the trade table, each with a configuration that simulates it.

Each variant is the project's bitcell with its three device pairs resized, and the array typed out
from it; every other cell is the project's own. The configurations are copies of
signoff/gibkeysram.toml whose library reads the variant's folder, and are meant for
`signoff sim --schematic`, so that the array is the schematic one built from the variant.
"""
import re
import sys
from pathlib import Path

from scripts.gen_array import netlist as array_netlist

ROOT = Path(__file__).resolve().parent.parent
CELL = "gibkeysram_bitcell"
MINIMUM_WIDTH = 0.15
MINIMUM_LENGTH = 0.13

# pull-up, pull-down and access (width, length) in um
CHOSEN = {"pull_up": (0.15, 0.35), "pull_down": (0.22, 0.13), "access": (0.15, 0.13)}


def scaled(factor):
    """Every width and length times factor, held at the kit's minimum."""
    return {
        pair: (max(MINIMUM_WIDTH, round(width * factor, 3)), max(MINIMUM_LENGTH, round(length * factor, 3)))
        for pair, (width, length) in CHOSEN.items()
    }


VARIANTS = {
    "chosen": CHOSEN,
    "scaled_up": scaled(1.5),
    "scaled_down": scaled(0.8),
    "wide_pull_down": {**CHOSEN, "pull_down": (0.44, 0.13)},
    "pull_up_018": {**CHOSEN, "pull_up": (0.15, 0.18)},
    "short_pull_up": {**CHOSEN, "pull_up": (0.15, 0.13)},
    "kit_widths": {**CHOSEN, "pull_down": (0.30, 0.13), "access": (0.30, 0.13)},
    # the sizes of the kit's own SRAM bit cell (sg13g2_sram, 1P BITKIT cell)
    "kit_cell": {"pull_up": (0.15, 0.13), "pull_down": (0.30, 0.13), "access": (0.30, 0.13)},
}

# device name prefixes of each pair in the bitcell
PAIRS = {"XPU": "pull_up", "XPD": "pull_down", "XPG": "access"}
SIZE = re.compile(r"w=([0-9.]+)u l=([0-9.]+)u")


def variant_netlist(text, sizes):
    """The bitcell's text with every device of each pair at its new size."""
    lines = []
    resized = 0
    for line in text.splitlines():
        pair = next((PAIRS[prefix] for prefix in PAIRS if line.startswith(prefix)), None)
        if pair:
            width, length = sizes[pair]
            line, count = SIZE.subn(f"w={width:g}u l={length:g}u", line)
            if count != 1:
                raise ValueError(f"no size on device line: {line}")
            resized += 1
        lines.append(line)
    if resized != 6:
        raise ValueError(f"expected 6 devices in the bitcell, resized {resized}")
    return "\n".join(lines) + "\n"


def area_um2(sizes):
    """Gate area of the six devices, a measure of mismatch only (the drawn cell is larger)."""
    return 2 * sum(width * length for width, length in sizes.values())


def write_variant(name, out):
    folder = out / name
    folder.mkdir(parents=True, exist_ok=True)
    for source in (ROOT / "cells").glob("*.spice"):
        target = folder / source.name
        if source.stem == CELL:
            target.write_text(variant_netlist(source.read_text(), VARIANTS[name]))
        elif source.stem == "gibkeysram_array":
            target.write_text(array_netlist(variant_netlist(
                (ROOT / "cells" / f"{CELL}.spice").read_text(), VARIANTS[name])))
        else:
            target.write_text(source.read_text())
    config = (ROOT / "signoff/gibkeysram.toml").read_text()
    library = 'schematic = "cells/{cell}.spice"'
    if config.count(library) != 1:
        raise ValueError("signoff/gibkeysram.toml: library schematic line not found once")
    config = config.replace(library, f'schematic = "{folder.relative_to(ROOT)}/{{cell}}.spice"')
    (folder / "config.toml").write_text(config + "\n" + (ROOT / "benches/outside.toml").read_text())
    return folder / "config.toml"


def main(argv):
    out = Path(argv[1]).resolve() if len(argv) > 1 else ROOT / "build/trade"
    for name in VARIANTS:
        print(write_variant(name, out).relative_to(ROOT))


if __name__ == "__main__":
    main(sys.argv)
