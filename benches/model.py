#!/usr/bin/env python3
"""Sweeps the code on the transistors, writes the real-number model's table, calibrates the
model against it and compares its calibrated gain with the transistors'."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from ngspice_run import (NOISELESS_PORTS, calibrate, held, need, preamble, report_cpu,
                         signoff_folders, simulate)

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tools"))
from iip3 import amplitude, read_transient, uniform_step, window  # noqa: E402
from noise_figure import noise_factor  # noqa: E402

CODES = 32
FREQUENCY = 2.44e9

# Each two-tone run costs 80 to 140 s of CPU on the extraction with wiring resistance, so the
# cubic term is simulated at codes 0, 16 and 31 and interpolated linearly between them.
CUBIC_CODES = [0, CODES // 2, CODES - 1]

# The noise analysis runs on the default solver, whose operating point takes about 25 s at
# ff_cold on that extraction against 3 s with KLU. The noise is therefore simulated at the even
# codes, the top code and the calibrated code, and interpolated in its logarithm between them,
# which stayed within 0.04 dB of the density simulated at every code at four corners.
NOISE_CODES = list(range(0, CODES, 2)) + [CODES - 1]
TONES = (2.44e9, 2.46e9)
TONE_DBM = -20.0
TONE_VOLTS = (8 * 50 * 10 ** ((TONE_DBM - 30) / 10)) ** 0.5
TONE_WINDOW = (40e-9, 90e-9)

TABLE = "lna_model_table.txt"

# The operating points at ff_cold need gmin stepping on that extraction, so the sweep goes to it
# without first spending the direct iterations.
SWEEP = """almada_lna model bench, code sweep
{preamble}
.options noopiter
{held}
{ports}
.control
{steps}
.endc
.end
"""

# One code: gain with the sensor off, then the replica outputs and reference plates in the
# settle and the compare phase.
STEP = """alterparam code={code}
reset
alter @vsense[dc] = 0
alter @vstep[dc] = 0
ac lin 1 {frequency} {frequency}
let gain = abs(v(mix)/v(rf_pin))
let pin = abs(v(rf_pin)/v(rf_src))
echo "result gain_{code} $&gain"
echo "result pin_{code} $&pin"
{noise}alter @vsense[dc] = {vdd}
op
let settle = v(xdut.va) - v(xdut.vb) + v(xdut.ra) - v(xdut.rb)
echo "result settle_{code} $&settle"
alter @vstep[dc] = {vdd}
op
let compare = v(xdut.va) - v(xdut.vb) + v(xdut.ra) - v(xdut.rb)
echo "result compare_{code} $&compare"
"""

# The noise analysis leaves its spectrum as the current plot, whose name does not follow the
# code. KLU does not support .noise, so the default solver serves it alone.
NOISE = """option sparse
noise v(mix) vrf lin 1 {frequency} {frequency}
option klu
let density = inoise_spectrum
echo "result inoise_{code} $&density"
"""

TWO_TONE = """almada_lna model bench, two tones at code {code}
{preamble}
{held}
vtone1 rf_src mid sin(0 {tone} {f1} 0 0 0)
vtone2 mid 0 sin(0 {tone} {f2} 0 0 0)
xinput rf_src rf_pin board_input
xload rfout mix mixer_load

* the default tolerance leaves a numerical floor near the third-order products
.options reltol=1e-4

.control
save v(mix) v(rf_pin)
tran 5p {stop} 0 2n
linearize v(mix) v(rf_pin)
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(mix) v(rf_pin)
.endc
.end
"""

MODEL_BENCH = "benches/model_cal.sv"


def sweep(root, work, vdd, calibrated):
    """Gain, pin ratio, source-referred noise and comparator margin at every code."""
    noise_codes = sorted(set(NOISE_CODES + [calibrated]))
    frequency = f"{FREQUENCY:g}"
    steps = "\n".join(
        STEP.format(code=code, frequency=frequency, vdd=f"{vdd:g}",
                    noise=NOISE.format(code=code, frequency=frequency) if code in noise_codes else "")
        for code in range(CODES))
    deck = SWEEP.format(preamble=preamble(root), held=held(root, 0, "model"), ports=NOISELESS_PORTS,
                        steps=steps)
    return sweep_rows(simulate(work, "sweep", deck, "model"), noise_codes)


def sweep_rows(results, noise_codes):
    """The rows of the table, one a code, from the sweep's results, the noise simulated at
    noise_codes."""
    rows = []
    for code in range(CODES):
        gain, pin, settle, compare = need(
            results, "model", f"gain_{code}", f"pin_{code}", f"settle_{code}", f"compare_{code}")
        rows.append(dict(gain=gain, pin=pin, margin=(compare - settle) * 1e3))
    simulated = need(results, "model", *(f"inoise_{code}" for code in noise_codes))
    if min(simulated) <= 0:
        sys.exit("model: a simulated noise density is not positive")
    logarithm = np.interp(range(CODES), noise_codes, np.log(simulated))
    for row, value in zip(rows, logarithm):
        row["inoise"] = float(np.exp(value))
    return rows


def cubic(root, work, code):
    """The cubic coefficient referred to the RFIN pin from a two-tone run at a held code.
    For y = a1 x + a3 x^3 the 2f1-f2 product is 3/4 a3 A1^2 A2, so
    abs(a3) = 4/3 a1 (IM3 / fundamental) / (A1 A2). The two tones cannot give the sign, which
    is taken as compressive."""
    name = f"twotone_{code}"
    deck = TWO_TONE.format(code=code, preamble=preamble(root), held=held(root, code, "model"),
                           tone=f"{TONE_VOLTS:.6g}", f1=f"{TONES[0]:g}", f2=f"{TONES[1]:g}",
                           stop=f"{TONE_WINDOW[1]:g}", name=name)
    simulate(work, name, deck, "model")
    return cubic_of(*read_transient(os.path.join(work, name + ".txt")))


def cubic_of(time, output, pin):
    """The cubic coefficient from the two-tone run's output and pin voltages."""
    step = uniform_step(time)
    span = window(time, step, *TONE_WINDOW, TONES)
    f1, f2 = TONES
    fundamental = [amplitude(output[span], step, f) for f in TONES]
    products = [amplitude(output[span], step, f) for f in (2 * f1 - f2, 2 * f2 - f1)]
    drive = [amplitude(pin[span], step, f) for f in TONES]
    a1 = fundamental[0] / drive[0]
    # the larger of the two products, as the IIP3 tool takes the lower intercept
    ratio = max(products[0] / fundamental[0], products[1] / fundamental[1])
    return -4 / 3 * a1 * ratio / (drive[0] * drive[1])


def write_table(path, rows):
    with open(path, "w") as handle:
        handle.write("code a1 a3_per_v2 noise_v_per_rthz margin_mv\n")
        for code, row in enumerate(rows):
            handle.write(f"{code} {row['gain']:.6e} {row['a3']:.6e} {row['noise']:.6e} "
                         f"{row['margin']:.6e}\n")


def model_calibration(root, work):
    """Runs lna_cal against the model in Icarus and returns the code and gain that it settles to."""
    binary = os.path.join(work, "model_cal.vvp")
    sources = [os.path.join(root, path) for path in
               (MODEL_BENCH, "model/lna_model.sv", "rtl/lna_cal.sv")]
    build = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources],
                           capture_output=True, text=True)
    if build.returncode != 0:
        sys.exit("model: iverilog failed\n" + build.stdout + build.stderr)
    run = subprocess.run(["vvp", "-n", binary], cwd=work,
                         capture_output=True, text=True)
    with open(os.path.join(work, "model_cal.log"), "w") as handle:
        handle.write(run.stdout + run.stderr)
    found = dict(re.findall(r"^result (\w+) (\S+)$", run.stdout, re.M))
    if run.returncode != 0 or "code" not in found or "gain_db" not in found:
        sys.exit("model: the model's calibration gave no code and gain, see model_cal.log")
    return int(found["code"]), float(found["gain_db"])


def add_cubic(rows, simulated):
    """Adds the cubic term, interpolated between the simulated codes, and the noise referred to
    the pin to each row."""
    for code, row in enumerate(rows):
        row["a3"] = float(np.interp(code, CUBIC_CODES, simulated))
        row["noise"] = row["inoise"] * row["pin"]


def figures(rows, code, model_code, model_gain_db):
    """The bench's 'name = value' lines, the CPU time left out, at the calibrated code."""
    gain_db = 20 * math.log10(rows[code]["gain"])
    decisions = [row["margin"] > 0 for row in rows]
    changes = sum(1 for low, high in zip(decisions, decisions[1:]) if low != high)
    above = rows[min(code + 1, CODES - 1)]["gain"]
    a1, a3 = rows[code]["gain"], rows[code]["a3"]

    # intercept amplitude at the pin, referred back to the 50 ohm source's available power
    source_ip3 = math.sqrt(4 / 3 * abs(a1 / a3)) / rows[code]["pin"]
    iip3_dbm = 10 * math.log10(source_ip3 ** 2 / (8 * 50)) + 30

    return [f"code = {code}",
            f"model_code = {model_code}",
            f"gain_db = {gain_db:.3f}",
            f"model_gain_db = {model_gain_db:.3f}",
            f"gain_err_db = {abs(model_gain_db - gain_db):.3f}",
            f"decision_changes = {changes}",
            f"lsb_db = {20 * math.log10(above / a1):.3f}",
            f"nf_db = {10 * math.log10(noise_factor(rows[code]['inoise'] ** 2)):.3f}",
            f"iip3_dbm = {iip3_dbm:.2f}"]


def main():
    root, work = signoff_folders("model")
    vdd = float(os.environ["SIGNOFF_VDD"])

    calibration = calibrate(root, work, "model")

    # The sweep and the two-tone runs are independent and run side by side, each ngspice run on
    # one thread, because in series they took about 1,500 s at ff_cold on the extraction with
    # wiring resistance, close to signoff's 30-minute time-out.
    with ThreadPoolExecutor(max_workers=2) as pool:
        swept = pool.submit(sweep, root, work, vdd, calibration["code"])
        cubics = pool.submit(lambda: [cubic(root, work, code) for code in CUBIC_CODES])
        rows, simulated = swept.result(), cubics.result()

    add_cubic(rows, simulated)
    write_table(os.path.join(work, TABLE), rows)

    model_code, model_gain_db = model_calibration(root, work)

    for line in figures(rows, calibration["code"], model_code, model_gain_db):
        print(line)
    report_cpu()


if __name__ == "__main__":
    main()
