#!/usr/bin/env python3
"""Nominal figures of two sign-off runs side by side, by row and corner, with their difference."""

import argparse
import sys

from corner_table import read_values


def nominal(records):
    """The nominal figure of each row at each corner, and each row's unit."""
    figures, units = {}, {}
    for row, corner, sample, value, unit, _ in records:
        if sample is None:
            figures[(row, corner)] = value
            units[row] = unit
    return figures, units


def difference(first, second, rows):
    """Lines 'row corner first second second-first unit' for the rows named, where both runs hold them."""
    first_figures, units = nominal(first)
    second_figures, _ = nominal(second)
    lines = []
    for row in rows:
        corners = [corner for (name, corner) in first_figures if name == row and (name, corner) in second_figures]
        if not corners:
            raise ValueError(f"no corner holds {row} in both runs")
        for corner in corners:
            a, b = first_figures[(row, corner)], second_figures[(row, corner)]
            lines.append(f"{row} {corner} {a:.4g} {b:.4g} {b - a:+.4g} {units[row]}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("first", help="spec/values.csv of the first run")
    parser.add_argument("second", help="spec/values.csv of the second run")
    parser.add_argument("--rows", default="gain,s11,nf", help="rows to compare, with commas between them")
    args = parser.parse_args(argv)
    try:
        lines = difference(read_values(args.first), read_values(args.second), args.rows.split(","))
    except (OSError, ValueError) as error:
        print(f"extraction_difference: {error}", file=sys.stderr)
        return 1
    print("row corner first second difference unit")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
