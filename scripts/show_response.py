#!/usr/bin/env python3
"""Print a demo run's power-up response as a 16 x 16 bit map: the streamed key and its error count,
the cell nodes written by the deck, or the run's progress while it runs."""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.macro import (  # noqa: E402
    BITS, WORDS, cell_states, node_bits, read_hex_lines, stream_bits, stream_errors,
)

PROGRESS = "demo: "
DECIDED = ("demo: race decided at", "cells_race.txt")
READY = ("demo: RDY at", "cells_rdy.txt")
POLL_SECONDS = 1.0


def node_words(bits):
    """Words 0 to 31 as the sequencer streams them; None for a word with an unresolved cell."""
    words = []
    for address in range(WORDS):
        row, parity = address >> 1, address & 1
        cells = [bits[row, 2 * bit + parity] for bit in range(BITS)]
        words.append(None if min(cells) < 0 else sum(cell << bit for bit, cell in enumerate(cells)))
    return words


def differing_cells(shown, later):
    """Cells whose later bit differs from the one shown, or is unresolved."""
    return int(np.sum((later != shown) | (later < 0)))


def map_lines(bits):
    return ["".join("x" if bit < 0 else str(bit) for bit in row) for row in bits]


def key_text(words):
    return " ".join("xx" if word is None else f"{word:02x}" for word in words)


def show_stream(folder, supply, check_ready):
    words = read_hex_lines(folder / "stream.txt", WORDS)
    wrong = stream_errors(words, cell_states(folder / "cells.txt"), supply)
    print("power-up response (row 0 first, column 0 on the left)")
    print("\n".join(map_lines(stream_bits(words))))
    print("key (words 0 to 31):", key_text(words))
    print(f"stream_errors = {wrong} (streamed bits that differ from their cell or are unresolved)")
    if check_ready:
        differ = stream_errors(words, cell_states(folder / READY[1]), supply)
        print(f"streamed bits that differ from the cell nodes at RDY or were unresolved there: {differ}")


def show_cells(folder, name, supply):
    bits = node_bits(cell_states(folder / name), supply)
    print(f"power-up response from the cell nodes in {name} (row 0 first, column 0 on the left)")
    print("\n".join(map_lines(bits)))
    print("key from the cell nodes (words 0 to 31):", key_text(node_words(bits)))
    print(f"ones: {int(np.sum(bits == 1))} of 256, unresolved cells: {int(np.sum(bits < 0))}")
    return bits


def follow(folder, supply, until):
    """Print the run log's progress lines until the file until exists, with the response from the
    cell nodes once the race is decided, and how many cells differ from it at RDY.

    Returns 0 once a response has been shown, 1 if the run ended without one."""
    log = folder / "run.log"
    offset = 0
    pending = ""
    shown = None
    while True:
        ended = until.exists()
        if log.exists():
            with open(log, errors="replace") as handle:
                handle.seek(offset)
                text = handle.read()
                offset = handle.tell()
            lines = (pending + text).split("\n")
            pending = lines.pop()
            if ended and pending:
                lines.append(pending)
                pending = ""
            for line in lines:
                if not line.startswith(PROGRESS):
                    continue
                print(line, flush=True)
                for start, name in (DECIDED, READY):
                    if not line.startswith(start):
                        continue
                    if shown is None:
                        shown = show_cells(folder, name, supply)
                    else:
                        later = node_bits(cell_states(folder / name), supply)
                        print(f"cells in {name} that differ from the response shown or are unresolved: "
                              f"{differing_cells(shown, later)}")
                    sys.stdout.flush()
        if ended:
            break
        time.sleep(POLL_SECONDS)
    if shown is None:
        print(f"{folder}: the run ended without a response from the cell nodes", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."), type=Path,
                        help="the run's folder")
    parser.add_argument("supply", nargs="?", default=float(os.environ.get("SIGNOFF_VDD", "1.2")), type=float)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--cells", metavar="NAME", help="the response from the cell-state file NAME in the run")
    mode.add_argument("--follow", type=Path, metavar="END_FILE",
                      help="print the run's progress and its early response until END_FILE exists")
    mode.add_argument("--check-rdy", action="store_true",
                      help="also count the streamed bits that differ from the cell nodes at RDY")
    args = parser.parse_args(argv)
    if args.follow:
        return follow(args.run, args.supply, args.follow)
    if args.cells:
        show_cells(args.run, args.cells, args.supply)
    else:
        show_stream(args.run, args.supply, args.check_rdy)
    return 0


if __name__ == "__main__":
    sys.exit(main())
