#!/usr/bin/env python3
"""Print a demo run's streamed power-up response as a 16 x 16 bit map and its error count."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.macro import WORDS, cell_states, read_hex_lines, stream_bits, stream_errors  # noqa: E402


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    supply = float(sys.argv[2]) if len(sys.argv) > 2 else float(os.environ.get("SIGNOFF_VDD", "1.2"))
    words = read_hex_lines(folder / "stream.txt", WORDS)
    wrong = stream_errors(words, cell_states(folder / "cells.txt"), supply)
    print("power-up response (row 0 first, column 0 on the left)")
    for row in stream_bits(words):
        print("".join("x" if bit < 0 else str(bit) for bit in row))
    print("key (words 0 to 31):", " ".join("xx" if word is None else f"{word:02x}" for word in words))
    print(f"stream_errors = {wrong} (streamed bits that differ from their cell or are unresolved)")


if __name__ == "__main__":
    main()
