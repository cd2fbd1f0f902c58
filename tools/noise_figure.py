#!/usr/bin/env python3
"""Noise figure from the input-referred noise of an ngspice .noise analysis."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

# This folder goes on the path, so that the file runs as a script and also imports as a module of tools.
sys.path.insert(0, str(Path(__file__).resolve().parent))
from wrdata import check_rising, read_table  # noqa: E402

BOLTZMANN = 1.380649e-23
T0 = 290.0
EDGE_TOLERANCE = 1e-6


def read_inoise(path):
    """Return the frequencies and inoise_spectrum (V/sqrt(Hz)) from a wrdata file.

    ngspice must write the file from the noise1 plot after `set wr_singlescale` and
    `set wr_vecnames` with `wrdata FILE inoise_spectrum`, so that the first line is
    `frequency inoise_spectrum`.
    """
    header, data = read_table(path)
    if header != ["frequency", "inoise_spectrum"]:
        raise ValueError(f"{path} does not start with the header 'frequency inoise_spectrum' "
                         "(set wr_singlescale, set wr_vecnames)")
    frequency, inoise = data[:, 0], data[:, 1]
    check_rising(path, frequency)
    if np.any(inoise < 0):
        raise ValueError(f"{path} has a negative noise density")
    return frequency, inoise


def noise_figure_db(frequency, inoise, at, source_resistance=50.0):
    """Return the noise figure in dB at frequency `at`.

    The source resistor must be noiseless in the bench, so all of inoise_spectrum is
    added noise and F = 1 + inoise^2 / (4 k T0 Rs). The power density inoise^2 is
    interpolated linearly in log frequency.
    """
    if at < frequency[0] * (1 - EDGE_TOLERANCE) or at > frequency[-1] * (1 + EDGE_TOLERANCE):
        raise ValueError(f"{at:g} Hz is outside the data, {frequency[0]:g} to {frequency[-1]:g} Hz")
    if source_resistance <= 0:
        raise ValueError(f"source resistance {source_resistance:g} ohm is not positive")
    density = np.interp(math.log(at), np.log(frequency), inoise ** 2)
    return 10 * math.log10(noise_factor(density, source_resistance))


def noise_factor(density, source_resistance=50.0):
    """F = 1 + S_in / (4 k T0 Rs) for the input-referred power density S_in in V^2/Hz, a
    number or an array."""
    if not source_resistance > 0:
        raise ValueError(f"source resistance {source_resistance:g} ohm is not positive")
    return 1 + density / (4 * BOLTZMANN * T0 * source_resistance)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file", help="wrdata file of inoise_spectrum")
    parser.add_argument("--freq", type=float, default=2.44e9, help="frequency, Hz (2.44e9)")
    parser.add_argument("--rs", type=float, default=50.0, help="source resistance, ohm (50)")
    args = parser.parse_args(argv)

    try:
        frequency, inoise = read_inoise(args.file)
        nf_db = noise_figure_db(frequency, inoise, args.freq, args.rs)
    except (OSError, ValueError) as error:
        print(f"noise_figure: {error}", file=sys.stderr)
        return 1
    print(f"nf_db = {nf_db:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
