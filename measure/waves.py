"""Edges and samples of waveforms written by wrdata."""
import numpy as np

from measure.table import read_columns


def read_waves(path, names):
    """wrdata writes a time column before every vector; all of them must agree."""
    columns = read_columns(path, 2 * len(names))
    time = columns[0]
    for index in range(1, len(names)):
        if not np.array_equal(columns[2 * index], time):
            raise ValueError(f"{path}: vector {names[index]} has another time scale")
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time runs backwards")
    return time, {name: columns[2 * index + 1] for index, name in enumerate(names)}


def crossings(time, values, level, rising=True):
    """Interpolated times where values cross level in one direction."""
    values = np.asarray(values, dtype=float)
    above = values >= level
    if rising:
        starts = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        starts = np.nonzero(above[:-1] & ~above[1:])[0]
    first = values[starts]
    second = values[starts + 1]
    share = (level - first) / (second - first)
    return time[starts] + share * (time[starts + 1] - time[starts])


def sample(time, values, instants):
    return np.interp(instants, time, values)
