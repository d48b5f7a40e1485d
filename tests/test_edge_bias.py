import pytest

from conftest import CASES
from measure import edge_bias
from measure.edge_bias import biases, find_trips, final_states, tilted_netlist, worst
from model.block import SimulationError


def read(name):
    return (CASES / name).read_text()


# tilt sources in the netlist

def test_every_qb_pull_up_gets_its_source_in_either_orientation():
    text = tilted_netlist(read("edge_bias_array.spice"), rows=2, columns=2)
    lines = text.splitlines()
    assert "X1 xbit_0_0_qb xbit_0_0_tilt VDDA VDDA sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u " \
        "w=0.15u l=0.35u pre_layout=0" in lines
    assert "X11 VDDA xbit_0_1_tilt xbit_0_1_qb VDDA sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u " \
        "w=0.15u l=0.35u pre_layout=0" in lines
    sources = [line for line in lines if line.startswith("vtilt_")]
    assert sorted(sources) == [f"vtilt_{row}_{column} xbit_{row}_{column}_tilt xbit_{row}_{column}_q dc 0"
                               for row in (0, 1) for column in (0, 1)]

    # the tilt sits before .ends, and Q's own pull-up keeps its gate on QB
    assert lines.index(sources[-1]) < lines.index(".ends gibkeysram_array")
    assert "X0 xbit_0_0_q xbit_0_0_qb VDDA VDDA sg13_lv_pmos" in text
    assert text.count("_tilt") == 8


def test_a_missing_or_doubled_pull_up_is_refused():
    with pytest.raises(ValueError, match="r1c0"):
        tilted_netlist(read("edge_bias_array_no_pull_up.spice"), rows=2, columns=2)
    with pytest.raises(ValueError, match="r0c1"):
        tilted_netlist(read("edge_bias_array_two_pull_ups.spice"), rows=2, columns=2)


def test_an_array_of_another_size_is_refused():
    with pytest.raises(ValueError, match="4 cells"):
        tilted_netlist(read("edge_bias_array.spice"), rows=3, columns=2)


# power-up values of a run

def test_final_states_known_answer():
    values, thermometer = final_states(CASES / "edge_bias_run.txt", 2)
    assert list(values) == [1, -1]
    assert thermometer == pytest.approx(0.3096)


@pytest.mark.parametrize("name", ["edge_bias_run_undecided.txt", "edge_bias_run_garbled.txt",
                                  "edge_bias_run_short_row.txt", "edge_bias_run_missing.txt"])
def test_undecided_garbled_or_missing_run_fails(name):
    with pytest.raises(SimulationError):
        final_states(CASES / name, 2)


# bisection

def race(trips, calls):
    """A stand-in for the array: each cell powers up with Q high above its own trip tilt."""
    def decide(tilts):
        calls.append(dict(tilts))
        return {cell: 1 if tilts[cell] > trips[cell] else -1 for cell in trips}
    return decide


def test_bisection_finds_each_trip_within_the_resolution():
    trips = {(0, 0): 3.37, (7, 7): -0.52, (0, 15): -11.9}
    calls = []
    brackets, runs = find_trips(race(trips, calls), list(trips))
    for cell, value in trips.items():
        low, high = brackets[cell]
        assert low < value <= high
        assert high - low <= 0.1
        assert edge_bias.trip(brackets[cell]) == pytest.approx(value, abs=0.05)
    assert runs == len(calls) == 11


def test_bisection_widens_for_a_far_trip_and_keeps_bracketed_cells_still():
    trips = {(0, 0): 2.0, (0, 15): 40.0}
    calls = []
    brackets, runs = find_trips(race(trips, calls), list(trips))
    assert edge_bias.trip(brackets[(0, 15)]) == pytest.approx(40.0, abs=0.05)
    assert edge_bias.trip(brackets[(0, 0)]) == pytest.approx(2.0, abs=0.05)
    assert [call[(0, 15)] for call in calls[:6]] == [-16, 16, -32, 32, -64, 64]
    assert all(call[(0, 0)] == 0.0 for call in calls[2:6])
    assert runs == 6 + 11


def test_bisection_refuses_a_trip_out_of_reach_or_a_reversed_cell():
    with pytest.raises(SimulationError, match="r0c15"):
        find_trips(race({(0, 15): 70.0}, []), [(0, 15)])

    def reversed_cell(tilts):
        return {cell: -1 if tilt > 1.0 else 1 for cell, tilt in tilts.items()}
    with pytest.raises(SimulationError, match="against its tilt"):
        find_trips(reversed_cell, [(7, 7)])


# biases against the inner cell

def test_bias_is_edge_trip_minus_inner_trip_averaged_over_the_paired_backgrounds():
    trips = {
        "balanced": {(7, 7): 0.5, (0, 15): 6.5, (0, 0): -1.5},
        "drawn": {(7, 7): 1.0, (0, 15): 5.0, (0, 0): -3.0},
        "inverse": {(7, 7): -1.0, (0, 15): 3.0, (0, 0): 1.0},
    }
    result = biases(trips, inner=(7, 7), edges=[(0, 15), (0, 0)])
    assert result[(0, 15)] == pytest.approx((4.0, 6.0))
    assert result[(0, 0)] == pytest.approx((-1.0, -2.0))


def test_worst_bias_is_picked_by_magnitude_in_either_order():
    assert worst({(0, 15): -4.2, (0, 0): 1.5}) == ((0, 15), -4.2)
    assert worst({(0, 0): 1.5, (0, 15): -4.2}) == ((0, 15), -4.2)
    assert worst({(0, 0): 4.2, (0, 15): -1.5}) == ((0, 0), 4.2)
    with pytest.raises(ValueError):
        worst({})


def test_paired_backgrounds_are_one_draw_and_its_inverse():
    tested = [(7, 7), (0, 15)]
    drawn = edge_bias.background("drawn", tested)
    inverse = edge_bias.background("inverse", tested)
    assert len(drawn) == 254 and (7, 7) not in drawn
    assert all(inverse[cell] == -drawn[cell] for cell in drawn)
    assert edge_bias.background("drawn", tested) == drawn
    assert set(edge_bias.background("balanced", tested).values()) == {0.0}
    assert 10 < (sum(value ** 2 for value in drawn.values()) / len(drawn)) ** 0.5 < 17
    with pytest.raises(ValueError):
        edge_bias.background("random", tested)


def test_main_fails_without_a_netlist(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "edge_bias_missing.spice"))
    assert edge_bias.main() == 1
    assert capsys.readouterr().out == ""


def test_figures_known_answer():
    cells = [(7, 7), (0, 15), (15, 0), (0, 0), (0, 7), (7, 15)]
    trips = {
        "balanced": dict(zip(cells, [0.0, -1.5, 1.5, 3.9, 1.2, -2.5])),
        "drawn": dict(zip(cells, [-0.2, -1.7, 1.5, 3.7, 1.5, -2.2])),
        "inverse": dict(zip(cells, [0.4, -1.4, 1.5, 4.1, 0.9, -2.7])),
    }
    values = dict(edge_bias.figures(trips, 33, [30.0, 40.0], 0.3096))
    assert values["sigma_mv"] == pytest.approx(13.58, abs=0.01)
    assert values["bias_mv_r0c15"] == pytest.approx(-1.65)
    assert values["bias_balanced_mv_r0c15"] == pytest.approx(-1.5)
    assert values["bias_mv_r0c0"] == pytest.approx(3.8)
    assert values["bias_sigma_r0c0"] == pytest.approx(3.8 / 13.58, abs=1e-3)
    assert (values["bias_worst_row"], values["bias_worst_column"]) == (0, 0)
    assert values["bias_worst_mv"] == pytest.approx(3.8)
    assert values["trip_mv_inverse_r7c7"] == pytest.approx(0.4)
    assert values["runs"] == 33 and values["run_seconds"] == pytest.approx(35.0)
    assert values["therm_mv"] == pytest.approx(309.6)
