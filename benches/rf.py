#!/usr/bin/env python3
"""Calibrates at the corner, then runs .op, .ac, .sp and .noise at the held code.

With --calibrate-temp and --measure-temp the code is found at one temperature and held
at the other, as when the chip warms or cools after calibration.
"""
import argparse
import os
import sys

from ngspice_run import (NOISE, NOISELESS_PORTS, at_temperature, calibrate, core_devices,
                         current_sum, held, need, preamble, run_tool, signoff_folders, simulate,
                         write_sparameters)

STACK_FEED = "@m.xdut.xdac.xmps.msky130_fd_pr__pfet_01v8"
BUFFER_FEED = "@m.xdut.xdac.xmpg.msky130_fd_pr__pfet_01v8"
CURRENT_TOLERANCE = 0.02

# supply step with the code held, kept inside the supply range
SUPPLY_STEP = 0.04
SUPPLY_RANGE = (1.71, 1.89)

SMALL_SIGNAL = """almada_lna rf bench, held code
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
.endc
.end
"""

HEADROOM = """almada_lna rf bench, stack feed at the highest trial code
{preamble}
{held}vrf rf_src 0 0
xinput rf_src rf_pin board_input
xgate rf_pin rfin gate_resistance
xload rfout mix mixer_load

.control
op
echo "result feed_vds $&{stack}[vds]"
echo "result feed_vdsat $&{stack}[vdsat]"
.endc
.end
"""

SUPPLY = """almada_lna rf bench, gain after a supply step with the code held
{preamble}
{held}vrf rf_src 0 dc 0 ac 1
xinput rf_src rf_pin board_input
xgate rf_pin rfin gate_resistance
xload rfout mix mixer_load

.control
ac lin 1 2.44g 2.44g
let gain = db(v(mix)/v(rf_pin))
echo "result gain $&gain"
alterparam vdd={stepped}
reset
ac lin 1 2.44g 2.44g
let gain_stepped = db(v(mix)/v(rf_pin))
echo "result gain_stepped $&gain_stepped"
.endc
.end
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
    # one finger of the buffer sink stands for all of them
    fill = dict(preamble=preamble(root), held=held(root, code, "rf"), ports=NOISELESS_PORTS,
                m1_sum=current_sum("m1_op", core_devices("RFIN")), sink=core_devices("VSINK")[0],
                feed=BUFFER_FEED, stack=STACK_FEED, noise=NOISE.format(output="v(mix)"))

    small = simulate(work, "held", at_temperature(SMALL_SIGNAL.format(**fill), measure), "rf")
    m1_op, gain = need(small, "rf", "m1_op", "gain")
    need(small, "rf", "ms_vds", "ms_vdsat", "bias_feed_vds", "bias_feed_vdsat")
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
        highest = dict(fill, held=held(root, calibration["highest_trial"], "rf"))
        stack = simulate(work, "headroom", HEADROOM.format(**highest), "rf")
        need(stack, "rf", "feed_vds", "feed_vdsat")
        print(f"highest_trial = {calibration['highest_trial']}")
        print(f"stack_headroom_mv = {margin_mv(stack, 'feed'):.1f}")

        # gain change for a supply step with the code held
        vdd = float(os.environ["SIGNOFF_VDD"])
        changes = []
        for stepped in supply_steps(vdd):
            deck = SUPPLY.format(**fill, stepped=f"{stepped:.4f}")
            run = simulate(work, f"supply_{stepped * 1e3:.0f}mv", deck, "rf")
            before, after = need(run, "rf", "gain", "gain_stepped")
            changes.append(abs(after - before))
        print(f"supply_step_db = {max(changes):.4f}")

    # the small-signal point must be the one the transient held, unless the temperature moved on purpose
    m1_tran = calibration["m1_tran"]
    if not drift and abs(m1_op - m1_tran) > CURRENT_TOLERANCE * abs(m1_tran):
        sys.exit(f"rf: M1 current {m1_op * 1e3:.4f} mA at the operating point differs from "
                 f"{m1_tran * 1e3:.4f} mA held in the transient by more than 2%")


if __name__ == "__main__":
    main()
