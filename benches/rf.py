#!/usr/bin/env python3
"""Calibrates at the corner, then runs .op, .ac, .sp and .noise at the held code.

With --calibrate-temp and --measure-temp the code is found at one temperature and held
at the other, as when the chip warms or cools after calibration.
"""
import argparse
import os
import sys

from ngspice_run import (NOISE, NOISELESS_PORTS, at_temperature, calibrate, core_devices,
                         current_sum, held, need, preamble, report_cpu, run_tool, signoff_folders,
                         simulate, write_sparameters)

STACK_FEED = "@m.xdut.xdac.xmps.msky130_fd_pr__pfet_01v8"
BUFFER_FEED = "@m.xdut.xdac.xmpg.msky130_fd_pr__pfet_01v8"
CURRENT_TOLERANCE = 0.02

# supply step with the code held, kept inside the supply range
SUPPLY_STEP = 0.04
SUPPLY_RANGE = (1.71, 1.89)

# op, ac and noise at the held code, then the supply steps and the stack feed at the highest
# trial code in the same session
HELD = """almada_lna rf bench, held code
{preamble}
{held}
{ports}
.control
op
{m1_sum}
echo "result m1_op $&m1_op"
echo "result ms_vds $&{sink}[vds]"
echo "result ms_vdsat $&{sink}[vdsat]"
echo "result bias_feed_vds $&{feed}[vds]"
echo "result bias_feed_vdsat $&{feed}[vdsat]"
ac lin 1 2.44g 2.44g
let gain = db(v(mix)/v(rf_pin))
echo "result gain $&gain"
{noise}
{reruns}
.endc
.end
"""

SUPPLY_STEP_RUN = """alterparam vdd={stepped}
reset
ac lin 1 2.44g 2.44g
let gain_stepped = db(v(mix)/v(rf_pin))
echo "result gain_{index} $&gain_stepped"
"""

HEADROOM_RUN = """alterparam vdd={vdd}
alterparam code={highest}
reset
op
echo "result feed_vds $&{stack}[vds]"
echo "result feed_vdsat $&{stack}[vdsat]"
"""


def supply_steps(vdd):
    """Supplies 40 mV either side of the corner's, those inside the supply range."""
    steps = [vdd + sign * SUPPLY_STEP for sign in (1, -1)]
    return [step for step in steps if SUPPLY_RANGE[0] - 1e-9 <= step <= SUPPLY_RANGE[1] + 1e-9]


def margin_mv(results, device):
    vds, vdsat = results[device + "_vds"], results[device + "_vdsat"]
    return (abs(vds) - abs(vdsat)) * 1e3


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--calibrate-temp", type=float, help="calibration temperature, C")
    parser.add_argument("--measure-temp", type=float, help="temperature of the held-code runs, C")
    options = parser.parse_args()
    root, work = signoff_folders("rf")
    drift = options.calibrate_temp is not None or options.measure_temp is not None
    measure = options.measure_temp

    calibration = calibrate(root, work, "rf", options.calibrate_temp)
    code = calibration["code"]
    vdd = os.environ["SIGNOFF_VDD"]
    steps = [] if drift else supply_steps(float(vdd))
    reruns = "".join(SUPPLY_STEP_RUN.format(stepped=f"{stepped:.4f}", index=index)
                      for index, stepped in enumerate(steps))
    if not drift:
        reruns += HEADROOM_RUN.format(vdd=vdd, highest=calibration["highest_trial"],
                                       stack=STACK_FEED)

    # one finger of the buffer sink stands for all of them
    deck = HELD.format(preamble=preamble(root), held=held(root, code, "rf"), ports=NOISELESS_PORTS,
                       m1_sum=current_sum("m1_op", core_devices("RFIN")),
                       sink=core_devices("VSINK")[0], feed=BUFFER_FEED,
                       noise=NOISE.format(output="v(mix)"), reruns=reruns)
    small = simulate(work, "held", at_temperature(deck, measure), "rf")
    m1_op, gain = need(small, "rf", "m1_op", "gain")
    need(small, "rf", "ms_vds", "ms_vdsat", "bias_feed_vds", "bias_feed_vdsat")
    stepped = need(small, "rf", *[f"gain_{index}" for index in range(len(steps))])
    write_sparameters(root, work, "rf", code, temperature=measure)

    print(f"code = {code}")
    print(f"m1_ma = {m1_op * 1e3:.4f}")
    print(f"m1_tran_ma = {calibration['m1_tran'] * 1e3:.4f}")
    print(f"replica_ma = {calibration['replica_cal'] * 1e3:.4f}")
    print(f"gain_db = {gain:.3f}")
    run_tool(root, work, "rf", "noise_figure.py", "noise.txt", "--freq", "2.44e9")
    run_tool(root, work, "rf", "sparams.py", "sparams.txt", "--band", "2.40e9", "2.48e9",
             "--stability", "0.1e9", "20e9", "--stability-lf", "10e6", "100e6")

    if not drift:
        # bias margins, the stack feed at the highest code that the search tried
        print(f"buffer_sink_margin_mv = {margin_mv(small, 'ms'):.1f}")
        print(f"buffer_feed_margin_mv = {margin_mv(small, 'bias_feed'):.1f}")
        need(small, "rf", "feed_vds", "feed_vdsat")
        print(f"highest_trial = {calibration['highest_trial']}")
        print(f"stack_headroom_mv = {margin_mv(small, 'feed'):.1f}")

        # gain change for a supply step with the code held
        print(f"supply_step_db = {max(abs(value - gain) for value in stepped):.4f}")
    report_cpu()

    # the small-signal point must be the one the transient held, unless the temperature moved on purpose
    m1_tran = calibration["m1_tran"]
    if not drift and abs(m1_op - m1_tran) > CURRENT_TOLERANCE * abs(m1_tran):
        sys.exit(f"rf: M1 current {m1_op * 1e3:.4f} mA at the operating point differs from "
                 f"{m1_tran * 1e3:.4f} mA held in the transient by more than 2%")


if __name__ == "__main__":
    main()
