#!/usr/bin/env python3
"""Print a macro run's streamed power-up response as a 16 x 16 bit map and its error count."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.macro import WORDS, read_hex_lines, stream_bits  # noqa: E402


def main():
    folder = Path(sys.argv[1])
    words = read_hex_lines(folder / "stream2.txt", WORDS)
    print("power-up response after a power-down (row 0 first, column 0 on the left)")
    for row in stream_bits(words):
        print("".join("x" if bit < 0 else str(bit) for bit in row))
    print("key (words 0 to 31):", " ".join("xx" if word is None else f"{word:02x}" for word in words))
    for line in (folder / "post.log").read_text().splitlines():
        if line.startswith(("errors =", "read_errors =", "stream_errors =")):
            print(line)


if __name__ == "__main__":
    main()
