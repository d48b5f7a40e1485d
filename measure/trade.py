"""The trade table: memory and fingerprint figures of each bitcell variant from its runs."""
import argparse
import csv
import re
import sys
from pathlib import Path

from measure.guard import figures as printed_figures

# row of the locked limits, and whether its worst is the least or the greatest value
WORST = {"read_snm": min, "write_2ns": max, "retention_leak": max}
# samples of each row: 40 at each of five corners, 40 at slow, 2 at fast
SAMPLES = {"read_snm": 200, "write_2ns": 40, "retention_leak": 2}
MODEL_FIGURES = ("flip_pct", "flip_noise_pct", "key_fail_log10")
# the power-up runs of a variant: corners, (temperature, supply) points and draws
POWERUP_CORNERS = ("typ", "fs")
POWERUP_POINTS = ((85.0, 1.08), (-40.0, 1.32))
POWERUP_DRAWS = 4
RUN_NAME = re.compile(r"(\w+)_temp_(-?[0-9.]+)_vdd_([0-9.]+)_sample_(\d+)$")


def worst_rows(values_csv, samples=None):
    """Worst value of each row of WORST in a values.csv written by signoff sim.

    With samples, each row must hold exactly that many values, so that a run that ended
    without a figure cannot drop out of the worst.
    """
    found = {}
    with open(values_csv, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{values_csv}: no row and value columns")
        for record in reader:
            if record["row"] in WORST:
                found.setdefault(record["row"], []).append(float(record["value"]))
    missing = [row for row in WORST if row not in found]
    if missing:
        raise ValueError(f"{values_csv}: no values for {', '.join(missing)}")
    for row, count in (samples or {}).items():
        if len(found[row]) != count:
            raise ValueError(f"{values_csv}: {len(found[row])} values for {row}, expected {count}")
    return {row: WORST[row](values) for row, values in found.items()}


def model_figures(folder):
    """Mean over the model bench's runs under folder of each figure of MODEL_FIGURES, from their logs.

    A command bench's printed lines are in its run's command.log.
    """
    runs = sorted(path for path in Path(folder).iterdir() if path.is_dir())
    if not runs:
        raise ValueError(f"{folder}: no model runs")
    sums = dict.fromkeys(MODEL_FIGURES, 0.0)
    for run in runs:
        figures = printed_figures(run / "command.log")
        missing = [name for name in MODEL_FIGURES if name not in figures]
        if missing:
            raise ValueError(f"{run}: no {', '.join(missing)}")
        for name in MODEL_FIGURES:
            sums[name] += figures[name]
    return {name: total / len(runs) for name, total in sums.items()}


def powerup_flips(folders, corners=POWERUP_CORNERS, points=POWERUP_POINTS, draws=POWERUP_DRAWS):
    """Flip and ones fractions of the powerup runs under folders, by (corner, temperature, supply).

    A run of a later folder replaces the run of the same draw in an earlier one (a rerun at a finer
    step). Every corner and point must then hold exactly draws runs, each with its figures in
    post.log.
    """
    chosen = {}
    for folder in folders:
        for run in sorted(path for path in Path(folder).iterdir() if path.is_dir()):
            match = RUN_NAME.match(run.name)
            if not match:
                raise ValueError(f"{run}: not a powerup run of a corner, temperature, supply and draw")
            corner, temp, vdd, draw = match.groups()
            chosen[(corner, float(temp), float(vdd), int(draw))] = run
    found = {}
    for (corner, temp, vdd, _), run in sorted(chosen.items()):
        figures = printed_figures(run / "post.log")
        for name in ("flip_pct", "ones_pct"):
            if name not in figures:
                raise ValueError(f"{run}: no {name}")
        found.setdefault((corner, temp, vdd), []).append(figures)
    result = {}
    for corner in corners:
        for temp, vdd in points:
            drawn = found.pop((corner, temp, vdd), [])
            if len(drawn) != draws:
                raise ValueError(f"{len(drawn)} runs at {corner} {temp:g} C {vdd:g} V, expected {draws}")
            result[(corner, temp, vdd)] = drawn
    if found:
        raise ValueError(f"runs at points not asked for: {sorted(found)}")
    return result


def flip_summary(runs):
    """Mean and worst flip fraction of each corner and point, and the worst over all of them."""
    summary = {}
    for key, figures in runs.items():
        flips = [figure["flip_pct"] for figure in figures]
        summary[key] = (sum(flips) / len(flips), max(flips))
    worst_key = max(summary, key=lambda key: summary[key][1])
    return summary, worst_key


def powerup_table(variants, corners=POWERUP_CORNERS, points=POWERUP_POINTS):
    """Markdown table of the flips of each variant that has powerup runs: mean (worst) by point."""
    keys = [(corner, temp, vdd) for corner in corners for temp, vdd in points]
    heading = " | ".join(f"{corner}, {temp:g} C, {vdd:g} V" for corner, temp, vdd in keys)
    lines = [
        f"| variant | {heading} | worst of every run | ones, range (%) |",
        "|---" * (len(keys) + 3) + "|",
    ]
    for name, runs in variants:
        summary, worst_key = flip_summary(runs)
        cells = " | ".join(f"{summary[key][0]:.2f} ({summary[key][1]:.2f})" for key in keys)
        ones = [figure["ones_pct"] for figures in runs.values() for figure in figures]
        lines.append(
            f"| {name} | {cells} | {summary[worst_key][1]:.2f} | {min(ones):.1f} to {max(ones):.1f} |"
        )
    return "\n".join(lines) + "\n"


def table(rows):
    """Markdown table of the variants, in the order given."""
    lines = [
        "| variant | pull-up | pull-down | access | gate area (um2) | read SNM, worst (mV) | write, worst (ns) "
        "| leakage, fast (nA) | flips, model (%) | flips with noise, estimate (%) | log10 key failure, estimate |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        sizes = " | ".join(f"{width:g}/{length:g}" for width, length in row["sizes"])
        lines.append(
            f"| {row['name']} | {sizes} | {row['area']:.3f} | {row['read_snm']:.1f} | {row['write_2ns']:.3f} "
            f"| {row['retention_leak']:.1f} | {row['flip_pct']:.2f} | {row['flip_noise_pct']:.2f} "
            f"| {row['key_fail_log10']:.1f} |"
        )
    return "\n".join(lines) + "\n"


def powerup_folders(variant):
    """The powerup runs of a variant, and the reruns at a finer step that replace some of them."""
    folders = [variant / point / "spec" / "powerup" for point in ("hot", "cold")]
    rerun = variant / "rerun" / "spec" / "powerup_fine"
    return folders + [rerun] if rerun.is_dir() else folders


def main(argv):
    from scripts.trade_cells import PAIRS, VARIANTS, area_um2

    parser = argparse.ArgumentParser(description="the trade tables of the cell variants' runs")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--variants", default=",".join(VARIANTS), help="variants with memory and model runs")
    parser.add_argument("--powerup", default="", help="variants with powerup runs")
    args = parser.parse_args(argv[1:])
    names = [name for name in args.variants.split(",") if name]
    powerup = [name for name in args.powerup.split(",") if name]
    unknown = [name for name in names + powerup if name not in VARIANTS]
    if unknown:
        raise ValueError(f"unknown variants: {', '.join(unknown)}")

    rows = []
    for name in names:
        sizes = VARIANTS[name]
        row = {"name": name, "sizes": [sizes[pair] for pair in PAIRS.values()], "area": area_um2(sizes)}
        row.update(worst_rows(args.folder / name / "memory" / "spec" / "values.csv", SAMPLES))
        row.update(model_figures(args.folder / name / "model" / "spec" / "model"))
        rows.append(row)
    sys.stdout.write(table(rows))
    if powerup:
        sys.stdout.write("\nFlips in the powerup bench (%), mean (worst) of the draws:\n\n")
        variants = [
            (name, powerup_flips(powerup_folders(args.folder / name)))
            for name in powerup
        ]
        sys.stdout.write(powerup_table(variants))


if __name__ == "__main__":
    main(sys.argv)
