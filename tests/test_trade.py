from pathlib import Path

import pytest

from measure.trade import flip_summary, model_figures, powerup_flips, powerup_table, table, worst_rows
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


POWERUP_POINTS = ((85.0, 1.08), (-40.0, 1.32))


def powerup_cases(name, points=POWERUP_POINTS, draws=2, folders=("hot", "cold")):
    return powerup_flips([CASES / name / folder for folder in folders], ("typ",), points, draws)


def test_powerup_flips_by_point():
    summary, worst_key = flip_summary(powerup_cases("trade_powerup"))
    assert summary[("typ", 85.0, 1.08)] == pytest.approx((4.0, 6.0))
    assert summary[("typ", -40.0, 1.32)] == pytest.approx((2.0, 3.0))
    assert worst_key == ("typ", 85.0, 1.08)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_point_in_either_order(order):
    runs = {("typ", 85.0, 1.08): [{"flip_pct": 2.0}, {"flip_pct": 3.0}],
            ("fs", -40.0, 1.32): [{"flip_pct": 1.0}, {"flip_pct": 7.5}]}
    ordered = dict(list(runs.items())[::order])
    summary, worst_key = flip_summary(ordered)
    assert worst_key == ("fs", -40.0, 1.32)
    assert summary[worst_key] == pytest.approx((4.25, 7.5))


def test_powerup_table_line():
    lines = powerup_table([("chosen", powerup_cases("trade_powerup"))], ("typ",), POWERUP_POINTS).splitlines()
    assert lines[0] == "| variant | typ, 85 C, 1.08 V | typ, -40 C, 1.32 V | worst of every run | ones, range (%) |"
    assert lines[2] == "| chosen | 4.00 (6.00) | 2.00 (3.00) | 6.00 | 47.0 to 52.5 |"


def test_powerup_count_of_draws_is_checked():
    with pytest.raises(ValueError, match="2 runs at typ 85 C 1.08 V, expected 4"):
        powerup_cases("trade_powerup", draws=4)


def test_powerup_run_at_another_point_fails():
    with pytest.raises(ValueError, match="not asked for"):
        powerup_cases("trade_powerup", points=((85.0, 1.08),))


def test_powerup_run_without_flips_fails():
    with pytest.raises(ValueError, match="no flip_pct"):
        powerup_cases("trade_powerup_no_flips", points=((85.0, 1.08),), folders=("hot",))


def test_powerup_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        powerup_cases("trade_powerup_garbled", points=((85.0, 1.08),), folders=("hot",))


def test_powerup_missing_folder_fails():
    with pytest.raises(FileNotFoundError):
        powerup_cases("trade_powerup_absent")


def test_unknown_variant_fails():
    from measure.trade import main
    with pytest.raises(ValueError, match="unknown variants: nocell"):
        main(["trade", str(CASES), "--variants", "chosen,nocell"])


def test_a_rerun_replaces_the_same_draws():
    cold = ((-40.0, 1.32),)
    runs = powerup_cases("trade_powerup_rerun", points=cold, folders=("cold", "fine"))
    assert [figure["flip_pct"] for figure in runs[("typ", -40.0, 1.32)]] == [1.5, 2.5]


def test_a_stopped_run_without_a_rerun_fails():
    with pytest.raises(FileNotFoundError):
        powerup_cases("trade_powerup_rerun", points=((-40.0, 1.32),), folders=("cold",))
