"""Read static noise margin from the two half-cell transfer curves."""
import os
import sys

import numpy as np

from measure.table import read_columns


def square_sides(force, left_out, right_out):
    """Largest square in each lobe of the butterfly, in volts.

    left_out is Q against QB = force, right_out is QB against Q = force. A square between two
    falling curves touches them at the ends of a diagonal of slope +1, so its side is the x
    distance between the curves along the line y = x + c.
    """
    force = np.asarray(force, dtype=float)
    left_out = np.asarray(left_out, dtype=float)
    right_out = np.asarray(right_out, dtype=float)
    if force.size < 3 or force.shape != left_out.shape or force.shape != right_out.shape:
        raise ValueError("transfer curves need three or more equal-length points")
    if np.any(np.diff(force) <= 0):
        raise ValueError("sweep must rise monotonically")

    # curve a: (x, y) = (left_out(u), u); on y = x + c, u - left_out(u) = c
    offset_a = force - left_out
    # curve b: (x, y) = (u, right_out(u)); on y = x + c, right_out(u) - u = c
    offset_b = right_out - force
    if np.any(np.diff(offset_a) <= 0) or np.any(np.diff(offset_b) >= 0):
        raise ValueError("transfer curves must fall monotonically")

    low = max(offset_a[0], offset_b[-1])
    high = min(offset_a[-1], offset_b[0])
    offsets = np.linspace(low, high, 2001)
    x_a = np.interp(offsets, offset_a, left_out)
    x_b = np.interp(offsets, offset_b[::-1], force[::-1])
    gap = x_b - x_a
    upper = offsets > 0
    lower = offsets < 0
    if not upper.any() or not lower.any():
        raise ValueError("sweep does not span both lobes")
    return float(np.max(gap[upper])), float(np.max(-gap[lower]))


def snm(force, left_out, right_out):
    return min(square_sides(force, left_out, right_out))


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    left = read_columns(os.path.join(folder, "vtc_left.txt"), 2)
    right = read_columns(os.path.join(folder, "vtc_right.txt"), 2)
    if not np.allclose(left[0], right[0]):
        raise ValueError("the two sweeps use different points")
    value = snm(left[0], left[1], right[1])
    print(f"snm_mv = {value * 1000:.2f}")


if __name__ == "__main__":
    main(sys.argv)
