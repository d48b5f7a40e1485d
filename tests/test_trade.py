from pathlib import Path

import pytest

from measure.trade import model_figures, table, worst_rows
from scripts.trade_cells import CHOSEN, VARIANTS, area_um2, variant_netlist

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.mark.parametrize("name", ["trade_values.csv", "trade_values_reversed.csv"])
def test_worst_rows_in_either_order(name):
    worst = worst_rows(CASES / name)
    assert worst == {"read_snm": 67.3, "write_2ns": 0.471, "retention_leak": 276.4}


def test_count_of_values_is_checked():
    counts = {"read_snm": 3, "write_2ns": 2, "retention_leak": 2}
    assert worst_rows(CASES / "trade_values.csv", counts)["read_snm"] == 67.3
    with pytest.raises(ValueError, match="2 values for write_2ns, expected 40"):
        worst_rows(CASES / "trade_values.csv", {**counts, "write_2ns": 40})


def test_missing_row_fails():
    with pytest.raises(ValueError, match="retention_leak"):
        worst_rows(CASES / "trade_values_no_leak.csv")


def test_garbled_values_fail():
    with pytest.raises(ValueError):
        worst_rows(CASES / "trade_values_garbled.csv")


def test_missing_values_file_fails():
    with pytest.raises(FileNotFoundError):
        worst_rows(CASES / "trade_values_absent.csv")


def test_model_figures_are_the_mean_of_the_runs():
    figures = model_figures(CASES / "trade_model")
    assert figures == pytest.approx({"flip_pct": 5.0, "flip_noise_pct": 6.5, "key_fail_log10": -18.0})


def test_model_run_without_a_figure_fails():
    with pytest.raises(ValueError, match="flip_noise_pct"):
        model_figures(CASES / "trade_model_missing")


def test_variant_netlist_resizes_each_pair():
    text = (ROOT / "cells/gibkeysram_bitcell.spice").read_text()
    assert variant_netlist(text, CHOSEN).split("\n")[:-1] == text.rstrip("\n").split("\n")
    wide = variant_netlist(text, VARIANTS["wide_pull_down"])
    assert wide.count("w=0.44u l=0.13u") == 2
    assert wide.count("w=0.15u l=0.35u") == 2


def test_variant_netlist_needs_six_devices():
    with pytest.raises(ValueError, match="6 devices"):
        variant_netlist(".subckt gibkeysram_bitcell BL BLB WL VDDA VSS\n.ends\n", CHOSEN)


def test_scaled_variants_keep_the_kit_minimum():
    assert VARIANTS["scaled_down"]["access"] == (0.15, 0.13)
    assert VARIANTS["scaled_down"]["pull_up"] == (0.15, 0.28)
    assert area_um2(VARIANTS["scaled_up"]) == pytest.approx(2.25 * area_um2(CHOSEN))


def test_table_has_a_line_a_variant():
    row = {"name": "chosen", "sizes": [(0.15, 0.35), (0.22, 0.13), (0.15, 0.13)], "area": 0.2,
           "read_snm": 67.3, "write_2ns": 0.471, "retention_leak": 276.4, "flip_pct": 5.0,
           "flip_noise_pct": 6.5, "key_fail_log10": -18.0}
    lines = table([row]).splitlines()
    assert len(lines) == 3
    assert lines[2].startswith("| chosen | 0.15/0.35 | 0.22/0.13 | 0.15/0.13 | 0.200 | 67.3 | 0.471 | 276.4 |")
