#!/usr/bin/env python3
"""Table of the figures of a signoff sim run by corner, from its spec/values.csv."""

import argparse
import csv
import sys

COLUMNS = ("row", "where", "value", "unit", "netlist")


def read_values(path):
    """Return the records of values.csv as (row, corner, sample, value, unit, netlist)."""
    return [(row, corner, sample, value, unit, netlist)
            for row, corner, sample, value, _, unit, netlist in read_figures(path)]


def read_figures(path):
    """Return the records of values.csv as (row, corner, sample, value, text, unit, netlist),
    with the value's text kept as signoff printed it.

    A place reads 'CORNER' for the nominal run or 'CORNER sample N' for a mismatch seed.
    """
    with open(path, newline="") as file:
        reader = csv.reader(file)
        header = next(reader, None)
        if header is None or tuple(header) != COLUMNS:
            raise ValueError(f"{path} does not start with the header {','.join(COLUMNS)}")
        records = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{path} line {number} has {len(fields)} fields, not {len(COLUMNS)}")
            row, where, value, unit, netlist = fields
            place = where.split()
            if len(place) == 1:
                corner, sample = place[0], None
            elif len(place) == 3 and place[1] == "sample" and place[2].isdigit():
                corner, sample = place[0], int(place[2])
            else:
                raise ValueError(f"{path} line {number} names no corner: {where!r}")
            try:
                number_value = float(value)
            except ValueError:
                raise ValueError(f"{path} line {number} has no number: {value!r}") from None
            records.append((row, corner, sample, number_value, value, unit, netlist))
    if not records:
        raise ValueError(f"{path} holds no figures")
    return records


def table(records, run):
    """Return the lines of a Markdown table, a row a line and a corner a column.

    A row with mismatch seeds at a corner shows the least and the greatest seed.
    """
    corners = list(dict.fromkeys(record[1] for record in records))
    cells = {}
    units = {}
    netlists = {}
    for row, corner, sample, value, unit, netlist in records:
        cells.setdefault((row, corner), []).append(value)
        units[row] = unit
        netlists.setdefault(row, set()).add(netlist)
    rows = list(dict.fromkeys(record[0] for record in records))

    lines = [f"Figures of {run}, by corner", "",
             "| Row | Unit | Netlist | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for row in rows:
        fields = []
        for corner in corners:
            values = cells.get((row, corner))
            if not values:
                fields.append("")
            elif len(values) == 1:
                fields.append(f"{values[0]:.4g}")
            else:
                fields.append(f"{min(values):.4g} to {max(values):.4g}")
        netlist = ", ".join(sorted(netlists[row]))
        lines.append(f"| {row} | {units[row]} | {netlist} | " + " | ".join(fields) + " |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("values", help="spec/values.csv of a signoff sim run")
    parser.add_argument("--run", default=None, help="name of the run for the title (default: the file)")
    args = parser.parse_args(argv)
    try:
        records = read_values(args.values)
    except (OSError, ValueError) as error:
        print(f"corner_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(table(records, args.run or args.values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
