"""Reads the tables that ngspice's wrdata writes after `set wr_singlescale` and `set wr_vecnames`."""
import numpy as np


def read_table(path):
    """Return the header's names and the rows as a float array, failing on any malformed line."""
    with open(path) as file:
        lines = [line.split() for line in file if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    header, rows = lines[0], lines[1:]
    if not rows:
        raise ValueError(f"{path} has a header but no data")
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ValueError(f"{path} line {number} has {len(row)} columns, not {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path} has a field that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds a NaN or an infinite value")
    return header, data


def check_rising(path, frequency):
    """Fail unless the frequencies are positive and rising."""
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path} has frequencies that are not positive and rising")
