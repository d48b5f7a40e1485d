"""Power-up flips against the enrollment, and the share of ones in the enrollment."""
import os
import sys

import numpy as np

from measure.macro import cell_states

ENROLL_SUPPLY = 1.2


def compare(enroll, point, enroll_supply, point_supply):
    """Flip and ones percentages, and cells left unresolved at either point."""
    unresolved = int(np.sum(np.abs(enroll) < 0.5 * enroll_supply) + np.sum(np.abs(point) < 0.5 * point_supply))
    flips = int(np.sum((enroll > 0) != (point > 0)))
    return {
        "flip_pct": 100.0 * flips / enroll.size,
        "flips": flips,
        "ones_pct": 100.0 * np.sum(enroll > 0) / enroll.size,
        "unresolved": unresolved,
    }


def differing_cells(first, second):
    """Cells whose sign differs between two runs of the same draw and point."""
    return int(np.sum((first > 0) != (second > 0)))


def main(argv):
    if len(argv) == 4 and argv[1] == "--differ":
        count = differing_cells(cell_states(argv[2]), cell_states(argv[3]))
        print(f"differing_cells = {count}")
        return

    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    point_supply = float(os.environ["SIGNOFF_VDD"]) if len(argv) < 3 else float(argv[2])
    enroll = cell_states(os.path.join(folder, "enroll.txt"))
    point = cell_states(os.path.join(folder, "point.txt"))
    figures = compare(enroll, point, ENROLL_SUPPLY, point_supply)
    print(f"flip_pct = {figures['flip_pct']:.3f}")
    print(f"flips = {figures['flips']}")
    print(f"ones_pct = {figures['ones_pct']:.3f}")
    print(f"unresolved = {figures['unresolved']}")


if __name__ == "__main__":
    main(sys.argv)
