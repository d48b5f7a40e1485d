"""Block run of the bitcell: power-up ramp, race offsets, trip points and node-current noise in one
ngspice run."""
import math
import os
import re
import subprocess
from dataclasses import dataclass

import numpy as np

from model import equations

CELL = "gibkeysram_bitcell"
PORTS = {"bl": "0", "blb": "0", "wl": "0", "vdda": "vdda", "vss": "0"}
STORAGE = ("q", "qb")
CELLS = 64

ENROLLMENT = (25.0, 1.2)
POINTS = [(-40.0, 1.08), (-40.0, 1.32), (85.0, 1.08), (85.0, 1.32)]

# the header brings VDDA up in about 100 to 300 ns, and the ramp takes the middle of that
RAMP_NS = 200.0
HOLD_NS = 60.0
STEP_NS = 0.1

# a cell has separated once its split passes this share of VDDA
SPLIT_SHARE = 0.1
SWEEP_STEPS = 400

# the race is taken as seeded where the split passes 1% of VDDA, while the nodes still sit
# together near a fifth of VDDA, so that both nodes forced to that level still stand for the race
SEED_SHARE = 0.01
LEVEL_STEP = 0.002
SPLIT_STEP = 0.001

# the nodes' admittance is read at 100 MHz, where it is capacitive
CAPACITANCE_HZ = 1e8

# the noise is integrated from 0.01 Hz, about the interval between power-ups of a radio that
# wakes thousands of times a day, up to the noise bandwidth of the race
NOISE_LOW_HZ = 0.01
AC_RANGE_HZ = (1.0, 1e12)

# a node current is read as the voltage across its link, set to 1 ohm, far below the node's own
# impedance (near a megohm at 100 MHz)
SENSE = 1.0

# wire load of each storage node in the present extracted array, also given to other cells
NODE_LOAD = "0.668f"

OPEN = "1e18"
SHUT = "1e-3"

FAULT = re.compile(r"error|too small|interrupt|abort|singular|fatal|no such|not found|cannot|can't",
                   re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


@dataclass
class PointResult:
    temp: float
    vdd: float
    supply: float
    thermometer: float
    offsets: np.ndarray
    power_up: np.ndarray
    noise: float
    loop_gain: float
    bandwidth: float
    trip_offsets: np.ndarray
    seed: float
    level: float
    band: float


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def cell_ports(text, name=CELL):
    """Port names of the subcircuit name in a netlist, after checking its storage nodes."""
    ports = None
    nodes = set()
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if ports is None:
            if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
                ports = []
                for word in words[2:]:
                    if "=" in word or word.lower() == "params:":
                        break
                    ports.append(word.lower())
            continue
        if keyword.startswith(".ends"):
            break
        if keyword.startswith("."):
            continue
        nodes.update(word.lower() for word in words[1:] if "=" not in word)
    else:
        if ports is None:
            raise ValueError(f"no subcircuit {name} in the netlist")
        raise ValueError(f"subcircuit {name} has no .ends")
    if sorted(ports) != sorted(PORTS):
        raise ValueError(f"subcircuit {name} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    missing = [node for node in STORAGE if node not in nodes]
    if missing:
        raise ValueError(f"subcircuit {name} has no storage node {' '.join(missing)}")
    return ports


def deck(header, netlist, ports, cells=CELLS):
    """The block: cells with bitlines and wordline at VSS, each node reachable from a force source.

    Every cell stays whole so that one mismatch draw serves the power-up, the race offsets and the
    trip points. A link of 1e-3 ohm from a force source to one storage node replaces that node's
    inverter output, so the other inverter is traced open loop; an open link is 1e18 ohm and
    silent. QB is forced from a second node that sits vdiff above the first, so that both nodes
    can be held and then moved apart.
    """
    lines = [
        "gibkeysram bitcell block for the power-up model",
        f".include {header}",
        f".include {netlist}",
        "",
        f"vdda vdda 0 dc 0 pwl(0 0 {RAMP_NS}n 1.2 {RAMP_NS + HOLD_NS}n 1.2)",
        "vforce force 0 dc 0 ac 1",
        "vdiff forceb force dc 0 ac 0",
        "",
        ".option method=trap chgtol=1e-16 reltol=1e-4",
        "",
    ]
    nets = " ".join(PORTS[port] for port in ports)
    for index in range(cells):
        lines.append(f"x{index} {nets} {CELL}")
        lines.append(f"cq{index} x{index}.q 0 {NODE_LOAD}")
        lines.append(f"cqb{index} x{index}.qb 0 {NODE_LOAD}")
        lines.append(f"rleft{index} forceb x{index}.qb {OPEN} noisy=0")
        lines.append(f"rright{index} force x{index}.q {OPEN} noisy=0")
    lines += [
        "",
        "* thermometer: a diode-connected device on 1 uA shows the temperature of each analysis",
        "itherm 0 therm 1u",
        "xtherm therm therm 0 0 sg13_lv_nmos w=1u l=1u",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_pairs(path, count):
    """The scale and count vectors of a wrdata file, which writes a scale column before each."""
    if not os.path.exists(path):
        raise SimulationError(f"{path} was not written")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise SimulationError(f"{path}:{number}: {len(fields)} columns, {2 * count} expected")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise SimulationError(f"{path}:{number}: not a number row")
    if len(rows) < 3:
        raise SimulationError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path}: a value is not finite")
    return table[:, 0], table[:, 1::2]


def first_crossings(scale, split, threshold):
    """Scale at which each cell's split |Q - QB| first reaches a positive threshold, interpolated."""
    threshold = np.broadcast_to(threshold, scale.shape)
    result = []
    for column in range(split.shape[1]):
        excess = np.abs(split[:, column]) - threshold
        above = np.nonzero((excess >= 0) & (threshold > 0))[0]
        if above.size == 0:
            raise SimulationError(f"cell {column} never split during the ramp")
        index = above[0]
        if index == 0:
            result.append(scale[0])
            continue
        before, after = excess[index - 1], excess[index]
        fraction = -before / (after - before)
        result.append(scale[index - 1] + fraction * (scale[index] - scale[index - 1]))
    return np.array(result)


def separation_supplies(supply, split, share=SPLIT_SHARE):
    """VDDA at which each cell's split first passes share of VDDA."""
    return first_crossings(supply, split, share * supply)


def level_at(supply, level, value):
    """Median over the cells of the common level (Q + QB) / 2 where the rising VDDA passes value."""
    index = int(np.argmax(supply >= value))
    if supply[index] < value or index == 0:
        raise SimulationError(f"ramp does not pass {value:.3f} V")
    fraction = (value - supply[index - 1]) / (supply[index] - supply[index - 1])
    return float(np.median(level[index - 1] + fraction * (level[index] - level[index - 1])))


def power_up_values(split, supply):
    """Sign of Q - QB at the end of the ramp, for cells split by half the supply."""
    final = split[-1]
    undecided = np.nonzero(np.abs(final) < 0.5 * supply)[0]
    if undecided.size:
        raise SimulationError(f"cells {' '.join(map(str, undecided))} undecided at the end of the ramp")
    return np.sign(final)


def trip_point(force, output):
    """Input at which a falling transfer curve crosses output = input."""
    excess = output - force
    falls = np.nonzero((excess[:-1] > 0) & (excess[1:] <= 0))[0]
    if falls.size != 1:
        raise SimulationError(f"transfer curve crosses output = input {falls.size} times")
    index = falls[0]
    fraction = excess[index] / (excess[index] - excess[index + 1])
    return force[index] + fraction * (force[index + 1] - force[index])


def node_current(force, table, level):
    """Charging current into each node at the level, from the currents of links force -> node."""
    if not force[0] <= level <= force[-1]:
        raise SimulationError(f"level {level:.4f} V outside the forced range")
    return np.array([-np.interp(level, force, table[:, column]) for column in range(table.shape[1])])


def split_conductance(shift, table):
    """Each cell's regenerative conductance d(Iq - Iqb) / d(Vq - Vqb) with both nodes held.

    QB alone is moved by the shift, so the split falls by it. table holds the link currents
    force -> Q of every cell and then force -> QB, which are the nodes' charging currents negated,
    so their difference is Iqb - Iq.
    """
    if shift.size < 2 or np.ptp(shift) == 0:
        raise SimulationError("split sweep has no span")
    cells = table.shape[1] // 2
    imbalance = table[:, :cells] - table[:, cells:]
    return np.array([np.polyfit(shift, imbalance[:, cell], 1)[0] for cell in range(cells)])


def split_capacitance(frequency, table, at=CAPACITANCE_HZ):
    """Each cell's capacitance to a split, from the link currents while QB alone is driven.

    table holds the imaginary parts of the link currents force -> Q and then force -> QB for a
    1 V drive. Q's link returns the coupling to QB, so the two differ by C(QB) + 2 C(Q, QB).
    """
    index = np.nonzero(np.isclose(frequency, at, rtol=1e-6))[0]
    if index.size != 1:
        raise SimulationError(f"admittance not read at {at:.3g} Hz")
    cells = table.shape[1] // 2
    return (table[index[0], cells:] - table[index[0], :cells]) / (2.0 * math.pi * at)


def unity_gain(frequency, gain):
    """Low-frequency gain and the frequency where the gain falls through 1, log-interpolated."""
    if gain[0] <= 1.0:
        raise SimulationError(f"half cell has a gain of {gain[0]:.3g} at its trip point")
    below = np.nonzero(gain < 1.0)[0]
    if below.size == 0:
        raise SimulationError("half cell gain never falls to 1")
    index = below[0]
    low, high = math.log(gain[index - 1]), math.log(gain[index])
    fraction = low / (low - high)
    logs = np.log(frequency[index - 1:index + 1])
    return float(gain[0]), float(math.exp(logs[0] + fraction * (logs[1] - logs[0])))


def band_noise(frequency, density, high):
    """RMS of a noise density from the sweep's start up to high, trapezoids in log frequency."""
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0) or np.any(density <= 0):
        raise SimulationError("noise spectrum is not a rising sweep of positive values")
    if not frequency[0] < high <= frequency[-1]:
        raise SimulationError(f"noise sweep does not reach {high:.3g} Hz")
    inside = frequency < high
    logs = np.append(np.log(frequency[inside]), math.log(high))
    top = np.exp(np.interp(logs[-1], np.log(frequency), np.log(density)))
    power = np.append(density[inside], top) ** 2 * np.exp(logs)
    return math.sqrt(float(np.trapezoid(power, logs)))


class Simulator:
    """One interactive ngspice process, so that every analysis shares one mismatch draw."""

    def __init__(self, folder, program=("ngspice", "-p"), log_name="ngspice.log"):
        self.folder = folder
        self.log = open(os.path.join(folder, log_name), "w")
        self.steps = 0
        self.process = subprocess.Popen(list(program), cwd=folder, stdin=subprocess.PIPE,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)

    def run(self, commands, outputs=()):
        paths = [os.path.join(self.folder, name) for name in outputs]
        for path in paths:
            if os.path.exists(path):
                os.remove(path)
        self.steps += 1
        marker = f"@@step{self.steps}"
        try:
            self.process.stdin.write("\n".join(commands) + f"\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError("ngspice has ended")
        faults = []
        for line in self.process.stdout:
            self.log.write(line)
            text = line.strip()
            if text.endswith(marker) and "echo" not in text:
                break
            if FAULT.search(text):
                faults.append(text)
        else:
            raise SimulationError(f"ngspice ended in step {self.steps}")
        if faults:
            raise SimulationError(f"ngspice in step {self.steps}: {faults[0]}")
        for path in paths:
            if not os.path.exists(path):
                raise SimulationError(f"{path} was not written")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()
        return self.process.returncode


def links(side, value, cells=CELLS):
    return [f"alter r{side}{index} = {value}" for index in range(cells)]


def vectors(node, cells=CELLS):
    return " ".join(f"v(x{index}.{node})" for index in range(cells))


def all_links(value, cells=CELLS):
    return links("left", value, cells) + links("right", value, cells)


def link_currents(cells=CELLS):
    """Currents of the links force -> Q of every cell, then force -> QB."""
    return " ".join(f"@rright{index}[i]" for index in range(cells)) + " " + \
        " ".join(f"@rleft{index}[i]" for index in range(cells))


class Block:
    def __init__(self, simulator, cells=CELLS):
        self.simulator = simulator
        self.cells = cells

    def ramp(self, name, temp, vdd):
        """Power-up of every cell from zero under a VDDA ramp: time, VDDA, Q - QB and (Q + QB) / 2."""
        output = f"ramp_{name}.txt"
        splits = [f"let split{index} = v(x{index}.q) - v(x{index}.qb)" for index in range(self.cells)]
        levels = [f"let level{index} = (v(x{index}.q) + v(x{index}.qb)) / 2" for index in range(self.cells)]
        self.simulator.run([
            f"option temp = {temp}",
            f"alter @vdda[pwl] = [ 0 0 {RAMP_NS}n {vdd} {RAMP_NS + HOLD_NS}n {vdd} ]",
            "destroy all",
            "delete all",
            f"save v(vdda) {vectors('q', self.cells)} {vectors('qb', self.cells)}",
            f"tran {STEP_NS}n {RAMP_NS + HOLD_NS}n 0 {STEP_NS}n uic",
        ] + splits + levels + [
            f"wrdata {output} v(vdda) " + " ".join(f"split{index}" for index in range(self.cells))
            + " " + " ".join(f"level{index}" for index in range(self.cells)),
        ], [output])
        time, table = read_pairs(os.path.join(self.simulator.folder, output), 1 + 2 * self.cells)
        return time, table[:, 0], table[:, 1:1 + self.cells], table[:, 1 + self.cells:]

    def sweep(self, name, supply):
        """Trip points of every cell's two inverters at one VDDA, and the thermometer."""
        step = supply / SWEEP_STEPS
        result = {}
        for side, node in (("left", "q"), ("right", "qb")):
            output = f"sweep_{name}_{side}.txt"
            self.simulator.run(
                [f"alter vdda dc = {supply}"] + links(side, SHUT, self.cells) + [
                    "destroy all",
                    "delete all",
                    f"save v(therm) {vectors(node, self.cells)}",
                    f"dc vforce 0 {supply + step / 2} {step}",
                    f"wrdata {output} v(therm) {vectors(node, self.cells)}",
                ] + links(side, OPEN, self.cells), [output])
            force, table = read_pairs(os.path.join(self.simulator.folder, output), 1 + self.cells)
            result[side] = np.array([trip_point(force, table[:, 1 + index]) for index in range(self.cells)])
            result["thermometer"] = float(np.mean(table[:, 0]))
        return result["left"] - result["right"], result["left"], result["right"], result["thermometer"]

    def half_gain(self, name, side, supply, trip):
        """Gain and unity-gain frequency of cell 0's inverter on one side, held at its trip point."""
        node = "q" if side == "left" else "qb"
        output = f"gain_{name}_{side}.txt"
        self.simulator.run(
            [f"alter vdda dc = {supply}", f"alter vforce dc = {trip}"] + links(side, SHUT, self.cells) + [
                "destroy all",
                "delete all",
                f"save v(x0.{node})",
                f"ac dec 20 {AC_RANGE_HZ[0]} {AC_RANGE_HZ[1]}",
                f"let gain = mag(v(x0.{node}))",
                f"wrdata {output} gain",
            ] + links(side, OPEN, self.cells) + ["alter vforce dc = 0"], [output])
        frequency, table = read_pairs(os.path.join(self.simulator.folder, output), 1)
        return unity_gain(frequency, table[:, 0])

    def currents(self, name, supply, level):
        """Charging current into every cell's Q and QB with both nodes forced to level."""
        output = f"currents_{name}.txt"
        names = link_currents(self.cells)
        self.simulator.run(
            [f"alter vdda dc = {supply}"] + all_links(SHUT, self.cells) + [
                "destroy all",
                "delete all",
                f"save {names}",
                f"dc vforce {level - LEVEL_STEP} {level + 1.5 * LEVEL_STEP} {LEVEL_STEP}",
                f"wrdata {output} {names}",
            ] + all_links(OPEN, self.cells), [output])
        force, table = read_pairs(os.path.join(self.simulator.folder, output), 2 * self.cells)
        charging = node_current(force, table, level)
        return charging[:self.cells], charging[self.cells:]

    def regeneration(self, name, supply, level):
        """Regenerative conductance and capacitance of every cell's split, both nodes held at level."""
        conductance_file = f"conductance_{name}.txt"
        capacitance_file = f"capacitance_{name}.txt"
        names = link_currents(self.cells)
        imaginary = [f"let cq{index} = imag(-v(x{index}.q)) / {SENSE}" for index in range(self.cells)] + \
            [f"let cqb{index} = imag(v(forceb) - v(x{index}.qb)) / {SENSE}" for index in range(self.cells)]
        self.simulator.run(
            [f"alter vdda dc = {supply}", f"alter vforce dc = {level}"]
            + all_links(SHUT, self.cells) + [
                "destroy all",
                "delete all",
                f"save {names}",
                f"dc vdiff {-SPLIT_STEP} {1.5 * SPLIT_STEP} {SPLIT_STEP}",
                f"wrdata {conductance_file} {names}",
            ] + all_links(SENSE, self.cells) + [
                "alter @vforce[acmag] = 0",
                "alter @vdiff[acmag] = 1",
                "destroy all",
                "delete all",
                f"save v(forceb) {vectors('q', self.cells)} {vectors('qb', self.cells)}",
                f"ac dec 1 {CAPACITANCE_HZ / 10} {CAPACITANCE_HZ * 10}",
            ] + imaginary + [
                f"wrdata {capacitance_file} " + " ".join(f"cq{index}" for index in range(self.cells))
                + " " + " ".join(f"cqb{index}" for index in range(self.cells)),
                "alter @vforce[acmag] = 1",
                "alter @vdiff[acmag] = 0",
                "alter vforce dc = 0",
            ] + all_links(OPEN, self.cells),
            [conductance_file, capacitance_file])
        shift, table = read_pairs(os.path.join(self.simulator.folder, conductance_file), 2 * self.cells)
        conductance = split_conductance(shift, table)
        frequency, table = read_pairs(os.path.join(self.simulator.folder, capacitance_file), 2 * self.cells)
        return conductance, split_capacitance(frequency, table)

    def current_noise(self, name, supply, level, band):
        """RMS noise of the charging current into cell 0's Q and QB, both nodes forced to level.

        An estimate from .noise: ngspice's devices are silent in a transient, so the race itself
        carries no noise.
        """
        held = [f"alter vdda dc = {supply}", f"alter vforce dc = {level}"] + all_links(SHUT, self.cells)
        self.simulator.run(held)
        result = []
        for side, node in (("right", "q"), ("left", "qb")):
            output = f"noise_{name}_{node}.txt"
            self.simulator.run([
                f"alter r{side}0 = {SENSE}",
                "destroy all",
                "delete all",
                "save onoise_spectrum onoise_total",
                f"noise v(x0.{node}) vforce dec 20 {NOISE_LOW_HZ} {2 * band}",
                "setplot previous",
                f"wrdata {output} onoise_spectrum",
                f"alter r{side}0 = {SHUT}",
            ], [output])
            frequency, table = read_pairs(os.path.join(self.simulator.folder, output), 1)
            result.append(band_noise(frequency, table[:, 0] / SENSE, band))
        self.simulator.run(all_links(OPEN, self.cells) + ["alter vforce dc = 0"])
        return result

    def point(self, name, temp, vdd):
        time, supply, split, level = self.ramp(name, temp, vdd)
        power_up = power_up_values(split, vdd)

        # race offsets at the seed: the ratio of the two nodes' charging currents, both nodes
        # forced to the ramp's common level there
        seed = float(np.median(first_crossings(supply, split, SEED_SHARE * supply)))
        common = level_at(supply, level, seed)
        charging_q, charging_qb = self.currents(name, seed, common)
        offsets = equations.race_offsets(charging_q, charging_qb, temp)

        # node-current noise over the band that the split's regeneration at the seed sets
        conductance, capacitance = self.regeneration(name, seed, common)
        band = equations.race_band(conductance[0], capacitance[0])
        noise_q, noise_qb = self.current_noise(name, seed, common, band)
        noise = equations.race_noise(noise_q, noise_qb, charging_q[0], charging_qb[0], temp)

        # the trip points are found where the cells' nodes separate under the ramp, at the median
        # VDDA of that separation at this point, which falls by over 100 mV from -40 C to 85 C
        decision = float(np.median(separation_supplies(supply, split)))
        trip_offsets, left, right, thermometer = self.sweep(name, decision)
        gain_left, bandwidth_left = self.half_gain(name, "left", decision, left[0])
        gain_right, bandwidth_right = self.half_gain(name, "right", decision, right[0])
        return PointResult(temp, vdd, decision, thermometer, offsets, power_up, noise,
                           gain_left * gain_right, min(bandwidth_left, bandwidth_right),
                           trip_offsets, seed, common, band)
