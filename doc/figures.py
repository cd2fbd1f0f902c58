#!/usr/bin/env python3
"""Draws the datasheet's curves from the run folders of make datasheet."""
import argparse
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_hot_rlow", "ff_cold", "ss_cold"]
# the code that tt settles to, held at every corner by the uncal bench
HELD_CODE = 15


def figures(path):
    """The 'name = number' lines of a run's command.log."""
    with open(path) as handle:
        found = re.findall(r"^(\w+) = (\S+)$", handle.read(), re.M)
    if not found:
        sys.exit(f"figures: {path} holds no figures")
    return {name: float(value) for name, value in found}


def columns(path):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"figures: {path} is empty")
    return {key: [float(row[key]) for row in rows] for key in rows[0]}


def model_table(path):
    with open(path) as handle:
        lines = handle.read().split("\n")[1:]
    rows = [line.split() for line in lines if line.strip()]
    if len(rows) != 32:
        sys.exit(f"figures: {path} does not hold 32 codes")
    return [int(row[0]) for row in rows], [float(row[1]) for row in rows]


def save(figure, path, source):
    figure.savefig(path, dpi=100, metadata={"Comment": f"Written by doc/figures.py from {source}."})
    plt.close(figure)
    print(f"wrote {path}")


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("frequency", help="spec folder of the frequency and iip3 run at tt")
    parser.add_argument("model", help="spec folder of the model bench at the five corners")
    parser.add_argument("--out", default="doc", help="folder for the pictures (doc)")
    options = parser.parse_args()
    runs = options.frequency

    # gain and S11 against frequency
    curves = columns(os.path.join(runs, "frequency", "tt", "curves.csv"))
    ghz = [f / 1e9 for f in curves["frequency_hz"]]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.semilogx(ghz, curves["gain_db"], label="gain, RFIN pin to mixer input")
    axis.semilogx(ghz, curves["s11_db"], label="S11")
    axis.axvspan(2.40, 2.48, color="0.85")
    axis.set_xlim(0.1, 20)
    axis.set_ylim(-30, 20)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left")
    axis.set_title("tt, calibrated code, extracted core")
    figure.tight_layout()
    save(figure, os.path.join(options.out, "gain_s11.png"), "the frequency bench at tt")

    # noise figure against frequency
    noise = columns(os.path.join(runs, "frequency", "tt", "noise.csv"))
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.plot([f / 1e9 for f in noise["frequency_hz"]], noise["nf_db"])
    axis.axvspan(2.40, 2.48, color="0.85")
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("noise figure (dB)")
    axis.grid(True, linewidth=0.3)
    axis.set_title("tt, calibrated code, extracted core")
    figure.tight_layout()
    save(figure, os.path.join(options.out, "noise_figure.png"), "the frequency bench at tt")

    # gain against code at each corner, with the calibrated and the held code marked
    figure, axis = plt.subplots(figsize=(6, 3.8))
    for corner in CORNERS:
        folder = os.path.join(options.model, "model", corner)
        codes, gains = model_table(os.path.join(folder, "lna_model_table.txt"))
        gain_db = [20 * math.log10(gain) for gain in gains]
        line, = axis.plot(codes, gain_db, label=corner)
        code = int(figures(os.path.join(folder, "command.log"))["code"])
        axis.plot([code], [gain_db[code]], "o", color=line.get_color())
        axis.plot([HELD_CODE], [gain_db[HELD_CODE]], "x", color=line.get_color())
    axis.axvline(HELD_CODE, color="0.6", linewidth=0.8)
    axis.set_xlabel("code")
    axis.set_ylabel("gain at 2.44 GHz (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", fontsize="small")
    axis.set_title("o calibrated code, x code 15 held without calibration")
    figure.tight_layout()
    save(figure, os.path.join(options.out, "gain_code.png"), "the model bench at five corners")

    # figures of merit, equations 5.1 and 5.2 of the thesis, with the voltage gain
    sweep = figures(os.path.join(runs, "frequency", "tt", "command.log"))
    iip3_dbm = figures(os.path.join(runs, "iip3", "tt", "command.log"))["iip3_dbm"]
    gain = 10 ** (sweep["centre_gain_db"] / 20)
    excess = 10 ** (sweep["centre_nf_db"] / 10) - 1
    merit = sweep["bandwidth_ghz"] * gain / (sweep["power_mw"] * excess)
    print(f"fom1_db = {20 * math.log10(merit):.2f}")
    print(f"fom2_db = {20 * math.log10(merit * 10 ** (iip3_dbm / 10)):.2f}")


if __name__ == "__main__":
    main()
