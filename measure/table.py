"""Columns of numbers written by ngspice's wrdata."""
import numpy as np


def read_columns(path, count):
    """Return count columns of a whitespace table; every line must parse."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number row: {line.strip()}")
            if len(values) < count:
                raise ValueError(f"{path}:{number}: {len(values)} columns, {count} needed")
            rows.append(values[:count])
    if not rows:
        raise ValueError(f"{path}: no data")
    return [np.array(column) for column in zip(*rows)]
