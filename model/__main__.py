"""Power-up flips and key failure of the bitcell from one block run at the run's corner and seed."""
import os
import resource
import sys
import time

import numpy as np

from model import block, equations
from model.block import ENROLLMENT, POINTS, SimulationError


def label(temp, vdd):
    """A point's name in the printed figures, 85c_1v08 or m40c_1v32."""
    sign = "m" if temp < 0 else ""
    return f"{sign}{abs(temp):.0f}c_{vdd:.2f}".replace(".", "v")


def simulate(folder, header, netlist):
    with open(netlist) as handle:
        ports = block.cell_ports(handle.read())
    with open(os.path.join(folder, "block.sp"), "w") as handle:
        handle.write(block.deck(header, netlist, ports))

    simulator = block.Simulator(folder)
    try:
        simulator.run(["source block.sp"])
        cells = block.Block(simulator)
        enroll = cells.point("enroll", *ENROLLMENT)
        points = [cells.point(label(temp, vdd), temp, vdd) for temp, vdd in POINTS]

        # the enrollment's offsets again after the other points, which must find the same draw
        simulator.run([f"option temp = {ENROLLMENT[0]}"])
        again = equations.race_offsets(*cells.currents("again", enroll.seed, enroll.level), ENROLLMENT[0])
    finally:
        status = simulator.close()
    if status != 0:
        raise SimulationError(f"ngspice ended with status {status}")
    return enroll, points, float(np.max(np.abs(again - enroll.offsets)))


def evaluate(enroll, points, repeat):
    flips = {}
    noisy = {}
    rhos = {}
    ramp_flips = {}
    for point in points:
        name = label(point.temp, point.vdd)
        joint = equations.fit(enroll.offsets, point.offsets)
        rhos[name] = joint.rho
        flips[name] = 100.0 * equations.flip_fraction(joint)
        noisy[name] = 100.0 * equations.flip_fraction(equations.with_noise(joint, enroll.noise, point.noise))
        ramp_flips[name] = 100.0 * float(np.mean(point.power_up != enroll.power_up))

    worst = equations.worst_point(flips)
    worst_noisy = equations.worst_point(noisy)
    by_name = {label(point.temp, point.vdd): point for point in points}

    # the block's own ramp, against which the signs of the offsets are checked
    every = [enroll] + points
    agreement = np.mean([np.mean(np.sign(point.offsets) == point.power_up) for point in every])
    trip_agreement = np.mean([np.mean(np.sign(point.trip_offsets) == point.power_up) for point in every])

    figures = [
        ("flip_pct", flips[worst]),
        ("rho_min", min(rhos.values())),
        ("worst_temp_c", by_name[worst].temp),
        ("worst_vdd_v", by_name[worst].vdd),
        ("sigma_offset_mv", 1e3 * float(np.std(enroll.offsets))),
        ("mean_offset_mv", 1e3 * float(np.mean(enroll.offsets))),
        ("ones_pct", 100.0 * float(np.mean(enroll.power_up > 0))),
        ("ramp_flip_pct", max(ramp_flips.values())),
        ("sign_agreement_pct", 100.0 * float(agreement)),
        ("sign_agreement_trip_pct", 100.0 * float(trip_agreement)),
        ("sigma_trip_mv", 1e3 * float(np.std(enroll.trip_offsets))),
        ("repeat_offset_uv", 1e6 * repeat),
    ]
    for point in every:
        name = label(point.temp, point.vdd)
        figures.append((f"seed_mv_{name}", 1e3 * point.seed))
        figures.append((f"level_mv_{name}", 1e3 * point.level))
        figures.append((f"supply_mv_{name}", 1e3 * point.supply))
        figures.append((f"therm_mv_{name}", 1e3 * point.thermometer))
        if point is not enroll:
            figures.append((f"flip_pct_{name}", flips[name]))
            figures.append((f"rho_{name}", rhos[name]))
    figures.append(("loop_gain_25c_1v20", enroll.loop_gain))
    figures.append(("bandwidth_mhz_25c_1v20", 1e-6 * enroll.bandwidth))

    # every figure below carries the noise term, an estimate from .noise
    estimates = [
        ("flip_noise_pct", noisy[worst_noisy]),
        ("key_fail_log10", equations.key_failure_log10(noisy[worst_noisy] / 100.0)),
        ("sigma_noise_mv", 1e3 * by_name[worst_noisy].noise),
        ("sigma_noise_mv_25c_1v20", 1e3 * enroll.noise),
        ("noise_band_mhz_25c_1v20", 1e-6 * enroll.band),
        ("noise_worst_temp_c", by_name[worst_noisy].temp),
        ("noise_worst_vdd_v", by_name[worst_noisy].vdd),
    ]
    for point in points:
        name = label(point.temp, point.vdd)
        estimates.append((f"flip_noise_pct_{name}", noisy[name]))
    return figures, estimates


def main():
    start = time.process_time()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        enroll, points, repeat = simulate(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        figures, estimates = evaluate(enroll, points, repeat)
    except (SimulationError, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print("estimates from .noise, with the noise of the node currents at each power-up:")
    for name, value in estimates:
        print(f"{name} = {value:.6g}")
    simulator = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"model: {time.process_time() - start:.1f} s in python, "
          f"{simulator.ru_utime + simulator.ru_stime:.1f} s in ngspice", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
