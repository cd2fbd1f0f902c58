"""Prints the wiring resistance of RFIN and of M1's source, and the wiring capacitance of RFIN, D1 and OUT, from the core's extraction.

signoff's netlist joins each net's pieces into one network between the port and the device
terminals, which puts each finger's gate poly in with the wiring. Magic's own network, which
`signoff extract` leaves in its run folder, keeps the poly of each finger apart, so the wiring
is read there up to the ends of the gate poly."""
import argparse
import re
import sys

import numpy as np

EXTRACTED = "build/extracted/lna_core.spice"
MAGIC = "build/signoff/lna_core.extract.lna_core/cells/lna_core/rc/flat.spice"


def read(path, name):
    """The resistors and the nfets of one subcircuit."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        sys.exit(f"wiring: {error}; run `signoff extract signoff/lna_core.toml lna_core` first")
    body = re.search(rf"^\.subckt {name}\b.*?^\.ends", text, re.M | re.S | re.I)
    if body is None:
        sys.exit(f"wiring: no {name} subcircuit in {path}")
    resistors, fets = [], []
    for line in body.group(0).splitlines():
        fields = line.split()
        if fields and fields[0][0] in "rR" and len(fields) >= 4:
            resistors.append((fields[1], fields[2], float(fields[3])))
        elif fields and fields[0][0] in "xX" and len(fields) > 5 and fields[5].startswith("sky130_fd_pr__nfet"):
            fets.append(fields[1:5])
    return resistors, fets


def resistance(resistors, port, ends):
    """Resistance from the port node to the end nodes tied together."""
    if not ends:
        sys.exit(f"wiring: no end node for {port}")
    neighbours = {}
    for a, b, value in resistors:
        neighbours.setdefault(a, []).append((b, value))
        neighbours.setdefault(b, []).append((a, value))
    # the port's connected network only
    reached, todo = {port}, [port]
    while todo:
        for other, _ in neighbours.get(todo.pop(), []):
            if other not in reached:
                reached.add(other)
                todo.append(other)
    if not ends & reached:
        sys.exit(f"wiring: {port} does not reach its devices through resistors")
    names = sorted(reached - ends)
    index = {node: i for i, node in enumerate(names)}
    matrix = np.zeros((len(names), len(names)))
    for a, b, value in resistors:
        if a not in reached:
            continue
        for x, y in ((a, b), (b, a)):
            if x in index:
                matrix[index[x], index[x]] += 1 / value
                if y in index:
                    matrix[index[x], index[y]] -= 1 / value
    current = np.zeros(len(names))
    current[index[port]] = 1.0
    return np.linalg.solve(matrix, current)[index[port]]


def labels(path):
    """Magic's label node of each port, read from signoff's names such as RFIN__label4xt36."""
    with open(path) as handle:
        pairs = re.findall(r"\b([A-Z0-9]+)__(label\d+x)t\d+", handle.read())
    return {port: label for port, label in pairs}


def capacitance(path, nets):
    """Wiring capacitance of each net, from the C lines of the extraction that touch it, where
    Magic names a net's nodes after it (RFIN__label..., xgain_d1__..., out__...)."""
    totals = dict.fromkeys(nets, 0.0)
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 4 or fields[0][0] not in "cC":
                continue
            ends = [field.split("__")[0] for field in fields[1:3]]
            if ends[0] == ends[1]:
                continue
            for end in ends:
                if end in totals:
                    totals[end] += float(fields[3])
    missing = [net for net, total in totals.items() if total == 0]
    if missing:
        sys.exit(f"wiring: no capacitance on {', '.join(missing)} in {path}")
    return totals


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--extracted", default=EXTRACTED)
    parser.add_argument("--magic", default=MAGIC)
    options = parser.parse_args()

    names = labels(options.extracted)
    if "RFIN" not in names or "VSS" not in names:
        sys.exit(f"wiring: RFIN or VSS is not named in {options.extracted}")
    rfin, vss = names["RFIN"], names["VSS"]
    resistors, fets = read(options.magic, "flat")
    m1 = [fet for fet in fets if fet[1].split(".")[0] == rfin]
    if not m1:
        sys.exit("wiring: no M1 finger (an nfet gate on RFIN) in the extraction")

    # each finger's gate node sits between the two halves of its poly
    centres = {fet[1] for fet in m1}
    poly_ends = {b if a in centres else a for a, b, _ in resistors if (a in centres) != (b in centres)}
    sources = {node for fet in m1 for node in (fet[0], fet[2]) if node.split(".")[0] == vss}

    wiring = resistance(resistors, rfin, poly_ends)
    with_poly = resistance(resistors, rfin, centres)
    source = resistance(resistors, vss, sources)
    print(f"m1_fingers = {len(m1)}")
    print(f"rfin_wiring_ohm = {wiring:.3f}")
    print(f"m1_gate_poly_ohm = {with_poly - wiring:.3f}")
    print(f"m1_source_ohm = {source:.3f}")
    print(f"rfin_plus_source_ohm = {wiring + source:.3f}")
    for net, farads in capacitance(options.extracted, ("RFIN", "xgain_d1", "out")).items():
        print(f"{net.split('_')[-1].lower()}_wiring_ff = {farads * 1e15:.1f}")


if __name__ == "__main__":
    main()
