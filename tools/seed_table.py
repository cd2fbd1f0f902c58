#!/usr/bin/env python3
"""Held code and calibrated gain of each mismatch seed at one corner, against the typical gain."""

import argparse
import sys

from corner_table import read_values


def nominal_figure(records, row):
    """The one nominal figure of row, at whatever corner it was run."""
    figures = [value for name, _, sample, value, _, _ in records if name == row and sample is None]
    if len(figures) != 1:
        raise ValueError(f"{row} has {len(figures)} nominal figures, not one")
    return figures[0]


def seed_figures(records, row, corner):
    """The figure of row at each seed of corner, by seed number."""
    figures = {}
    for name, place, sample, value, _, _ in records:
        if name == row and place == corner and sample is not None:
            if sample in figures:
                raise ValueError(f"{row} holds seed {sample} of {corner} twice")
            figures[sample] = value
    if not figures:
        raise ValueError(f"no seed of {corner} holds {row}")
    return figures


def seed_lines(records, corner, code_row, gain_row, typical_row):
    """Lines 'seed code gain difference unit', the difference being the seed's gain less the
    typical gain, one a seed in seed order."""
    typical = nominal_figure(records, typical_row)
    codes = seed_figures(records, code_row, corner)
    gains = seed_figures(records, gain_row, corner)
    if set(codes) != set(gains):
        raise ValueError(f"the seeds of {code_row} and {gain_row} at {corner} differ")
    return [f"{seed} {codes[seed]:.0f} {gains[seed]:.3f} {gains[seed] - typical:+.3f} dB"
            for seed in sorted(gains)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("--corner", required=True, help="corner whose seeds are listed")
    parser.add_argument("--code", required=True, help="row of the held code")
    parser.add_argument("--gain", required=True, help="row of the calibrated gain")
    parser.add_argument("--typical", required=True, help="row of the typical gain, run once")
    args = parser.parse_args(argv)
    try:
        lines = seed_lines(read_values(args.values), args.corner, args.code, args.gain, args.typical)
    except (OSError, ValueError) as error:
        print(f"seed_table: {error}", file=sys.stderr)
        return 1
    print("seed code gain difference unit")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
