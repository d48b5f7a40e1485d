import numpy as np
import pytest

from measure.read import FIRST_READ, READS, WORDS, measure

SUPPLY = 1.2
PERIOD = 20e-9
TIME = np.arange(0, 260e-9, 10e-12)


def clock():
    phase = np.mod(TIME - 10e-9, PERIOD)
    return np.where((TIME >= 10e-9) & (phase < PERIOD / 2), SUPPLY, 0.0)


def step(time, start, rise, high_after):
    """A 100 ps ramp from the other rail to the expected one, starting at start."""
    share = np.clip((time - start) / 100e-12, 0.0, 1.0)
    return SUPPLY * (share if high_after else 1.0 - share)


def waves(delays, stuck_bit=None, current=1e-3):
    edges = 10e-9 + PERIOD * np.arange(12)
    data = {"clk": clock(), "split": np.full_like(TIME, 0.2), "supply": np.full_like(TIME, current)}
    data["sae"] = np.where(np.mod(TIME - 11e-9, PERIOD) < 5e-9, SUPPLY, 0.0) * (TIME > 11e-9)
    for bit in range(8):
        values = np.zeros_like(TIME)
        for read in range(READS):
            start = edges[FIRST_READ + read]
            stop = edges[FIRST_READ + read + 1]
            high = bool((WORDS[read % 2] >> bit) & 1)
            window = (TIME >= start) & (TIME < stop)
            values[window] = step(TIME[window], start + delays[bit], 0, high)
        before = TIME < edges[FIRST_READ]
        values[before] = SUPPLY * ((WORDS[1] >> bit) & 1)
        if bit == stuck_bit:
            values[:] = 0.0
        data[f"q{bit}"] = values
    return data


def test_access_is_the_slowest_bit():
    delays = [1.5e-9] * 8
    delays[3] = 2.0e-9
    figures = measure(TIME, waves(delays), SUPPLY)
    # 90 ps into a 100 ps ramp reaches the 10% band
    assert figures["t_access_ns"] == pytest.approx(2.09, abs=0.02)
    assert figures["read_errors"] == 0


def test_slowest_bit_found_whichever_bit_it_is():
    delays = [1.0e-9] * 8
    delays[0] = 2.5e-9
    assert measure(TIME, waves(delays), SUPPLY)["t_access_ns"] == pytest.approx(2.59, abs=0.02)
    delays = [2.5e-9] + [1.0e-9] * 7
    delays.reverse()
    assert measure(TIME, waves(delays), SUPPLY)["t_access_ns"] == pytest.approx(2.59, abs=0.02)


def test_stuck_bit_reads_twenty_and_counts_errors():
    figures = measure(TIME, waves([1e-9] * 8, stuck_bit=2), SUPPLY)
    assert figures["t_access_ns"] == pytest.approx(20.0)
    # bit 2 is 1 in 55 and 0 in aa, so it is wrong in half of the eight reads
    assert figures["read_errors"] == 4


def test_power_known_answer():
    figures = measure(TIME, waves([1e-9] * 8, current=0.25e-3), SUPPLY)
    assert figures["power_mw"] == pytest.approx(0.3, rel=1e-3)
    assert figures["split_mv"] == pytest.approx(200.0)


def test_too_few_edges_fail():
    data = waves([1e-9] * 8)
    short = TIME < 100e-9
    with pytest.raises(ValueError):
        measure(TIME[short], {name: values[short] for name, values in data.items()}, SUPPLY)
