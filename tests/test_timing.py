import shutil

import numpy as np
import pytest

from conftest import CASES
from measure.timing import (CORNERS, FIRST_READ, READ_FILE, READS, WORDS, clock_to_q,
                            latch_figures, main, read_trials, table)

KNOWN = CASES / "timing_latch_known.txt"
SUPPLY = 1.2
PERIOD = 20e-9
FIRST_EDGE = 40e-9
TIME = np.arange(0, 190e-9, 10e-12)


def test_latch_known_answer():
    figures = latch_figures(read_trials(KNOWN))
    assert figures == pytest.approx({
        "setup_ce_ns": -0.040, "hold_ce_ns": 0.130,
        "setup_we_ns": 0.030, "hold_we_ns": 0.128,
        "setup_a_ns": -0.013, "hold_a_ns": 0.150,
        "setup_d_ns": 0.025, "hold_d_ns": 0.130,
    }, abs=1e-9)


def rewritten(tmp_path, changes):
    """The known case with some figures replaced, each given as (test, input): seconds."""
    lines = KNOWN.read_text().splitlines()
    for index, line in enumerate(lines):
        fields = line.split()
        if (fields[0], fields[1] if len(fields) > 1 else "") in changes:
            fields[-1] = f"{changes[(fields[0], fields[1])]:.6g}"
            lines[index] = " ".join(fields)
    path = tmp_path / "timing_latch.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("worst, other", [("a0", "a4"), ("a4", "a0")])
def test_latch_worst_input_in_either_order(tmp_path, worst, other):
    path = rewritten(tmp_path, {("setup_rise", worst): 80e-12, ("setup_rise", other): 70e-12,
                                ("setup_fall", "a0"): -200e-12})
    assert latch_figures(read_trials(path))["setup_a_ns"] == pytest.approx(0.080)


@pytest.mark.parametrize("rise, fall", [(90e-12, 60e-12), (60e-12, 90e-12)])
def test_latch_worst_edge_in_either_order(tmp_path, rise, fall):
    changes = {("hold_rise", name): rise for name in ("d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7")}
    changes.update({("hold_fall", name): fall for name in ("d0", "d1", "d2", "d3", "d4", "d5", "d6", "d7")})
    figures = latch_figures(read_trials(rewritten(tmp_path, changes)))
    assert figures["hold_d_ns"] == pytest.approx(0.090)
    assert figures["hold_a_ns"] == pytest.approx(0.150)


def test_negative_figures_stay_negative(tmp_path):
    changes = {(test, "ce"): -70e-12 for test in ("setup_rise", "setup_fall")}
    assert latch_figures(read_trials(rewritten(tmp_path, changes)))["setup_ce_ns"] == pytest.approx(-0.070)


@pytest.mark.parametrize("case", ["timing_latch_stopped.txt", "timing_latch_garbled.txt",
                                  "timing_latch_missing_row.txt", "timing_latch_faults.txt",
                                  "timing_latch_absent.txt"])
def test_latch_bad_input_fails(case):
    with pytest.raises((ValueError, OSError)):
        read_trials(CASES / case)


@pytest.mark.parametrize("column, value", [(4, "0"), (5, "0"), (2, "-1e-9")])
def test_latch_unproven_search_fails(tmp_path, column, value):
    """A search whose low end passed, whose passing end failed, or which did not narrow."""
    lines = KNOWN.read_text().splitlines()
    fields = lines[20].split()
    fields[column] = value
    lines[20] = " ".join(fields)
    path = tmp_path / "timing_latch.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        read_trials(path)


def clock():
    phase = np.mod(TIME - FIRST_EDGE, PERIOD)
    ramp = np.clip(phase / 100e-12, 0.0, 1.0)
    fall = np.clip((phase - PERIOD / 2) / 100e-12, 0.0, 1.0)
    return np.where(TIME >= FIRST_EDGE, SUPPLY * (ramp - fall), 0.0)


def read_waves_of(rise_delays, fall_delays, wrong_bit=None):
    """Q of each bit ramps in 100 ps from the clock ramp's start plus its delay, like CLK."""
    edges = FIRST_EDGE + PERIOD * np.arange(9)
    waves = {"clk": clock(), "vdd": np.full_like(TIME, SUPPLY)}
    for bit in range(8):
        values = np.full_like(TIME, SUPPLY * ((WORDS[1] >> bit) & 1))
        for read in range(READS):
            start = edges[FIRST_READ + read]
            high = bool((WORDS[read % 2] >> bit) & 1)
            if bit == wrong_bit:
                high = not high
            delay = rise_delays[bit] if high else fall_delays[bit]
            share = np.clip((TIME - start - delay) / 100e-12, 0.0, 1.0)
            after = TIME >= start
            values[after] = SUPPLY * (share[after] if high else 1.0 - share[after])
        waves[f"q{bit}"] = values
    return waves


def test_clock_to_q_known_answer():
    figures = clock_to_q(TIME, read_waves_of([1.0e-9] * 8, [1.4e-9] * 8))
    assert figures["clock_to_q_min_ns"] == pytest.approx(1.0, abs=1e-3)
    assert figures["clock_to_q_max_ns"] == pytest.approx(1.4, abs=1e-3)


@pytest.mark.parametrize("fast, slow", [(0, 7), (7, 0)])
def test_clock_to_q_extremes_in_either_order(fast, slow):
    rise = [1.2e-9] * 8
    fall = [1.2e-9] * 8
    rise[fast] = 0.9e-9
    fall[slow] = 1.7e-9
    figures = clock_to_q(TIME, read_waves_of(rise, fall))
    assert figures["clock_to_q_min_ns"] == pytest.approx(0.9, abs=1e-3)
    assert figures["clock_to_q_max_ns"] == pytest.approx(1.7, abs=1e-3)


def test_clock_to_q_wrong_read_fails():
    with pytest.raises(ValueError):
        clock_to_q(TIME, read_waves_of([1e-9] * 8, [1e-9] * 8, wrong_bit=3))


def test_clock_to_q_too_few_edges_fail():
    waves = read_waves_of([1e-9] * 8, [1e-9] * 8)
    short = TIME < 120e-9
    with pytest.raises(ValueError):
        clock_to_q(TIME[short], {name: values[short] for name, values in waves.items()})


def write_waves(path, waves):
    names = ["clk"] + [f"q{bit}" for bit in range(8)] + ["vdd"]
    columns = []
    for name in names:
        columns += [TIME, waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.6e")


def runs_folder(tmp_path, corners=CORNERS):
    for corner in corners:
        latch = tmp_path / "spec" / "timing_latch" / corner
        read = tmp_path / "spec" / "timing_read" / corner
        latch.mkdir(parents=True)
        read.mkdir(parents=True)
        shutil.copy(KNOWN, latch / "timing_latch.txt")
        write_waves(read / READ_FILE, read_waves_of([1.0e-9] * 8, [1.4e-9] * 8))
    return tmp_path


def test_table_one_line_a_corner(tmp_path):
    runs = runs_folder(tmp_path)
    output = tmp_path / "timing.md"
    main(["timing.py", "table", str(runs), str(CASES / "timing_corners.toml"), str(output)])
    lines = [line for line in output.read_text().splitlines() if line.startswith("|")]
    assert len(lines) == 2 + len(CORNERS)
    slow = next(line for line in lines if line.startswith("| slow "))
    cells = [cell.strip() for cell in slow.strip("|").split("|")]
    assert cells[:4] == ["slow", "ss", "1.08", "-40"]
    assert cells[4:] == ["-0.040", "0.130", "0.030", "0.128", "-0.013", "0.150", "0.025",
                         "0.130", "1.000", "1.400"]


def test_table_missing_corner_fails(tmp_path):
    runs = runs_folder(tmp_path, corners=("typ", "slow", "fast", "sf"))
    with pytest.raises(OSError):
        table(str(runs), str(CASES / "timing_corners.toml"))


def test_table_corner_missing_from_limits_fails(tmp_path):
    runs = runs_folder(tmp_path)
    with pytest.raises(ValueError):
        table(str(runs), str(CASES / "timing_corners_no_fs.toml"))


def test_table_garbled_waves_fail(tmp_path):
    runs = runs_folder(tmp_path)
    waves = runs / "spec" / "timing_read" / "fast" / READ_FILE
    text = waves.read_text().splitlines()
    text[100] = text[100].replace("e", "x", 1)
    waves.write_text("\n".join(text) + "\n")
    with pytest.raises(ValueError):
        table(str(runs), str(CASES / "timing_corners.toml"))
