#!/usr/bin/env python3
"""Calibrates at the corner, then runs .op, .ac, .sp and .noise at the held code.

With --calibrate-temp and --measure-temp the code is found at one temperature and held
at the other, as when the chip warms or cools after calibration.
"""
import argparse
import os
import sys

from ngspice_run import need, preamble, run_tool, simulate

ROOT = os.getcwd()
WORK = os.environ["SIGNOFF_DIR"]

M1 = "@m.xdut.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8"
REPLICA = "@m.xdut.xsense.xm1a.msky130_fd_pr__nfet_01v8"
STACK_FEED = "@m.xdut.xdac.xmps.msky130_fd_pr__pfet_01v8"
CURRENT_TOLERANCE = 0.02

PREAMBLE = preamble(ROOT)

CALIBRATION = f"""almada_lna rf bench, calibration transient
{PREAMBLE}
.include {ROOT}/benches/calibration.spice
.model cal_model d_cosim simulation="{ROOT}/build/lna_cal_cosim.so"

* board source without a tone, and the mixer input
rrf rfin_board 0 50
cblock rfin_board rfin 15p
cmixdc rfout mix 5p
rmix mix 0 1k
cmix mix 0 70f

.control
save v(vdd) v(cal_done_pin) v(sense_en_pin) v(code0_pin) v(code1_pin) v(code2_pin) v(code3_pin) v(code4_pin) {M1}[id] {REPLICA}[id]
tran 200p 2.0u 0 2n
meas tran t_done when v(cal_done_pin)=0.9 rise=1
meas tran supply find v(vdd) at=1.99u
meas tran bit0 find v(code0_pin) at=1.99u
meas tran bit1 find v(code1_pin) at=1.99u
meas tran bit2 find v(code2_pin) at=1.99u
meas tran bit3 find v(code3_pin) at=1.99u
meas tran bit4 find v(code4_pin) at=1.99u
meas tran m1_held find {M1}[id] at=1.99u
meas tran replica_cal find {REPLICA}[id] when v(sense_en_pin)=0.9 fall=1 td=-10n
let code = (16*bit4 + 8*bit3 + 4*bit2 + 2*bit1 + bit0)/supply
echo "result code $&code"
echo "result m1_tran $&m1_held"
echo "result replica_cal $&replica_cal"
echo "result t_done $&t_done"
.endc
.end
"""

SMALL_SIGNAL = """almada_lna rf bench, held code
{preamble}
.param code={code}
.include {root}/benches/held.spice

* noiseless 50 ohm source through the board DC block, and a noiseless mixer load
vrf rf_src 0 dc 0 ac 1
rrf rf_src rf_board 50 noisy=0
cblock rf_board rfin 15p
cmixdc rfout mix 5p
rmix mix 0 1k noisy=0
cmix mix 0 70f

.control
op
echo "result m1_op $&{m1}[id]"
echo "result feed_vds $&{feed}[vds]"
echo "result feed_vdsat $&{feed}[vdsat]"
ac lin 1 2.44g 2.44g
let gain = db(v(mix)/v(rfin))
echo "result gain $&gain"
noise v(mix) vrf lin 9 2.40g 2.48g
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum
.endc
.end
"""

SPARAMETERS = """almada_lna rf bench, S-parameters at the held code
{preamble}
.param code={code}
.include {root}/benches/held.spice

* ports behind DC blocks, since ngspice's ports are DC-coupled 50 ohm sources
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cport1 port1 rfin 10n
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cport2 port2 rfout 10n

.control
sp dec 40 10meg 25g
set wr_singlescale
set wr_vecnames
wrdata sparams.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
"""


def at_temperature(deck, temperature):
    if temperature is None:
        return deck
    return deck.replace("\n.control\n", f"\n.control\noption temp={temperature:g}\n", 1)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--calibrate-temp", type=float, help="calibration temperature, C")
    parser.add_argument("--measure-temp", type=float, help="temperature of the held-code runs, C")
    options = parser.parse_args()
    drift = options.calibrate_temp is not None or options.measure_temp is not None

    calibration = simulate(WORK, "calibration", at_temperature(CALIBRATION, options.calibrate_temp), "rf")
    code, m1_tran, replica_cal, _ = need(calibration, "rf", "code", "m1_tran", "replica_cal", "t_done")
    code = round(code)

    fill = dict(preamble=PREAMBLE, code=code, root=ROOT, m1=M1, replica=REPLICA, feed=STACK_FEED)
    held = simulate(WORK, "held", at_temperature(SMALL_SIGNAL.format(**fill), options.measure_temp), "rf")
    m1_op, feed_vds, feed_vdsat, gain = need(held, "rf", "m1_op", "feed_vds", "feed_vdsat", "gain")
    simulate(WORK, "sparams", at_temperature(SPARAMETERS.format(**fill), options.measure_temp), "rf")

    print(f"code = {code}")
    print(f"m1_ma = {m1_op * 1e3:.4f}")
    print(f"m1_tran_ma = {m1_tran * 1e3:.4f}")
    print(f"replica_ma = {replica_cal * 1e3:.4f}")
    print(f"stack_headroom_mv = {(abs(feed_vds) - abs(feed_vdsat)) * 1e3:.1f}")
    print(f"gain_db = {gain:.3f}")
    run_tool(ROOT, WORK, "rf", "noise_figure.py", "noise.txt", "--freq", "2.44e9")
    run_tool(ROOT, WORK, "rf", "sparams.py", "sparams.txt", "--band", "2.40e9", "2.48e9",
             "--stability", "0.1e9", "20e9", "--stability-lf", "10e6", "100e6")

    # the small-signal point must be the one the transient held, unless the temperature moved on purpose
    if not drift and abs(m1_op - m1_tran) > CURRENT_TOLERANCE * abs(m1_tran):
        sys.exit(f"rf: M1 current {m1_op * 1e3:.4f} mA at the operating point differs from "
                 f"{m1_tran * 1e3:.4f} mA held in the transient by more than 2%")


if __name__ == "__main__":
    main()
