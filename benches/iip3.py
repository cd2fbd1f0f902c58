#!/usr/bin/env python3
"""Calibrates at the corner, then drives two tones at 2.44 and 2.46 GHz and reads IIP3."""
import sys

from ngspice_run import need, preamble, run_tool, signoff_folders, simulate

# available power of each tone from the 50 ohm source
TONE_DBM = -25.0
TONE_VOLTS = (8 * 50 * 10 ** ((TONE_DBM - 30) / 10)) ** 0.5

DECK = """almada_lna two-tone bench
{preamble}.include {root}/benches/calibration.spice
.model cal_model d_cosim simulation="{root}/build/lna_cal_cosim.so"

* two tones from 50 ohm through the board DC block, after CAL_DONE
vtone1 rf_src mid sin(0 {tone} 2.44g 2.0u 0 0)
vtone2 mid 0 sin(0 {tone} 2.46g 2.0u 0 0)
xinput rf_src rf_pin board_input
xload rfout mix mixer_load

* forces a time point every 5 ps while the tones run
vtick tick 0 pulse(0 1m 2.0u 2.5p 2.5p 0 5p)
rtick tick 0 1meg

* the default tolerance leaves a numerical floor near the third-order products
.options reltol=1e-4

.control
save v(mix) v(rf_pin) v(cal_done_pin)
tran 5p 2.1u 2.04u 2n
meas tran done_level find v(cal_done_pin) at=2.05u
echo "result done_level $&done_level"
linearize v(mix) v(rf_pin)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(mix) v(rf_pin)
.endc
.end
"""


def main():
    root, work = signoff_folders("iip3")
    deck = DECK.format(preamble=preamble(root), root=root, tone=f"{TONE_VOLTS:.6g}")
    results = simulate(work, "twotone", deck, "iip3")

    # calibration must be over before the tones start
    done_level, = need(results, "iip3", "done_level")
    if done_level < 0.9:
        sys.exit("iip3: CAL_DONE was still low when the tones were measured")

    run_tool(root, work, "iip3", "iip3.py", "twotone.txt",
             "--pin-dbm", str(TONE_DBM), "--start", "2.05e-6", "--stop", "2.1e-6")


if __name__ == "__main__":
    main()
