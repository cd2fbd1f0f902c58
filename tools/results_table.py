#!/usr/bin/env python3
"""Table of results in Markdown from the spec/values.csv of sign-off runs and their configurations."""

import argparse
import sys
import tomllib

from corner_table import read_figures

DEFAULT_RUNS = ["signoff/almada_lna.toml", "build/signoff/almada_lna/spec/values.csv",
                "signoff/almada_lna_rc.toml", "build/signoff/almada_lna_rc/spec/values.csv"]

# figures of the real-number model, with lna_cal's RTL, and of the routed lna_cal
MODEL_FIGURES = {"model.gain_err_db", "logic.failures", "logic.reset_unknowns"}
ROUTED_BENCHES = {"flow"}
EXTRACTIONS = {"c": "extraction with capacitance", "rc": "extraction with resistance"}


def config_files(path):
    """A configuration's included files, each before the file that includes it, then the file."""
    with open(path, "rb") as file:
        config = tomllib.load(file)
    include = config.get("include", [])
    files = []
    for name in [include] if isinstance(include, str) else include:
        files.extend(config_files(name))
    return files + [(path, config)]


def read_config(path):
    """Return the rows of a configuration and its included files by name, in their order,
    and what the benches simulate of lna_core."""
    rows = {}
    core = "schematic"
    for name, config in config_files(path):
        for cell in config.get("cell", []):
            if cell.get("name") == "lna_core" and "layout" in cell:
                parasitics = cell.get("parasitics", "c")
                if parasitics not in EXTRACTIONS:
                    raise ValueError(f"{name} extracts lna_core with unknown parasitics {parasitics!r}")
                core = EXTRACTIONS[parasitics]
        for spec in config.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise ValueError(f"{name} has a row without a name or a figure")
            row = {key: spec.get(key) for key in ("figure", "min", "max", "unit")}
            row["stretch"] = bool(spec.get("stretch", False))
            if spec["name"] in rows and rows[spec["name"]] != row:
                raise ValueError(f"{path} gives the row {spec['name']} two different limits")
            rows[spec["name"]] = row
    if not rows:
        raise ValueError(f"{path} holds no rows")
    return rows, core


def read_values(path):
    """Return the figures of values.csv as (row, corner, sample, value, text, unit).
    signoff writes 'schematic' as the netlist whenever a bench holds any schematic cell, so
    what was simulated of lna_core is read from the configuration instead."""
    return [record[:6] for record in read_figures(path)]


def shortfall(value, row):
    """How far a figure lies on the wrong side of its nearer bound, negative when inside."""
    below = row["min"] - value if row["min"] is not None else -float("inf")
    above = value - row["max"] if row["max"] is not None else -float("inf")
    return max(below, above)


def limit_text(row):
    unit = f" {row['unit']}" if row["unit"] else ""
    if row["min"] is not None and row["min"] == row["max"]:
        text = f"exactly {row['min']:g}{unit}"
    elif row["min"] is not None and row["max"] is not None:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif row["min"] is not None:
        text = f"at least {row['min']:g}{unit}"
    elif row["max"] is not None:
        text = f"at most {row['max']:g}{unit}"
    else:
        text = "none, printed"
    return text + ", stretch" if row["stretch"] else text


def place_text(record):
    _, corner, sample, *_ = record
    return corner if sample is None else f"{corner} seed {sample}"


def figure_text(records, unit):
    """One figure as printed, or the least and greatest of several."""
    unit = f" {unit}" if unit else ""
    if not records:
        return ""
    low = min(records, key=lambda record: record[3])
    high = max(records, key=lambda record: record[3])
    if low is high or low[3] == high[3]:
        return low[4] + unit
    return f"{low[4]} to {high[4]}{unit}"


def netlist_text(figure, core):
    if figure in MODEL_FIGURES:
        return "model"
    if figure.split(".")[0] in ROUTED_BENCHES:
        return "routed logic"
    return core


def table(runs):
    """Return the lines of the table and the rows that no run holds a figure of. Each row is
    shown from the run that holds its worst figure, the first such figure where several tie."""
    order = []
    limits = {}
    for config, rows, _, _ in runs:
        for name, row in rows.items():
            if name in limits and limits[name] != row:
                raise ValueError(f"{config} gives the row {name} other limits than another configuration")
            limits.setdefault(name, row)
            if name not in order:
                order.append(name)

    lines = ["| Figure | tt | Worst | Where | Limit | Bench | Netlist | Met |",
             "|---|---|---|---|---|---|---|---|"]
    missing = []
    for name in order:
        row = limits[name]
        candidates = []
        for config, rows, core, records in runs:
            if name in rows:
                candidates.extend((record, core, records) for record in records if record[0] == name)
        if not candidates:
            missing.append(name)
            continue
        bench = row["figure"].split(".")[0]
        bounded = row["min"] is not None or row["max"] is not None
        if bounded:
            worst, core, records = max(candidates, key=lambda candidate: shortfall(candidate[0][3], row))
            worst_text = figure_text([worst], row["unit"])
            where = place_text(worst)
            met = "yes" if shortfall(worst[3], row) <= 0 else "no"
        else:
            _, core, records = candidates[0]
            worst_text = figure_text([record for record in records if record[0] == name], row["unit"])
            where = ""
            met = "no limit"
        typical = [record for record in records if record[0] == name and record[1] == "tt"]
        nominal = [record for record in typical if record[2] is None]
        lines.append(f"| {name} | {figure_text(nominal or typical, row['unit'])} | {worst_text} | {where} "
                     f"| {limit_text(row)} | {bench} | {netlist_text(row['figure'], core)} | {met} |")
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", nargs="*", default=DEFAULT_RUNS, metavar="CONFIG VALUES",
                        help="a configuration and the spec/values.csv of its run, for each run "
                             "(default: the two runs of make test)")
    args = parser.parse_args(argv)
    try:
        if len(args.runs) % 2:
            raise ValueError("each configuration needs the values.csv of its run after it")
        runs = []
        for config, values in zip(args.runs[::2], args.runs[1::2]):
            rows, core = read_config(config)
            records = read_values(values)
            for record in records:
                if record[0] not in rows:
                    raise ValueError(f"{values} holds the row {record[0]}, which {config} does not have")
            runs.append((config, rows, core, records))
        lines, missing = table(runs)
    except (OSError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    if missing:
        print()
        print(f"No run holds a figure of {', '.join(missing)}.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
