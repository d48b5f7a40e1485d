import math
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT
from model import block, equations
from model.__main__ import evaluate, label, main
from model.block import PointResult, SimulationError
from model.equations import Joint


def correlated(rho, count, seed, mean_enroll=0.0, mean_point=0.0):
    generator = np.random.default_rng(seed)
    enroll = generator.standard_normal(count)
    point = rho * enroll + math.sqrt(1.0 - rho ** 2) * generator.standard_normal(count)
    return 0.02 * enroll + mean_enroll, 0.03 * point + mean_point


# flip fraction

@pytest.mark.parametrize("rho", [0.0, 0.5, 0.891, 0.969, 0.999, -0.6])
def test_zero_means_give_arccos_over_pi(rho):
    joint = Joint(0.0, 0.0, 1.0, 2.0, rho)
    assert equations.flip_fraction(joint) == pytest.approx(math.acos(rho) / math.pi, abs=1e-6)


def test_fitted_synthetic_correlation_gives_its_flip_fraction():
    for rho in (0.95, 0.8):
        enroll, point = correlated(rho, 200000, seed=1)
        joint = equations.fit(enroll, point)
        assert joint.rho == pytest.approx(rho, abs=0.005)
        assert 100 * equations.flip_fraction(joint) == pytest.approx(100 * math.acos(rho) / math.pi, abs=0.5)


def test_nonzero_means_match_a_count_of_sign_changes():
    for means in ((0.006, -0.009), (-0.006, 0.012)):
        enroll, point = correlated(0.9, 200000, seed=2, mean_enroll=means[0], mean_point=means[1])
        counted = 100 * np.mean(np.sign(enroll) != np.sign(point))
        predicted = 100 * equations.flip_fraction(equations.fit(enroll, point))
        assert predicted == pytest.approx(counted, abs=0.5)
        assert abs(predicted - 100 * math.acos(0.9) / math.pi) > 2


def test_both_below_known_values():
    assert equations.both_below(0.0, 0.0, 0.0) == pytest.approx(0.25, abs=1e-9)
    assert equations.both_below(1.0, -0.5, 0.0) == pytest.approx(0.8413447 * 0.3085375, abs=1e-6)
    assert equations.both_below(0.7, 0.7, 1.0) == pytest.approx(0.7580363, abs=1e-5)
    assert equations.both_below(0.7, -0.3, 1.0) == pytest.approx(0.3820886, abs=1e-4)
    with pytest.raises(ValueError):
        equations.both_below(0.0, 0.0, 1.2)


def test_fit_refuses_bad_offsets():
    with pytest.raises(ValueError):
        equations.fit([0.1, 0.2], [0.1, 0.2])
    with pytest.raises(ValueError):
        equations.fit([0.1, 0.2, 0.3], [0.1, 0.2])
    with pytest.raises(ValueError):
        equations.fit([0.1, 0.1, 0.1], [0.1, 0.2, 0.3])
    with pytest.raises(ValueError):
        equations.fit([0.1, float("nan"), 0.3], [0.1, 0.2, 0.3])


# noise

def test_noise_as_large_as_the_offsets_halves_the_correlation():
    joint = Joint(0.0, 0.0, 0.01, 0.01, 1.0)
    noisy = equations.with_noise(joint, 0.01, 0.01)
    assert noisy.rho == pytest.approx(0.5)
    assert equations.flip_fraction(noisy) == pytest.approx(1.0 / 3.0, abs=1e-6)


def test_noise_goes_to_its_own_point():
    joint = Joint(0.0, 0.0, 0.01, 0.02, 1.0)
    noisy = equations.with_noise(joint, 0.01, 0.0)
    assert noisy.sigma_enroll == pytest.approx(0.01 * math.sqrt(2))
    assert noisy.sigma_point == pytest.approx(0.02)
    assert equations.flip_fraction(noisy) == pytest.approx(0.25, abs=1e-6)
    with pytest.raises(ValueError):
        equations.with_noise(joint, -0.001, 0.0)


# race offsets and their noise

def test_thermal_voltage():
    assert equations.thermal_voltage(25.0) == pytest.approx(25.693e-3, rel=1e-4)
    assert equations.thermal_voltage(85.0) == pytest.approx(30.863e-3, rel=1e-4)


def test_race_offset_is_the_log_of_the_current_ratio():
    offsets = equations.race_offsets([math.e * 1e-9, 1e-9, 2e-9], [1e-9, math.e * 1e-9, 2e-9], 25.0)
    thermal = equations.thermal_voltage(25.0)
    assert offsets == pytest.approx([thermal, -thermal, 0.0], abs=1e-12)
    hot = equations.race_offsets([4e-9], [1e-9], 85.0)
    assert hot[0] == pytest.approx(equations.thermal_voltage(85.0) * math.log(4.0))


@pytest.mark.parametrize("charging_q, charging_qb", [
    ([1e-9, 0.0], [1e-9, 1e-9]),
    ([1e-9, 1e-9], [1e-9, -2e-10]),
    ([1e-9, float("nan")], [1e-9, 1e-9]),
    ([1e-9, 1e-9], [1e-9]),
])
def test_race_offset_refuses_bad_currents(charging_q, charging_qb):
    with pytest.raises(ValueError):
        equations.race_offsets(charging_q, charging_qb, 25.0)


def test_race_noise_adds_the_relative_noise_of_both_nodes():
    thermal = equations.thermal_voltage(25.0)
    assert equations.race_noise(3e-11, 4e-11, 1e-9, 1e-9, 25.0) == pytest.approx(0.05 * thermal)
    assert equations.race_noise(4e-11, 3e-11, 2e-9, 1e-9, 25.0) == pytest.approx(math.hypot(0.02, 0.03) * thermal)
    assert equations.race_noise(3e-11, 4e-11, 1e-9, 2e-9, 25.0) == pytest.approx(math.hypot(0.03, 0.02) * thermal)
    with pytest.raises(ValueError):
        equations.race_noise(-1e-11, 1e-11, 1e-9, 1e-9, 25.0)
    with pytest.raises(ValueError):
        equations.race_noise(1e-11, 1e-11, 1e-9, 0.0, 25.0)


def test_race_band_is_a_quarter_of_the_regeneration_rate():
    assert equations.race_band(60e-9, 2e-15) == pytest.approx(7.5e6)
    assert equations.race_band(20e-9, 2.2e-15) == pytest.approx(20e-9 / 8.8e-15)
    for conductance in (0.0, -1e-9):
        with pytest.raises(ValueError):
            equations.race_band(conductance, 2e-15)


# key failure after BCH[255,21,111]

@pytest.mark.parametrize("p, failure", [
    (0.15, 1.94e-3),
    (0.12, 5.5e-6),
    (0.1135, 9.9e-7),
    (0.08, 4.0e-12),
])
def test_key_failure_tail(p, failure):
    assert 10 ** equations.key_failure_log10(p) == pytest.approx(failure, rel=0.02)


def test_key_failure_near_one_in_a_million():
    assert -6.2 < equations.key_failure_log10(0.113) < -5.9


def test_key_failure_refuses_a_probability_out_of_range():
    for p in (0.0, -0.1, 1.5):
        with pytest.raises(ValueError):
            equations.key_failure_log10(p)
    assert equations.key_failure_log10(1.0) == 0.0


# worst point

def test_worst_point_in_both_orders():
    assert equations.worst_point({"m40c_1v08": 2.0, "85c_1v08": 5.0}) == "85c_1v08"
    assert equations.worst_point({"85c_1v08": 5.0, "m40c_1v08": 2.0}) == "85c_1v08"
    assert equations.worst_point({"m40c_1v08": 5.0, "85c_1v08": 2.0}) == "m40c_1v08"
    with pytest.raises(ValueError):
        equations.worst_point({})
    with pytest.raises(ValueError):
        equations.worst_point({"a": 1.0, "b": float("nan")})


def synthetic_points(order):
    enroll_offsets, _ = correlated(0.9, 64, seed=3)
    generator = np.random.default_rng(4)
    enroll = PointResult(25.0, 1.2, 0.55, 0.315, enroll_offsets, np.sign(enroll_offsets),
                         0.002, 1000.0, 2e7, -3 * enroll_offsets, 0.34, 0.075, 5e6)
    points = []
    for (temp, vdd), rho in zip(block.POINTS, (0.999, 0.98, 0.9, 0.995)):
        offsets = rho * enroll_offsets + math.sqrt(1 - rho ** 2) * 0.02 * generator.standard_normal(64)
        points.append(PointResult(temp, vdd, 0.5, 0.3, offsets, np.sign(offsets), 0.0025, 900.0, 2e7,
                                  -offsets, 0.3, 0.06, 4e6))
    return enroll, (points if order else points[::-1])


def test_evaluate_takes_the_worst_point_in_both_orders():
    for order in (True, False):
        enroll, points = synthetic_points(order)
        figures, estimates = evaluate(enroll, points, 0.0)
        figures = dict(figures)
        estimates = dict(estimates)
        third = label(*block.POINTS[2])
        assert (figures["worst_temp_c"], figures["worst_vdd_v"]) == block.POINTS[2]
        assert figures["flip_pct"] == pytest.approx(figures[f"flip_pct_{third}"])
        assert figures["flip_pct"] == max(figures[f"flip_pct_{label(*point)}"] for point in block.POINTS)
        assert figures["rho_min"] == pytest.approx(figures[f"rho_{third}"])
        assert figures["sign_agreement_pct"] == pytest.approx(100.0)
        assert figures["sign_agreement_trip_pct"] == pytest.approx(0.0)
        assert figures["sigma_trip_mv"] == pytest.approx(3 * figures["sigma_offset_mv"])
        assert figures["seed_mv_25c_1v20"] == pytest.approx(340.0)
        assert estimates["noise_band_mhz_25c_1v20"] == pytest.approx(5.0)
        assert estimates["flip_noise_pct"] > figures["flip_pct"]
        assert estimates["key_fail_log10"] == pytest.approx(
            equations.key_failure_log10(estimates["flip_noise_pct"] / 100))


def test_point_labels():
    assert label(-40.0, 1.08) == "m40c_1v08"
    assert label(85.0, 1.32) == "85c_1v32"
    assert label(25.0, 1.2) == "25c_1v20"


# block measurements

def test_trip_point_of_a_known_curve():
    force, table = block.read_pairs(CASES / "model_sweep_known.txt", 2)
    assert table[0, 0] == pytest.approx(0.315)
    assert block.trip_point(force, table[:, 1]) == pytest.approx(0.4 / 3)


def test_trip_point_needs_one_falling_crossing():
    force = np.linspace(0.0, 0.5, 101)
    with pytest.raises(SimulationError):
        block.trip_point(force, 0.1 + 2 * force)
    with pytest.raises(SimulationError):
        block.trip_point(force, np.full_like(force, 0.6))


def test_offset_sign_follows_the_higher_trip_point():
    force = np.linspace(0.0, 0.5, 501)
    left = block.trip_point(force, np.clip(0.5 - 10 * (force - 0.26), 0, 0.5))
    right = block.trip_point(force, np.clip(0.5 - 10 * (force - 0.24), 0, 0.5))
    assert left - right == pytest.approx(0.02 * 10 / 11, abs=1e-9)


@pytest.mark.parametrize("name", [
    "model_sweep_garbled.txt",
    "model_sweep_short_row.txt",
    "model_sweep_nan.txt",
    "model_sweep_two_rows.txt",
    "model_sweep_absent.txt",
])
def test_bad_simulator_output_fails(name):
    with pytest.raises(SimulationError):
        block.read_pairs(CASES / name, 2)


def test_wrong_vector_count_fails():
    with pytest.raises(SimulationError):
        block.read_pairs(CASES / "model_sweep_known.txt", 3)


def test_separation_supply_of_a_known_ramp():
    supply = np.linspace(0.0, 1.2, 1201)
    rising = np.maximum(0.0, supply - 0.5) * 2
    split = np.column_stack([rising, -rising, np.maximum(0.0, supply - 0.6) * 2])
    supplies = block.separation_supplies(supply, split)
    assert supplies[0] == pytest.approx(1 / 1.9, abs=1e-6)
    assert supplies[1] == pytest.approx(1 / 1.9, abs=1e-6)
    assert supplies[2] == pytest.approx(1.2 / 1.9, abs=1e-6)
    with pytest.raises(SimulationError):
        block.separation_supplies(supply, np.column_stack([rising, 0.01 * supply]))


def test_first_crossing_of_a_fixed_threshold():
    time = np.linspace(0.0, 100e-9, 1001)
    split = np.column_stack([1e-4 * np.exp(time / 20e-9), -1e-4 * np.exp(time / 10e-9)])
    crossings = block.first_crossings(time, split, 1e-3)
    assert crossings == pytest.approx([20e-9 * math.log(10), 10e-9 * math.log(10)], rel=1e-3)
    with pytest.raises(SimulationError):
        block.first_crossings(time, split, 1.0)


def test_level_at_a_supply():
    supply = np.append(np.linspace(0.0, 1.2, 121), np.full(10, 1.2))
    level = np.column_stack([0.2 * supply, 0.3 * supply, 0.22 * supply])
    assert block.level_at(supply, level, 0.345) == pytest.approx(0.22 * 0.345)
    with pytest.raises(SimulationError):
        block.level_at(supply, level, 1.3)


def test_node_current_from_link_currents():
    force = np.array([0.058, 0.060, 0.062])
    table = np.column_stack([-1e-9 - 20e-9 * (force - 0.06), 4e-10 + 0 * force])
    assert block.node_current(force, table, 0.061) == pytest.approx([1.02e-9, -4e-10])
    with pytest.raises(SimulationError):
        block.node_current(force, table, 0.065)


def test_split_conductance_and_capacitance_of_known_tables():
    shift, table = block.read_pairs(CASES / "model_standin" / "conductance.txt", 4)
    assert block.split_conductance(shift, table) == pytest.approx([60e-9, 20e-9])
    with pytest.raises(SimulationError):
        block.split_conductance(np.zeros(3), table)
    frequency, table = block.read_pairs(CASES / "model_standin" / "capacitance.txt", 4)
    assert block.split_capacitance(frequency, table) == pytest.approx([2.0e-15, 2.2e-15])
    with pytest.raises(SimulationError):
        block.split_capacitance(frequency * 2, table)


def test_power_up_values():
    split = np.array([[0.0, 0.0], [0.3, -0.2], [1.2, -1.19]])
    assert list(block.power_up_values(split, 1.2)) == [1.0, -1.0]
    with pytest.raises(SimulationError):
        block.power_up_values(np.array([[0.0, 0.0], [1.2, 0.4]]), 1.2)


def test_unity_gain_of_one_pole():
    frequency = np.logspace(0, 12, 241)
    gain = 20 / np.sqrt(1 + (frequency / 1e6) ** 2)
    low, bandwidth = block.unity_gain(frequency, gain)
    assert low == pytest.approx(20, rel=1e-6)
    assert bandwidth == pytest.approx(1e6 * math.sqrt(399), rel=0.01)
    with pytest.raises(SimulationError):
        block.unity_gain(frequency, 0.8 / np.sqrt(1 + (frequency / 1e6) ** 2))


def test_band_noise_of_a_white_density():
    frequency = np.logspace(-2, 7, 181)
    assert block.band_noise(frequency, np.full(181, 1e-7), 1e6) == pytest.approx(1e-4, rel=0.01)
    assert block.band_noise(frequency, np.full(181, 2e-7), 4e6) == pytest.approx(4e-4, rel=0.01)
    assert block.band_noise(frequency, np.full(181, 1e-7), 3.7e6) == pytest.approx(1e-7 * math.sqrt(3.7e6), rel=0.01)


def test_band_noise_of_a_flicker_density():
    frequency = np.logspace(0, 6, 121)
    density = 1e-6 / np.sqrt(frequency)
    assert block.band_noise(frequency, density, 1e6) == pytest.approx(1e-6 * math.sqrt(math.log(1e6)), rel=0.01)


def test_band_noise_refuses_a_short_or_bad_sweep():
    frequency = np.logspace(0, 6, 121)
    with pytest.raises(SimulationError):
        block.band_noise(frequency, np.full(121, 1e-7), 2e6)
    with pytest.raises(SimulationError):
        block.band_noise(frequency[::-1], np.full(121, 1e-7), 1e5)
    with pytest.raises(SimulationError):
        block.band_noise(frequency, np.zeros(121), 1e5)


# the cell and the deck

def test_ports_of_the_present_cell():
    text = (ROOT / "cells" / "gibkeysram_bitcell.spice").read_text()
    ports = block.cell_ports(text)
    assert ports == ["bl", "blb", "wl", "vdda", "vss"]
    lines = block.deck("header.spice", "cells.spice", ports).splitlines()
    assert "x0 0 0 0 vdda 0 gibkeysram_bitcell" in lines
    assert sum(line.startswith("x") and line.endswith("gibkeysram_bitcell") for line in lines) == 64
    assert "rleft63 forceb x63.qb 1e18 noisy=0" in lines
    assert "rright63 force x63.q 1e18 noisy=0" in lines
    assert "vdiff forceb force dc 0 ac 0" in lines


def test_ports_in_another_order():
    ports = block.cell_ports((CASES / "model_cell_reordered.spice").read_text())
    assert ports == ["vdda", "vss", "wl", "bl", "blb"]
    assert "x5 vdda 0 0 0 0 gibkeysram_bitcell" in block.deck("h", "n", ports).splitlines()


@pytest.mark.parametrize("name", [
    "model_cell_no_qb.spice",
    "model_cell_extra_port.spice",
    "model_cell_other_name.spice",
])
def test_cell_that_does_not_fit_fails(name):
    with pytest.raises(ValueError):
        block.cell_ports((CASES / name).read_text())


# the simulator session, against a stand-in that answers like ngspice

STAND_IN = r"""
import sys
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "tran":
        print("doAnalyses: TRAN:  Timestep too small; time = 1e-07, timestep = 1e-21", flush=True)
    elif words[0] == "wrdata":
        with open(words[1], "w") as handle:
            handle.write("0 1\n1 2\n2 3\n")
    elif words[0] == "end":
        sys.exit(3)
    elif words[0] == "quit":
        break
"""


# answers each wrdata with the case file named by the output's first word, and writes nothing
# where the case folder has no such file
SERVING_STAND_IN = r"""
import os, shutil, sys
folder = sys.argv[1]
for line in sys.stdin:
    words = line.split()
    if not words:
        continue
    if words[0] == "echo":
        print(" ".join(words[1:]), flush=True)
    elif words[0] == "wrdata":
        case = os.path.join(folder, words[1].split("_")[0] + ".txt")
        if os.path.exists(case):
            shutil.copy(case, words[1])
    elif words[0] == "quit":
        break
"""


def served_block(tmp_path, folder):
    simulator = block.Simulator(str(tmp_path), (sys.executable, "-c", SERVING_STAND_IN, str(CASES / folder)))
    return simulator, block.Block(simulator, cells=2)


def test_currents_of_both_nodes_at_the_level(tmp_path):
    simulator, cells = served_block(tmp_path, "model_standin")
    charging_q, charging_qb = cells.currents("enroll", 0.3, 0.061)
    assert charging_q == pytest.approx([1.02e-9, 0.51e-9])
    assert charging_qb == pytest.approx([0.41e-9, 1.53e-9])
    assert simulator.close() == 0


def test_current_noise_of_a_white_spectrum(tmp_path):
    simulator, cells = served_block(tmp_path, "model_standin")
    noise_q, noise_qb = cells.current_noise("enroll", 0.3, 0.06, 1e6)
    assert noise_q == pytest.approx(2e-14 * math.sqrt(1e6), rel=1e-3)
    assert noise_qb == pytest.approx(noise_q)
    simulator.close()


def test_point_from_served_outputs(tmp_path):
    simulator, cells = served_block(tmp_path, "model_standin")
    point = cells.point("enroll", 25.0, 1.2)
    simulator.close()

    # split 2 (V - 0.3) passes 1% of V at 0.6 / 1.99 V and 10% at 0.6 / 1.9 V, level 0.2 V
    seed = 0.6 / 1.99
    assert point.seed == pytest.approx(seed)
    assert point.level == pytest.approx(0.2 * seed)
    assert point.supply == pytest.approx(0.6 / 1.9)
    assert list(point.power_up) == [1.0, -1.0]

    level = 0.2 * seed - 0.06
    charging_q = np.array([1.0e-9 + 20e-9 * level, 0.5e-9 + 10e-9 * level])
    charging_qb = np.array([0.4e-9 + 10e-9 * level, 1.5e-9 + 30e-9 * level])
    thermal = equations.thermal_voltage(25.0)
    assert point.offsets == pytest.approx(thermal * np.log(charging_q / charging_qb))
    assert point.offsets[0] > 0 > point.offsets[1]
    assert point.band == pytest.approx(60e-9 / (4 * 2e-15))
    noise = 2e-14 * math.sqrt(point.band)
    assert point.noise == pytest.approx(thermal * math.hypot(noise / charging_q[0], noise / charging_qb[0]), rel=1e-3)
    assert point.trip_offsets == pytest.approx([0.0, 0.0], abs=1e-12)
    assert point.thermometer == pytest.approx(0.315)


def test_garbled_or_missing_outputs_fail(tmp_path):
    simulator, cells = served_block(tmp_path, "model_standin_garbled")
    with pytest.raises(SimulationError, match="not a number"):
        cells.currents("enroll", 0.3, 0.061)
    with pytest.raises(SimulationError, match="not written"):
        cells.regeneration("enroll", 0.3, 0.061)
    simulator.close()


def test_session_passes_a_clean_step(tmp_path):
    simulator = block.Simulator(str(tmp_path), (sys.executable, "-c", STAND_IN))
    simulator.run(["wrdata out.txt v(q)"], ["out.txt"])
    assert (tmp_path / "out.txt").exists()
    assert simulator.close() == 0


def test_session_fails_on_a_simulator_message(tmp_path):
    simulator = block.Simulator(str(tmp_path), (sys.executable, "-c", STAND_IN))
    with pytest.raises(SimulationError, match="too small"):
        simulator.run(["tran 0.1n 260n uic"])
    simulator.close()


def test_session_fails_on_a_missing_output(tmp_path):
    simulator = block.Simulator(str(tmp_path), (sys.executable, "-c", STAND_IN))
    (tmp_path / "stale.txt").write_text("0 1\n1 2\n2 3\n")
    with pytest.raises(SimulationError, match="not written"):
        simulator.run(["option temp = 25"], ["stale.txt"])
    simulator.close()


def test_session_fails_when_the_simulator_ends(tmp_path):
    simulator = block.Simulator(str(tmp_path), (sys.executable, "-c", STAND_IN))
    with pytest.raises(SimulationError, match="ended"):
        simulator.run(["end"])
    assert simulator.close() == 3


def test_main_fails_without_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "model_cell_no_qb.spice"))
    assert main() == 1
    assert capsys.readouterr().out == ""
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert main() == 1
    assert capsys.readouterr().out == ""
