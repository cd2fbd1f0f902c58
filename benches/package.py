#!/usr/bin/env python3
"""Calibrates at the corner, then runs the held code behind the integrator's supply package."""
from ngspice_run import (NOISE, calibrate, held, need, preamble, report_cpu, run_tool,
                         signoff_folders, simulate, write_sparameters)

BAND_POINTS = 9
CENTRE = 4

# gain over the band, the mixer input read against the IP's VSS, the pin against the board
BAND = """almada_lna package bench, held code, {supply}
{preamble}
{held}
* noiseless source and mixer load, so that the noise is the IP's own
vrf rf_src 0 dc 0 ac 1
xinput rf_src rf_pin board_input noisy=0
xload rfout mix {ground} mixer_load_on_die noisy=0

.control
ac lin {points} 2.40g 2.48g
let gain = db({output}/v(rf_pin))
let index = 0
while index < length(gain)
let point = gain[index]
echo "result gain_$&index $&point"
let index = index + 1
end
{noise}
.endc
.end
"""


def band_gain(root, work, code, package):
    """Runs the band at the held code and returns the gains in dB, 2.40 to 2.48 GHz."""
    if package:
        output = "v(mix,ip_vss)"
        fill = dict(supply="behind the package", ground="ip_vss", noise=NOISE.format(output=output))
    else:
        output = "v(mix)"
        fill = dict(supply="ideal supply", ground="0", noise="")
    deck = BAND.format(preamble=preamble(root), held=held(root, code, "package", package),
                       points=BAND_POINTS, output=output, **fill)
    name = "band_package" if package else "band_ideal"
    return band_gains(simulate(work, name, deck, "package"))


def band_gains(results):
    """The gains in dB at the band's points, 2.40 to 2.48 GHz, from a band run's results."""
    return need(results, "package", *[f"gain_{index}" for index in range(BAND_POINTS)])


def band_figures(packaged, ideal):
    """The packaged gain at 2.44 GHz and the largest change that the package makes over the band."""
    return packaged[CENTRE], max(abs(a - b) for a, b in zip(packaged, ideal))


def main():
    root, work = signoff_folders("package")
    code = calibrate(root, work, "package")["code"]

    ideal = band_gain(root, work, code, package=False)
    packaged = band_gain(root, work, code, package=True)
    write_sparameters(root, work, "package", code, package=True)

    gain_db, gain_change_db = band_figures(packaged, ideal)

    print(f"code = {code}")
    print(f"gain_db = {gain_db:.3f}")
    print(f"gain_change_db = {gain_change_db:.4f}")
    run_tool(root, work, "package", "noise_figure.py", "noise.txt", "--freq", "2.44e9")
    run_tool(root, work, "package", "sparams.py", "sparams.txt", "--band", "2.40e9", "2.48e9",
             "--stability", "0.1e9", "20e9")
    report_cpu()


if __name__ == "__main__":
    main()
