import json
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import CASES, ROOT
from measure.layout_rules import FAR_UM, measure


def build(name, folder):
    """Writes the case's rectangles (um) as a GDS, with each instance's shapes in a cell of their own."""
    case = json.loads((CASES / f"rules_{name}.json").read_text())
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(case["cell"])

    def draw(cell, shapes):
        for shape in shapes:
            cell.shapes(layout.layer(*shape["layer"])).insert(kdb.DBox(*shape["box"]))

    draw(top, case["shapes"])
    for instance in case.get("instances", []):
        child = layout.create_cell(instance["cell"])
        draw(child, instance["shapes"])
        top.insert(kdb.DCellInstArray(child.cell_index(), kdb.DTrans(*instance["at"])))

    path = folder / f"{name}.gds"
    layout.write(str(path))
    return path


def run(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "measure.layout_rules", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


@pytest.fixture
def figures(tmp_path):
    return lambda name, **options: measure(str(build(name, tmp_path)), **options)


# LU.a and LU.b
# far corner (30, 0) of the strip to the tie's corner (-0.5, 4)
ONE_TIE_UM = (30.5 ** 2 + 4 ** 2) ** 0.5


def test_far_end_of_p_strip_from_one_well_tie(figures):
    result = figures("lua_one_tie")
    assert result["lua_reach_um"] == pytest.approx(ONE_TIE_UM, abs=0.1)
    assert result["lua_violations"] > 0
    assert result["lub_violations"] == 0


def test_well_ties_at_both_ends_halve_the_reach(figures):
    # the worst point (15.1, 0) lies inside a piece, and the second tie is an instance
    result = figures("lua_two_ties")
    assert result["lua_reach_um"] == pytest.approx((15.6 ** 2 + 4 ** 2) ** 0.5, abs=0.1)
    assert result["lua_violations"] == 0


def test_well_tie_without_contact_is_ignored(figures):
    result = figures("lua_bare_tie")
    assert result["lua_reach_um"] == pytest.approx(ONE_TIE_UM, abs=0.1)
    assert result["lua_violations"] > 0


def test_well_tie_in_another_well_is_ignored(figures):
    # the tie of the small well lies 3.6 um from the strip's end
    result = figures("lua_other_well")
    assert result["lua_reach_um"] == pytest.approx((30.7 ** 2 + 4 ** 2) ** 0.5, abs=0.1)
    assert result["lua_violations"] > 0


def test_p_active_outside_nwell_is_not_counted(figures):
    result = figures("lua_pwell")
    assert result["lua_reach_um"] == pytest.approx((15.5 ** 2 + 4 ** 2) ** 0.5, abs=0.1)
    assert result["lua_violations"] == 0


def test_p_active_without_well_tie_fails(figures):
    result = figures("lua_no_tie")
    assert result["lua_reach_um"] == FAR_UM
    assert result["lua_violations"] > 0
    assert any(note.startswith("LU.a: P+ active in the NWell") for note in result["notes"])


@pytest.mark.parametrize("name", ["lua_lower_well_worse", "lua_upper_well_worse"])
def test_worst_well_is_taken_in_either_order(figures, name):
    result = figures(name)
    assert result["lua_reach_um"] == pytest.approx(ONE_TIE_UM, abs=0.1)
    assert result["lua_violations"] > 0


def test_far_end_of_strip_from_one_tie(figures):
    result = figures("lub_one_tie")
    assert result["lub_reach_um"] == pytest.approx(ONE_TIE_UM, abs=0.1)
    assert result["lub_violations"] > 0


def test_ties_at_both_ends_halve_the_reach(figures):
    # the worst point (15.1, 0) lies inside a piece, not at a corner, and the second tie is an instance
    result = figures("lub_two_ties")
    assert result["lub_reach_um"] == pytest.approx((15.6 ** 2 + 4 ** 2) ** 0.5, abs=0.1)
    assert result["lub_violations"] == 0


def test_tie_without_contact_is_ignored(figures):
    result = figures("lub_bare_tie")
    assert result["lub_reach_um"] == pytest.approx(ONE_TIE_UM, abs=0.1)
    assert result["lub_violations"] > 0


def test_n_active_in_nwell_is_not_counted(figures):
    result = figures("lub_nwell")
    assert result["lub_reach_um"] == pytest.approx((15.5 ** 2 + 4 ** 2) ** 0.5, abs=0.1)
    assert result["lub_violations"] == 0


def test_n_active_without_tie_fails(figures):
    result = figures("lub_no_tie")
    assert result["lub_reach_um"] == FAR_UM
    assert result["lub_violations"] > 0


# wide-line spacing
@pytest.mark.parametrize("name, space, violations", [
    ("m1_wide_close", 0.20, 1),
    ("m1_wide_clear", 0.22, 0),
    ("m1_wide_short_run", FAR_UM, 0),
    ("m2_wide_close", 0.23, 1),
    ("m2_narrow", FAR_UM, 0),
    ("m3_very_wide", 0.5, 1),
    # M1.e and M1.f against the near line only: the line behind it at 0.52 um is shielded
    ("m1_wide_behind", 0.18, 2),
    ("m1_m2_metal1_worse", 0.20, 2),
    ("m1_m2_metal2_worse", 0.21, 2),
])
def test_wide_line_space(figures, name, space, violations):
    result = figures(name)
    assert result["wide_space_um"] == pytest.approx(space, abs=1e-3)
    assert result["wide_space_violations"] == violations
    assert result["lua_reach_um"] == 0.0
    assert result["lub_reach_um"] == 0.0
    if space == FAR_UM:
        assert any(note.startswith("wide spacing") for note in result["notes"])


# command line
def test_command_line_prints_figures_and_fails_on_violation(tmp_path):
    case = build("m1_wide_close", tmp_path)
    done = run(case)
    assert done.returncode == 0
    assert done.stdout.splitlines() == [
        "lua_reach_um = 0.000",
        "lua_violations = 0",
        "lub_reach_um = 0.000",
        "lub_violations = 0",
        "wide_space_um = 0.200",
        "wide_space_violations = 1",
        "fail: wide-line spacing: 1 edge pairs too close",
    ]
    assert "note: LU.a: no P+ active" in done.stderr
    assert "note: LU.b: no N+ active" in done.stderr
    assert run(case, "--check").returncode == 1
    assert run(build("m1_wide_clear", tmp_path), "--check").returncode == 0


def test_command_line_fails_on_well_tie_reach(tmp_path):
    done = run(build("lua_one_tie", tmp_path), "--check")
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert lines[0] == f"lua_reach_um = {ONE_TIE_UM:.3f}"
    assert lines[1].startswith("lua_violations = ")
    assert int(lines[1].split("=")[1]) > 0
    assert [line for line in lines if line.startswith("fail:")] == [
        f"fail: LU.a: P+ active up to {ONE_TIE_UM:.3f} um from a well tie"]
    assert run(build("lua_two_ties", tmp_path), "--check").returncode == 0


def test_unreadable_input_or_cell_exits_2(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    good = build("m1_wide_clear", tmp_path)
    for arguments in [(tmp_path / "missing.gds",), (garbled,), (good, "--cell", "no_such_cell")]:
        done = run(*arguments)
        assert done.returncode == 2, arguments
        assert done.stdout == ""
        assert done.stderr.strip()


def test_several_top_cells_need_a_name(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("left")
    layout.create_cell("right")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    with pytest.raises(ValueError):
        measure(str(path))
    result = measure(str(path), cell_name="left")
    assert result["lua_reach_um"] == 0.0
    assert result["lub_reach_um"] == 0.0


# the drawn array
@pytest.fixture(scope="module")
def array_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("array") / "gibkeysram_array.gds"
    script = ROOT / "layout" / "gibkeysram_array.py"
    subprocess.run([sys.executable, str(script), str(path)], check=True, timeout=60)
    return path


def test_drawn_array_reaches_half_the_gap_between_tie_rows(array_gds):
    # the tie rows face each other across 39.42 um, and both kinds of active span the middle
    result = measure(str(array_gds))
    for rule in ("lua", "lub"):
        assert result[f"{rule}_reach_um"] == pytest.approx(19.71, abs=0.005)
        assert result[f"{rule}_violations"] == 0


def test_drawn_array_keeps_fill_off_without_obstructing_extraction(array_gds):
    layout = kdb.Layout()
    layout.read(str(array_gds))
    top = layout.top_cell()
    drawn = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        drawn[info.layer, info.datatype] = index
    for layer in [(160, 0), (50, 23), (67, 23), (126, 23), (134, 23)]:
        assert kdb.Region(top.shapes(drawn[layer])).bbox() == top.bbox(), layer

    # Magic reads these as obstructions and loses the coupling around every wire beside them
    for layer in [(1, 23), (5, 23), (8, 23), (10, 23), (30, 23)]:
        assert layer not in drawn or top.shapes(drawn[layer]).is_empty(), layer
