#!/usr/bin/env python3
"""Calibrates at the corner, then drives two tones at 2.44 and 2.46 GHz and reads IIP3."""
import os
import sys

from ngspice_run import need, preamble, run_tool, simulate

ROOT = os.getcwd()
WORK = os.environ["SIGNOFF_DIR"]

# available power of each tone from the 50 ohm source
TONE_DBM = -25.0
TONE_VOLTS = (8 * 50 * 10 ** ((TONE_DBM - 30) / 10)) ** 0.5

DECK = f"""almada_lna two-tone bench
{preamble(ROOT)}.include {ROOT}/benches/calibration.spice
.model cal_model d_cosim simulation="{ROOT}/build/lna_cal_cosim.so"

* two tones from 50 ohm through the board DC block, after CAL_DONE
vtone1 rf_src mid sin(0 {TONE_VOLTS:.6g} 2.44g 2.0u 0 0)
vtone2 mid 0 sin(0 {TONE_VOLTS:.6g} 2.46g 2.0u 0 0)
rrf rf_src rf_board 50
cblock rf_board rfin 15p

* mixer input behind its DC block
cmixdc rfout mix 5p
rmix mix 0 1k
cmix mix 0 70f

* forces a time point every 5 ps while the tones run
vtick tick 0 pulse(0 1m 2.0u 2.5p 2.5p 0 5p)
rtick tick 0 1meg

* the default tolerance leaves a numerical floor near the third-order products
.options reltol=1e-4

.control
save v(mix) v(rfin) v(cal_done_pin)
tran 5p 2.1u 2.04u 2n
meas tran done_level find v(cal_done_pin) at=2.05u
echo "result done_level $&done_level"
linearize v(mix) v(rfin)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(mix) v(rfin)
.endc
.end
"""


def main():
    results = simulate(WORK, "twotone", DECK, "iip3")

    # calibration must be over before the tones start
    done_level, = need(results, "iip3", "done_level")
    if done_level < 0.9:
        sys.exit("iip3: CAL_DONE was still low when the tones were measured")

    run_tool(ROOT, WORK, "iip3", "iip3.py", "twotone.txt",
             "--pin-dbm", str(TONE_DBM), "--start", "2.05e-6", "--stop", "2.1e-6")


if __name__ == "__main__":
    main()
