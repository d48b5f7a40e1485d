#!/usr/bin/env python3
"""Datasheet plots from the runs of the wakeup, read and powerup benches."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.waves import read_waves  # noqa: E402

WAKEUP = ["pwr_en", "vdda", "gate", "rdy", "split_min"] + [f"split_{i}_{i}" for i in range(16)]
READ = ["clk", "q0", "q1", "q2", "q3", "q4", "q5", "q6", "q7", "split", "sae", "supply"]
RUN_NAME = re.compile(r"^(?P<corner>[a-z]+)_temp_(?P<temp>-?[0-9.]+)_vdd_(?P<vdd>[0-9.]+)_sample_(?P<sample>[0-9]+)$")
FIGURE = {"dpi": 100, "figsize": (6.4, 3.6)}


def finish(figure, target, caption):
    figure.text(0.01, 0.01, caption, fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target)
    plt.close(figure)


def wakeup_plots(folder, folder_out, caption):
    time, waves = read_waves(folder / "wakeup_waves.txt", WAKEUP)
    time_ns = 1e9 * time
    enable = time_ns[np.argmax(waves["pwr_en"] > 0.5 * waves["pwr_en"].max())]
    window = (time_ns > enable - 20) & (time_ns < enable + 600)

    figure, axis = plt.subplots(**FIGURE)
    for name, label in (("pwr_en", "PWR_EN"), ("gate", "header gate"), ("vdda", "VDDA"), ("rdy", "RDY")):
        axis.plot(time_ns[window] - enable, waves[name][window], label=label)
    axis.set_xlabel("time from PWR_EN (ns)")
    axis.set_ylabel("V")
    axis.set_title("Wake-up: header gate, array supply and RDY")
    axis.legend(fontsize=8, loc="center right")
    finish(figure, folder_out / "datasheet_wakeup.png", caption)

    figure, axis = plt.subplots(**FIGURE)
    axis.plot(time_ns[window] - enable, waves["vdda"][window], color="black", label="VDDA")
    axis.plot(time_ns[window] - enable, -waves["vdda"][window], color="black")
    for index in range(16):
        axis.plot(time_ns[window] - enable, waves[f"split_{index}_{index}"][window], linewidth=0.8)
    axis.set_xlabel("time from PWR_EN (ns)")
    axis.set_ylabel("q - qb (V)")
    axis.set_title("Power-up race: 16 cells of the array's diagonal resolving")
    axis.legend(fontsize=8, loc="lower right")
    finish(figure, folder_out / "datasheet_powerup.png", caption)


def read_plot(folder, folder_out, caption):
    time, waves = read_waves(folder / "read_waves.txt", READ)
    time_ns = 1e9 * time
    edge = 140.0
    window = (time_ns > edge - 0.5) & (time_ns < edge + 3.0)

    figure, axis = plt.subplots(**FIGURE)
    axis.plot(time_ns[window], waves["clk"][window], label="CLK")
    axis.plot(time_ns[window], waves["sae"][window], label="SAE")
    axis.plot(time_ns[window], waves["split"][window], label="smallest split at the SA")
    axis.plot(time_ns[window], waves["q0"][window], label="Q0")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.set_title("A read: CLK rise, bitline split, SAE and Q")
    axis.legend(fontsize=8, loc="center right")
    finish(figure, folder_out / "datasheet_read.png", caption)


def flip_figures(folder):
    """flip_pct of every powerup run under folder, by corner, point and sample."""
    figures = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        match = RUN_NAME.match(run.name)
        if not match:
            continue
        log = (run / "post.log").read_text()
        found = re.search(r"^flip_pct = ([0-9.eE+-]+)$", log, re.MULTILINE)
        if not found:
            raise ValueError(f"{run}: no flip_pct")
        point = (float(match["temp"]), float(match["vdd"]))
        figures[(match["corner"], point, int(match["sample"]))] = float(found.group(1))
    if not figures:
        raise ValueError(f"{folder}: no powerup runs")
    return figures


def worst_flips(figures):
    """The largest flip_pct over the samples of each corner and point."""
    worst = {}
    for (corner, point, _sample), value in figures.items():
        worst[(corner, point)] = max(value, worst.get((corner, point), value))
    return worst


def flip_plot(folder, folder_out, caption):
    figures = flip_figures(folder)
    worst = worst_flips(figures)
    corners = sorted({key[0] for key in worst}, key=["typ", "slow", "fast", "sf", "fs"].index)
    points = sorted({key[1] for key in worst})
    samples = sorted({key[2] for key in figures})

    figure, axis = plt.subplots(**FIGURE)
    width = 0.8 / len(corners)
    for offset, corner in enumerate(corners):
        heights = [worst.get((corner, point), np.nan) for point in points]
        places = np.arange(len(points)) + (offset - (len(corners) - 1) / 2) * width
        axis.bar(places, heights, width, label=corner)
    axis.axhline(15, color="red", linewidth=1, label="limit")
    axis.axhline(8, color="red", linewidth=1, linestyle="--", label="stretch")
    axis.set_xticks(np.arange(len(points)), [f"{temp:g} C, {vdd:g} V" for temp, vdd in points])
    axis.set_ylabel("flipped bits (%)")
    axis.set_title(f"Power-up flips against the 25 C, 1.2 V enrollment, worst of {len(samples)} seeds")
    axis.legend(fontsize=7, ncol=4, loc="upper left")
    finish(figure, folder_out / "datasheet_flips.png", caption)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--wakeup", type=Path, help="a wakeup run's folder")
    parser.add_argument("--read", type=Path, help="a read run's folder")
    parser.add_argument("--powerup", type=Path, help="the folder of the powerup bench's runs")
    parser.add_argument("--run", required=True, help="the run named under each plot")
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args(argv)
    arguments.out.mkdir(parents=True, exist_ok=True)
    if arguments.wakeup:
        wakeup_plots(arguments.wakeup, arguments.out, f"wakeup bench, {arguments.run}")
    if arguments.read:
        read_plot(arguments.read, arguments.out, f"read bench, {arguments.run}")
    if arguments.powerup:
        flip_plot(arguments.powerup, arguments.out, f"powerup bench, {arguments.run}")


if __name__ == "__main__":
    main(sys.argv[1:])
