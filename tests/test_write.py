import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from measure.waves import crossings
from measure.write import PERIOD, ROWS, measure, read_rows

SUPPLY = 1.2


def figures(name, rows):
    time, waves = read_rows(CASES / f"write_{name}.txt", rows)
    return measure(time, waves, SUPPLY, rows)


def test_clean_write_known_answer():
    # wordline at half supply at 5.05 ns, Q at 90% at 5.46 ns, QB at 10% at 5.37 ns
    result = figures("clean", 1)
    assert result["t_write_ns"] == pytest.approx(0.41, abs=0.002)
    assert result["slowest_row"] == 0
    assert result["qb_end_v"] == pytest.approx(0.02, abs=1e-6)


def test_startup_glitch_is_skipped():
    time, waves = read_rows(CASES / "write_glitch.txt", 3)
    for row in range(3):
        assert crossings(time, waves[f"wl{row}"], 0.5 * SUPPLY)[0] < 20e-12

    # the glitch taken as the wordline rise would put row 2 past 10 ns
    result = measure(time, waves, SUPPLY, 3)
    assert result["t_write_ns"] == pytest.approx(0.50, abs=0.002)
    assert result["slowest_row"] == 1
    assert result["qb_end_v"] == pytest.approx(0.03, abs=1e-6)


def test_cell_never_written_reads_ten():
    result = figures("never", 1)
    assert result["t_write_ns"] == 10.0
    assert result["slowest_row"] == 0
    assert result["qb_end_v"] == pytest.approx(1.15, abs=1e-6)


def test_slowest_row_in_both_orders():
    # the slow row is held up by QB, 0.05 + 0.9 * 0.8 ns after the wordline
    first = figures("two_rows", 2)
    assert first["t_write_ns"] == pytest.approx(0.77, abs=0.002)
    assert first["slowest_row"] == 1
    assert first["qb_end_v"] == pytest.approx(0.05, abs=1e-6)

    second = figures("two_rows_swapped", 2)
    assert second["t_write_ns"] == pytest.approx(0.77, abs=0.002)
    assert second["slowest_row"] == 0
    assert second["qb_end_v"] == pytest.approx(0.05, abs=1e-6)


def test_garbled_or_short_table_fails():
    with pytest.raises(ValueError):
        read_rows(CASES / "write_garbled.txt", 1)
    with pytest.raises(ValueError):
        read_rows(CASES / "write_clean.txt", 2)
    with pytest.raises(FileNotFoundError):
        read_rows(CASES / "write_missing.txt", 1)


def test_wordline_high_at_window_start_fails():
    time, waves = read_rows(CASES / "write_clean.txt", 1)
    waves["wl0"] = np.where(time < 5.5e-9, SUPPLY, waves["wl0"])
    with pytest.raises(ValueError):
        measure(time, waves, SUPPLY, 1)


def test_cell_holding_one_before_wordline_fails():
    time, waves = read_rows(CASES / "write_clean.txt", 1)
    waves["q0"] = np.full_like(time, SUPPLY)
    waves["qb0"] = np.zeros_like(time)
    with pytest.raises(ValueError):
        measure(time, waves, SUPPLY, 1)


def test_window_not_covered_fails():
    time, waves = read_rows(CASES / "write_clean.txt", 1)
    early = time < 7.5e-9
    with pytest.raises(ValueError):
        measure(time[early], {name: values[early] for name, values in waves.items()}, SUPPLY, 1)


def full_table(path):
    """The clean case placed in every row's window, as the bench writes its table."""
    time, waves = read_rows(CASES / "write_clean.txt", 1)
    grid = np.unique(np.concatenate([time + row * PERIOD for row in range(ROWS)]))
    columns = []
    for row in range(ROWS):
        for kind in ("wl", "q", "qb"):
            columns += [grid, np.interp(grid, time + row * PERIOD, waves[f"{kind}0"])]
    np.savetxt(path, np.column_stack(columns))


def run(folder):
    return subprocess.run([sys.executable, "-m", "measure.write", str(folder), str(SUPPLY)],
                          cwd=ROOT, capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    full_table(tmp_path / "write_waves.txt")
    done = run(tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == "t_write_ns = 0.4100"
    assert lines[1].startswith("slowest_row = ")
    assert lines[2] == "qb_end_v = 0.0200"


def test_script_fails_on_missing_or_garbled_table(tmp_path):
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""

    table = tmp_path / "write_waves.txt"
    full_table(table)
    lines = table.read_text().splitlines()
    lines[len(lines) // 2] = " ".join(lines[len(lines) // 2].split()[:5])
    table.write_text("\n".join(lines) + "\n")
    done = run(tmp_path)
    assert done.returncode != 0
    assert done.stdout == ""
