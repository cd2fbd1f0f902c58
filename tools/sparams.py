#!/usr/bin/env python3
"""Input match and Rollett stability of a two-port from an ngspice .sp analysis."""

import argparse
import sys
from pathlib import Path

import numpy as np

# This folder goes on the path, so that the file runs as a script and also imports as a module of tools.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import check_rising, read_table  # noqa: E402

NAMES = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")
EDGE_TOLERANCE = 1e-6


def read_sparams(path):
    """Return the frequencies and an (n, 2, 2) array of S-matrices from a wrdata file.

    ngspice must write the file after `set wr_singlescale` and `set wr_vecnames` with
    `wrdata FILE S_1_1 S_2_1 S_1_2 S_2_2`. The first line then names the columns, the
    frequency once and a real and an imaginary column for each vector. The vectors are
    taken by those names, so their order does not matter.
    """
    header, data = read_table(path)
    if header[0] != "frequency":
        raise ValueError(f"{path} has no wrdata header starting with 'frequency' (set wr_vecnames)")
    if header.count("frequency") > 1:
        raise ValueError(f"{path} repeats the frequency column (set wr_singlescale)")
    pairs = header[1:]
    if len(pairs) % 2 or pairs[0::2] != pairs[1::2]:
        raise ValueError(f"{path} does not hold complex vectors in real and imaginary pairs")
    if sorted(pairs[0::2]) != sorted(NAMES):
        raise ValueError(f"{path} holds {' '.join(pairs[0::2])}, not {' '.join(NAMES)}")
    frequency = data[:, 0]
    check_rising(path, frequency)

    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for index, name in enumerate(pairs[0::2]):
        row, column = int(name[2]) - 1, int(name[4]) - 1
        s[:, row, column] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return frequency, s


def band(frequency, s, low, high):
    """Return the frequencies and S-matrices from low to high, the edges interpolated.

    Interpolation is linear in log frequency on the real and imaginary parts.
    """
    if not low <= high:
        raise ValueError(f"band {low:g} to {high:g} Hz is empty")
    if low < frequency[0] * (1 - EDGE_TOLERANCE) or high > frequency[-1] * (1 + EDGE_TOLERANCE):
        raise ValueError(f"the data cover {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {low:g} to {high:g} Hz")
    low = max(low, frequency[0])
    high = min(high, frequency[-1])
    inside = frequency[(frequency > low) & (frequency < high)]
    points = np.concatenate(([low], inside, [high]))

    picked = np.empty((len(points), 2, 2), dtype=complex)
    for row in range(2):
        for column in range(2):
            values = s[:, row, column]
            picked[:, row, column] = (
                np.interp(np.log(points), np.log(frequency), values.real)
                + 1j * np.interp(np.log(points), np.log(frequency), values.imag))
    return points, picked


def rollett(s):
    """Return Rollett's K and abs(Delta) of S-matrices s[..., 2, 2].

    K is infinite for a unilateral two-port (S12 S21 = 0).
    """
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    numerator = 1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / (2 * abs(s12 * s21))
    return k, abs(delta)


def worst_s11_db(frequency, s, low, high):
    """Return the largest S11 in dB from low to high."""
    _, picked = band(frequency, s, low, high)
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.max(abs(picked[:, 0, 0])))


def figures(frequency, s, match=None, stability=None, stability_lf=None):
    """Return the figures asked for, as (name, value) pairs."""
    result = []
    if match:
        result.append(("s11_db", worst_s11_db(frequency, s, *match)))
    if stability:
        k, delta = rollett(band(frequency, s, *stability)[1])
        result.append(("k_min", np.min(k)))
        result.append(("delta_max", np.max(delta)))
    if stability_lf:
        k, _ = rollett(band(frequency, s, *stability_lf)[1])
        result.append(("k_min_lf", np.min(k)))
    for name, value in result:
        if not np.isfinite(value):
            raise ValueError(f"{name} is {value}, not a finite number")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file of S_1_1 S_2_1 S_1_2 S_2_2")
    parser.add_argument("--band", nargs=2, type=float, metavar=("LOW", "HIGH"),
                        help="band of the worst S11, Hz")
    parser.add_argument("--stability", nargs=2, type=float, metavar=("LOW", "HIGH"),
                        help="band of the least K and the largest abs(Delta), Hz")
    parser.add_argument("--stability-lf", nargs=2, type=float, metavar=("LOW", "HIGH"),
                        help="low-frequency band of the least K, Hz")
    args = parser.parse_args(argv)
    if not (args.band or args.stability or args.stability_lf):
        parser.error("ask for at least one of --band, --stability, --stability-lf")

    try:
        frequency, s = read_sparams(args.file)
        result = figures(frequency, s, args.band, args.stability, args.stability_lf)
    except (OSError, ValueError) as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 1
    for name, value in result:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
