#!/usr/bin/env python3
"""Calibrates at the corner, then drives two tones at 2.44 and 2.46 GHz at the held code and
reads IIP3."""
from ngspice_run import (calibrate, held, preamble, report_cpu, run_tool, signoff_folders,
                         simulate)

# available power of each tone from the 50 ohm source
TONE_DBM = -25.0
TONE_VOLTS = (8 * 50 * 10 ** ((TONE_DBM - 30) / 10)) ** 0.5

# The tones start from the held code's operating point and are read 50 ns later, the same
# settling that they had after CAL_DONE in a start-up transient. Steps of at most 10 ps keep
# the interpolation onto the 5 ps grid below the third-order products.
WINDOW = (50e-9, 100e-9)

DECK = """almada_lna two-tone bench, held code
{preamble}
{held}
* two tones from 50 ohm through the board DC block
vtone1 rf_src mid sin(0 {tone} 2.44g 0 0 0)
vtone2 mid 0 sin(0 {tone} 2.46g 0 0 0)
xinput rf_src rf_pin board_input
xload rfout mix mixer_load

* the default tolerance leaves a numerical floor near the third-order products
.options reltol=1e-4

.control
save v(mix) v(rf_pin)
tran 5p {stop:g} 0 10p
linearize v(mix) v(rf_pin)
set wr_singlescale
set wr_vecnames
wrdata twotone.txt v(mix) v(rf_pin)
.endc
.end
"""


def main():
    root, work = signoff_folders("iip3")
    code = calibrate(root, work, "iip3")["code"]
    deck = DECK.format(preamble=preamble(root), held=held(root, code, "iip3"),
                       tone=f"{TONE_VOLTS:.6g}", stop=WINDOW[1])
    simulate(work, "twotone", deck, "iip3")

    print(f"code = {code}")
    run_tool(root, work, "iip3", "iip3.py", "twotone.txt", "--pin-dbm", str(TONE_DBM),
             "--start", f"{WINDOW[0]:g}", "--stop", f"{WINDOW[1]:g}")
    report_cpu()


if __name__ == "__main__":
    main()
