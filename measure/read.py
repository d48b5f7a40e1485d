"""Read access time, read errors, read power and the split at sense enable."""
import os
import sys

import numpy as np

from measure.waves import crossings, read_waves, sample

# the read bench's pattern: edges 3 to 10 read 55 and aa in turn
FIRST_READ = 3
READS = 8
WORDS = (0x55, 0xAA)
NEVER_NS = 20.0
# data is sampled this long before the next rising edge
SAMPLE_AHEAD = 0.5e-9
NAMES = ["clk"] + [f"q{bit}" for bit in range(8)] + ["split", "sae", "supply"]


def settle_time(time, values, start, stop, target_high, supply):
    """Time from start until values enter the band within 10% of the expected rail and stay.

    None when the band is not held at stop.
    """
    inside = values >= 0.9 * supply if target_high else values <= 0.1 * supply
    window = (time >= start) & (time <= stop)
    if not window.any():
        raise ValueError("no samples in a read window")
    indices = np.nonzero(window)[0]
    if not inside[indices[-1]]:
        return None
    outside = indices[~inside[indices]]
    if outside.size == 0:
        return 0.0
    level = 0.9 * supply if target_high else 0.1 * supply
    enter = crossings(time[outside[-1]:], values[outside[-1]:], level, rising=target_high)
    return float(enter[0] - start)


def measure(time, waves, supply):
    edges = crossings(time, waves["clk"], 0.5 * supply)
    if edges.size < FIRST_READ + READS + 1:
        raise ValueError(f"{edges.size} clock edges, {FIRST_READ + READS + 1} needed")
    worst = 0.0
    wrong = 0
    for read in range(READS):
        start = edges[FIRST_READ + read]
        stop = edges[FIRST_READ + read + 1]
        word = WORDS[read % 2]
        for bit in range(8):
            high = bool((word >> bit) & 1)
            values = waves[f"q{bit}"]
            delay = settle_time(time, values, start, stop, high, supply)
            worst = max(worst, NEVER_NS * 1e-9 if delay is None else delay)
            level = sample(time, values, [stop - SAMPLE_AHEAD])[0]
            wrong += int((level > 0.5 * supply) != high)

    begin = edges[FIRST_READ]
    end = edges[FIRST_READ + READS]
    span = (time >= begin) & (time <= end)
    window_time = time[span]
    window_current = waves["supply"][span]
    charge = np.sum(0.5 * (window_current[1:] + window_current[:-1]) * np.diff(window_time))
    current = charge / (window_time[-1] - window_time[0])

    fires = crossings(time, waves["sae"], 0.5 * supply)
    fires = fires[(fires >= begin) & (fires <= end)]
    if fires.size == 0:
        raise ValueError("no sense enable during the reads")
    split = float(np.min(sample(time, waves["split"], fires)))
    return {
        "t_access_ns": worst * 1e9,
        "read_errors": wrong,
        "power_mw": current * supply * 1e3,
        "split_mv": split * 1e3,
    }


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    supply = float(os.environ["SIGNOFF_VDD"]) if len(argv) < 3 else float(argv[2])
    time, waves = read_waves(os.path.join(folder, "read_waves.txt"), NAMES)
    figures = measure(time, waves, supply)
    print(f"t_access_ns = {figures['t_access_ns']:.4f}")
    print(f"read_errors = {figures['read_errors']}")
    print(f"power_mw = {figures['power_mw']:.5f}")
    print(f"split_mv = {figures['split_mv']:.1f}")


if __name__ == "__main__":
    main(sys.argv)
