"""Judge the guard benches' figures in their run logs: each named figure must be printed once and
stay under its bound."""
import re
import sys
from pathlib import Path

# figure, bound in volts
BOUNDS = {
    "guard_clock_stopped": {"wl_race_v": 0.1},
    "guard_power_down": {"wen_hold_v_mid": 0.1, "wlen_hold_v_mid": 0.1, "wlen_hold_v_low": 0.1},
}
LINE = re.compile(r"^(\w+) = (\S+)$")


def figures(path):
    """name = value lines of a log; a name printed twice or a value that is no number fails."""
    found = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise ValueError(f"{path}: {name} printed twice")
        try:
            found[name] = float(text)
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number: {text}")
    return found


def violations(found, bounds):
    """Figures that are missing or not under their bound."""
    bad = []
    for name, bound in bounds.items():
        if name not in found:
            bad.append(f"{name} missing")
        elif not found[name] < bound:
            bad.append(f"{name} = {found[name]:g} (under {bound:g} needed)")
    return bad


def main(argv):
    runs = [Path(folder) for folder in argv[1:]]
    if not runs:
        raise SystemExit("usage: python3 -m measure.guard RUN_FOLDER ...")
    failed = False
    for run in runs:
        bench = run.parent.name
        if bench not in BOUNDS:
            raise SystemExit(f"{run}: not a guard bench run")
        bad = violations(figures(run / "run.log"), BOUNDS[bench])
        print(f"{bench} {run.name}: {'; '.join(bad) if bad else 'held'}")
        failed = failed or bool(bad)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
