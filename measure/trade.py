"""The trade table: memory and fingerprint figures of each bitcell variant from its runs."""
import csv
import sys
from pathlib import Path

from measure.guard import figures as printed_figures

# row of the locked limits, and whether its worst is the least or the greatest value
WORST = {"read_snm": min, "write_2ns": max, "retention_leak": max}
# samples of each row: 40 at each of five corners, 40 at slow, 2 at fast
SAMPLES = {"read_snm": 200, "write_2ns": 40, "retention_leak": 2}
MODEL_FIGURES = ("flip_pct", "flip_noise_pct", "key_fail_log10")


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


def main(argv):
    from scripts.trade_cells import PAIRS, VARIANTS, area_um2

    folder = Path(argv[1])
    rows = []
    for name, sizes in VARIANTS.items():
        row = {"name": name, "sizes": [sizes[pair] for pair in PAIRS.values()], "area": area_um2(sizes)}
        row.update(worst_rows(folder / name / "memory" / "spec" / "values.csv", SAMPLES))
        row.update(model_figures(folder / name / "model" / "spec" / "model"))
        rows.append(row)
    sys.stdout.write(table(rows))


if __name__ == "__main__":
    main(sys.argv)
