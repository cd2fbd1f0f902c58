#!/usr/bin/env python3
"""Gain and M1's current of the drawn core alone, biased through lna_dac at the code held at the corner."""
import os
import sys

from ngspice_run import (core_devices, core_is_schematic, current_sum, input_path, need, report_cpu,
                         signoff_folders, simulate)

# The core and the DAC sit in one instance named as in the IP, xdut with xcore and xdac inside, so
# that the probes of M1's fingers from ngspice_run read the same here as in the rf bench.
DECK = """almada_lna core bench, the core biased through the DAC at the held code
.include {header}
.include {netlist}
.include {root}/spice/lna_dac.spice
.include {root}/benches/board.spice

* the core and the DAC as lna_analog wires them, the cascode gate on VG2B
.subckt core_on_dac vdd vss rfin rfout iref en enb c0 c1 c2 c3 c4
xcore vdd vss rfin rfout vg2b vg2b vbp vtail vsink vbb lna_core
xdac vdd vss iref en enb c0 c1 c2 c3 c4 vg2b vbp vtail vsink vbb vstrp vstrn ibc rfin rfout lna_dac
.ends core_on_dac

* supply and the 20 uA reference
vdd vdd 0 {vdd}
iref vdd iref 20u

* enable and code at the rails, as the standard-cell buffers drive them
ven en 0 {vdd}
venb enb 0 0
{code_sources}

xdut vdd 0 rfin rfout iref en enb c0 c1 c2 c3 c4 core_on_dac

* board source and mixer input
vrf rf_src 0 dc 0 ac 1
xinput rf_src rf_pin board_input
xload rfout mix mixer_load
{input_path}

.options klu

.control
op
{m1_sum}
echo "result m1 $&m1_op"
ac lin 1 2.44g 2.44g
let gain = db(v(mix)/v(rf_pin))
echo "result gain $&gain"
.endc
.end
"""

CODE_BITS = 5


def reference(name, bench):
    """A number from the corner's params, which signoff passes as SIGNOFF_<NAME>."""
    variable = "SIGNOFF_" + name.upper()
    if variable not in os.environ:
        sys.exit(f"{bench}: the corner gives no {name} (no {variable}); each corner of "
                 f"signoff/lna_core.toml must hold the rf bench's code and m1_ma in its params")
    try:
        return float(os.environ[variable])
    except ValueError:
        sys.exit(f"{bench}: {variable} is not a number: {os.environ[variable]!r}")


def main():
    root, work = signoff_folders("core", "signoff/lna_core.toml")
    vdd = float(os.environ["SIGNOFF_VDD"])
    code = reference("code", "core")
    m1_reference = reference("m1_ma", "core")
    if code != round(code) or not 0 <= code < 2 ** CODE_BITS:
        sys.exit(f"core: code {code:g} is not a code of the {CODE_BITS}-bit DAC")
    if m1_reference <= 0:
        sys.exit(f"core: the reference M1 current {m1_reference:g} mA is not positive")
    code = round(code)

    # M1's fingers of the flat extraction, or its one device on the schematic
    core_is_schematic()
    m1 = core_devices("RFIN")

    code_sources = "\n".join(f"vc{bit} c{bit} 0 {vdd * ((code >> bit) & 1):g}"
                             for bit in range(CODE_BITS))
    deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                       root=root, vdd=f"{vdd:g}", code_sources=code_sources,
                       input_path=input_path(root), m1_sum=current_sum("m1_op", m1))
    results = simulate(work, "core", deck, "core")
    m1_op, gain = need(results, "core", "m1", "gain")

    m1_ma = m1_op * 1e3
    print(f"code = {code}")
    print(f"m1_fingers = {len(m1)}")
    print(f"gain_db = {gain:.3f}")
    print(f"m1_ma = {m1_ma:.4f}")
    print(f"m1_rf_ma = {m1_reference:.4f}")
    # rounded before printing, so that a match never prints as -0.000
    error = round(100 * (m1_ma - m1_reference) / m1_reference, 3) + 0.0
    print(f"m1_error_pct = {error:.3f}")
    report_cpu()


if __name__ == "__main__":
    main()
