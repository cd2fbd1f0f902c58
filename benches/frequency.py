#!/usr/bin/env python3
"""Calibrates at the corner, then sweeps gain, S11 and the noise figure over frequency at the
held code for the datasheet's curves, its bandwidth and its figures of merit."""
import math
import os
import sys

import numpy as np

from ngspice_run import (NOISELESS_PORTS, calibrate, held, need, preamble, report_cpu,
                         signoff_folders, simulate, write_sparameters)

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from noise_figure import noise_factor, read_inoise  # noqa: E402
from sparams import read_sparams  # noqa: E402
from wrdata import read_table  # noqa: E402

CENTRE = 2.44e9

# KLU does not support .noise, so the default solver serves it alone
SWEEP = """almada_lna frequency bench, held code
{preamble}
{held}
{ports}
.control
op
let power = -v(vdd)*i(vdd)
echo "result power $&power"
ac dec 40 10meg 20g
let gain = v(mix)/v(rf_pin)
set wr_singlescale
set wr_vecnames
wrdata gain.txt gain
option sparse
noise v(mix) vrf dec 50 0.5g 6g
option klu
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def bandwidth(frequency, gain_db, s11_db):
    """The range about the centre where the gain lies within 3 dB of its peak and S11 is
    below -10 dB, as defined in the thesis' section 2.4.2 without its noise-figure condition."""
    good = (gain_db >= gain_db.max() - 3) & (s11_db < -10)
    centre = int(np.argmin(abs(frequency - CENTRE)))
    if not good[centre]:
        return None
    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < len(frequency) - 1 and good[high + 1]:
        high += 1
    return frequency[low], frequency[high]


def main():
    root, work = signoff_folders("frequency", "benches/datasheet.toml")
    code = calibrate(root, work, "frequency")["code"]
    deck = SWEEP.format(preamble=preamble(root), held=held(root, code, "frequency"),
                        ports=NOISELESS_PORTS)
    results = simulate(work, "sweep", deck, "frequency")
    power, = need(results, "frequency", "power")
    write_sparameters(root, work, "frequency", code)

    header, data = read_table(os.path.join(work, "gain.txt"))
    if header != ["frequency", "gain", "gain"]:
        sys.exit(f"frequency: gain.txt has the columns {' '.join(header)}")
    frequency = data[:, 0]
    gain_db = 20 * np.log10(abs(data[:, 1] + 1j * data[:, 2]))
    # .ac and .sp step a decade slightly apart, so S11 is interpolated onto the gain's points
    s_frequency, s = read_sparams(os.path.join(work, "sparams.txt"))
    if s_frequency[0] > frequency[0] * 1.001 or s_frequency[-1] < frequency[-1] * 0.999:
        sys.exit("frequency: the .sp sweep does not span the .ac sweep")
    s11_db = np.interp(np.log(frequency), np.log(s_frequency), 20 * np.log10(abs(s[:, 0, 0])))
    noise_frequency, inoise = read_inoise(os.path.join(work, "noise.txt"))
    nf_db = 10 * np.log10(noise_factor(inoise ** 2))

    with open(os.path.join(work, "curves.csv"), "w") as handle:
        handle.write("frequency_hz,gain_db,s11_db\n")
        for row in zip(frequency, gain_db, s11_db):
            handle.write("{:.6e},{:.4f},{:.4f}\n".format(*row))
    with open(os.path.join(work, "noise.csv"), "w") as handle:
        handle.write("frequency_hz,nf_db\n")
        for row in zip(noise_frequency, nf_db):
            handle.write("{:.6e},{:.4f}\n".format(*row))

    centre = int(np.argmin(abs(frequency - CENTRE)))
    print(f"code = {code}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"peak_gain_db = {gain_db.max():.3f}")
    print(f"peak_gain_ghz = {frequency[int(np.argmax(gain_db))] / 1e9:.3f}")
    print(f"gain_3db_high_ghz = {frequency[np.nonzero(gain_db >= gain_db.max() - 3)[0][-1]] / 1e9:.3f}")
    print(f"centre_gain_db = {gain_db[centre]:.3f}")
    print(f"centre_nf_db = {np.interp(CENTRE, noise_frequency, nf_db):.3f}")
    print(f"nf_min_db = {nf_db.min():.3f}")
    band = bandwidth(frequency, gain_db, s11_db)
    if band is None:
        sys.exit("frequency: S11 or the gain misses the bandwidth conditions at 2.44 GHz")
    print(f"band_low_ghz = {band[0] / 1e9:.3f}")
    print(f"band_high_ghz = {band[1] / 1e9:.3f}")
    print(f"bandwidth_ghz = {(band[1] - band[0]) / 1e9:.3f}")
    print(f"nf_below_3db_points = {int(np.count_nonzero(nf_db < 3))}")
    report_cpu()


if __name__ == "__main__":
    main()
