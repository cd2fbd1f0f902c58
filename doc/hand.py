#!/usr/bin/env python3
"""Predicts the gain and input match at 2.44 GHz from the Y-matrix of the thesis' section 4.3
with the small-signal parameters of M1, the follower, the buffer and the loads at the held code,
and sets them against the simulated values. It needs the core's schematic (--schematic)."""
import math
import os
import sys

import numpy as np

# The datasheet's scripts live in doc/, so the benches' shared module is found by its path.
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "benches"))
from ngspice_run import (calibrate, gate_estimate, held, need, preamble, report_cpu,  # noqa: E402
                         schematic_element, signoff_folders, simulate)

FREQUENCY = 2.44e9
OMEGA = 2 * math.pi * FREQUENCY
SOURCE = 50.0
BLOCK = 15e-12
MIXER = (1e3, 70e-15)

# the core's devices: their block's instance in lna_core, the block's cell and the instance there
DEVICES = {
    "m1": ("xgain", "lna_gain", "XM1"),
    "m4": ("xgain", "lna_gain", "XM4"),
    "m2": ("xfeedback", "lna_fb", "XM2"),
    "m3": ("xfeedback", "lna_fb", "XM3"),
    "mp": ("xgain", "lna_gain", "XMP"),
    "mb": ("xbuffer", "lna_buf", "XMB"),
    "ms": ("xbuffer", "lna_buf", "XMS"),
}

# resistors measured at 1 V and capacitors at the frequency, by cell and instance
RESISTORS = {
    "load_strip": ("lna_gain", "XRL1"),
    "feedback_strip": ("lna_fb", "XRFB"),
    "feedback_bias": ("lna_fb", "XRB"),
    "buffer_bias": ("lna_buf", "XRBB"),
}
CAPACITORS = {
    "feedback_coupling": ("lna_fb", "XCC"),
    "buffer_coupling": ("lna_buf", "XCB"),
}

OPERATING_POINT = """almada_lna hand prediction, operating point and simulated gain at the held code
{preamble}
{held}
vrf rf_src 0 dc 0 ac 1
xinput rf_src rf_pin board_input
xload rfout mix mixer_load

.control
op
{probes}
ac lin 1 {frequency:g} {frequency:g}
let gain = abs(v(mix)/v(rf_pin))
let stage = abs(v(xdut.xcore.out)/v(rfin))
let buffer = abs(v(mix)/v(xdut.xcore.out))
echo "result stage $&stage"
echo "result buffer $&buffer"
let pin_real = real(v(rf_pin))
let pin_imag = imag(v(rf_pin))
echo "result gain $&gain"
echo "result pin_real $&pin_real"
echo "result pin_imag $&pin_imag"
.endc
.end
"""

# each device alone at its operating point, gate driven with the drain held, which gives gm,
# Cdg and Cgg, then the drain driven with the gate held, which gives gds, Cdd and Cgd, then
# the body driven, which gives gmb. In saturation the transcapacitance Cdg is well above Cgd,
# so the two are kept apart.
DEVICE = """x{name}g d{name}g g{name}g 0 b{name} {model} {size}
vd{name}g d{name}g 0 {vds:.6f}
vg{name}g g{name}g 0 dc {vgs:.6f} ac 1
x{name}d d{name}d g{name}d 0 b{name} {model} {size}
vd{name}d d{name}d 0 dc {vds:.6f} ac 1
vg{name}d g{name}d 0 {vgs:.6f}
vb{name} b{name} 0 {vbs:.6f}
x{name}b d{name}b g{name}b 0 b{name}b {model} {size}
vd{name}b d{name}b 0 {vds:.6f}
vg{name}b g{name}b 0 {vgs:.6f}
vb{name}b b{name}b 0 dc {vbs:.6f} ac 1
"""

DEVICE_RESULTS = """let {name}_gm = real(-i(vd{name}g))
let {name}_cdg = imag(i(vd{name}g))/(2*pi*{frequency:g})
let {name}_cgd = imag(i(vg{name}d))/(2*pi*{frequency:g})
let {name}_cgg = -imag(i(vg{name}g))/(2*pi*{frequency:g})
let {name}_gds = real(-i(vd{name}d))
let {name}_cdd = -imag(i(vd{name}d))/(2*pi*{frequency:g})
let {name}_gmb = real(-i(vd{name}b))
echo "result {name}_gm $&{name}_gm"
echo "result {name}_cdg $&{name}_cdg"
echo "result {name}_cgd $&{name}_cgd"
echo "result {name}_cgg $&{name}_cgg"
echo "result {name}_gds $&{name}_gds"
echo "result {name}_cdd $&{name}_cdd"
echo "result {name}_gmb $&{name}_gmb"
"""

RESISTOR = """x{name} r{name} 0 0 {model} {size}
v{name} r{name} 0 1
"""
RESISTOR_RESULT = """let {name} = -1/i(v{name})
echo "result {name} $&{name}"
"""
CAPACITOR = """x{name} c{name} 0 {model} {size}
v{name} c{name} 0 dc 0 ac 1
"""
CAPACITOR_RESULT = """let {name} = -imag(i(v{name}))/(2*pi*{frequency:g})
echo "result {name} $&{name}"
"""

SMALL_SIGNAL = """almada_lna hand prediction, devices, resistors and capacitors alone
.include {header}
{devices}
{passives}
.control
op
{resistors}
ac lin 1 {frequency:g} {frequency:g}
{capacitors}
{results}
.endc
.end
"""


def load_strips(root):
    """How many strips of XRL1's kind lie in parallel from VDD to OUT in lna_gain."""
    model, size, nodes = schematic_element(root, "lna_gain", "XRL1", "hand")
    count = 0
    with open(os.path.join(root, "spice", "lna_gain.spice")) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if fields and fields[0].startswith("XRL"):
                if schematic_element(root, "lna_gain", fields[0], "hand") != (model, size, nodes):
                    sys.exit(f"hand: {fields[0]} in spice/lna_gain.spice differs from XRL1")
                count += 1
    return count


def reduce(matrix, kept):
    """The admittance matrix seen at the kept nodes, the others eliminated."""
    inner = [index for index in range(len(matrix)) if index not in kept]
    outer = np.ix_(kept, kept)
    if not inner:
        return matrix[outer]
    return (matrix[outer] - matrix[np.ix_(kept, inner)]
            @ np.linalg.solve(matrix[np.ix_(inner, inner)], matrix[np.ix_(inner, kept)]))


def admittances(names):
    """An empty nodal matrix over the names and a helper that adds a two-terminal branch,
    None being the ground."""
    nodes = {name: index for index, name in enumerate(names)}
    y = np.zeros((len(names), len(names)), dtype=complex)

    def branch(a, b, admittance):
        for m, n, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if m is not None and n is not None:
                y[nodes[m], nodes[n]] += sign * admittance

    def source(into, control, transconductance):
        """A current transconductance * v(control) leaving the node into."""
        y[nodes[into], nodes[control]] += transconductance

    return y, branch, source


def amplifier_block(p, s):
    """Y-parameters of the amplifying block between RFIN (1) and the stage output (2). Beside
    M1 and RT of equation 4.3 it holds M1's drain node with M1's and the bleed's output
    conductance and the cascode's source admittance, which 4.2 takes as ideal. M1's y21 takes
    the transcapacitance Cdg in place of Cgd."""
    y, branch, source = admittances(["in", "out", "drain"])
    branch("in", None, s * (p["m1_cgg"] - p["m1_cgd"]))
    branch("in", "drain", s * p["m1_cgd"])
    source("drain", "in", p["m1_gm"] - s * (p["m1_cdg"] - p["m1_cgd"]))
    branch("drain", None, p["m1_gds"] + p["mp_gds"] + s * (p["m1_cdd"] - p["m1_cgd"] + p["mp_cdd"]))
    # cascode, gate and body at AC ground
    cascode = p["m4_gm"] + p["m4_gmb"]
    branch("drain", None, cascode + s * (p["m4_cgg"] - p["m4_cgd"]))
    source("out", "drain", -cascode)
    branch("drain", "out", p["m4_gds"])
    branch("out", None, 1 / p["rl"])
    return reduce(y, [0, 1])


def feedback_block(p, s):
    """Y-parameters of the feedback block between RFIN (1) and the stage output (2). Beside the
    follower and RFB of equation 4.4 it holds CC and RB at the follower gate and M2's and the
    tail's output conductance and the tail's drain at its source, which 4.4 leaves out."""
    y, branch, source = admittances(["in", "out", "gate", "source"])
    cgs2 = p["m2_cgg"] - p["m2_cgd"]
    branch("out", "gate", s * p["cc"])
    branch("gate", None, 1 / p["rb"] + s * p["m2_cgd"])
    branch("gate", "source", s * cgs2)
    branch("source", None, p["m2_gds"] + p["m3_gds"] + s * p["m3_cdd"])
    branch("source", "in", 1 / p["rfb"])
    # M2's drain current into the source node, gm2 (vg - vs)
    source("source", "source", p["m2_gm"])
    source("source", "gate", -p["m2_gm"])
    return reduce(y, [0, 1])


def buffer(p, s):
    """The buffer's gain from the stage output to the mixer input and its input admittance,
    with CB, RBB, the sink's output and the mixer's 1 kohm and 70 fF."""
    cgs = p["mb_cgg"] - p["mb_cgd"]
    load = 1 / MIXER[0] + s * MIXER[1] + p["ms_gds"] + s * p["ms_cdd"] + p["mb_gds"]
    # nodes gate and rfout, driven by 1 V on the stage output through CB
    y = np.array([[s * p["cb"] + 1 / p["rbb"] + s * p["mb_cgd"] + s * cgs, -s * cgs],
                  [-s * cgs - p["mb_gm"], s * cgs + p["mb_gm"] + load]], dtype=complex)
    gate, rfout = np.linalg.solve(y, np.array([s * p["cb"], 0], dtype=complex))
    return rfout, (1 - gate) * s * p["cb"]


def predict(p, rg):
    """Gain from the pin to the mixer input and the pin's impedance, from the Y-matrix of
    equations 4.3 to 4.5 of the thesis, gain and input impedance as in its equations 2.28 and
    2.29, with the cascode's drain and the buffer as the output load and the gate resistance
    in series with the input."""
    s = 1j * OMEGA
    total = amplifier_block(p, s) + feedback_block(p, s)
    follower, buffer_in = buffer(p, s)
    yl = s * p["m4_cdd"] + buffer_in
    stage = -total[1, 0] / (total[1, 1] + yl)
    zin = 1 / (total[0, 0] - total[0, 1] * total[1, 0] / (total[1, 1] + yl))
    zpin = rg + zin
    return stage, follower, zin / zpin, zpin


def main():
    root, work = signoff_folders("hand", "benches/datasheet.toml")
    code = calibrate(root, work, "hand")["code"]

    elements = {name: schematic_element(root, cell, instance, "hand")
                for name, (_, cell, instance) in DEVICES.items()}
    probes = []
    for name, (place, _, instance) in DEVICES.items():
        device = f"@m.xdut.xcore.{place}.{instance.lower()}.m{elements[name][0]}"
        for quantity in ("vgs", "vds", "vbs", "id"):
            probes.append(f'echo "result {name}_{quantity} $&{device}[{quantity}]"')
    probes.append('let out_drop = v(vdd) - v(xdut.xcore.out)')
    probes.append('echo "result out_drop $&out_drop"')
    deck = OPERATING_POINT.format(preamble=preamble(root), held=held(root, code, "hand"),
                                  probes="\n".join(probes), frequency=FREQUENCY)
    point = simulate(work, "operating_point", deck, "hand")
    sim_gain, sim_stage, sim_buffer, pin_real, pin_imag, out_drop, m4_id = need(
        point, "hand", "gain", "stage", "buffer", "pin_real", "pin_imag", "out_drop", "m4_id")

    # ngspice gives a pfet's terminal voltages with the signs of an nfet
    devices = ""
    for name, (model, size, _) in elements.items():
        sign = -1 if "__pfet" in model else 1
        devices += DEVICE.format(name=name, model=model, size=size, vgs=sign * point[f"{name}_vgs"],
                                 vds=sign * point[f"{name}_vds"], vbs=sign * point[f"{name}_vbs"])
    passives = ""
    for template, table in ((RESISTOR, RESISTORS), (CAPACITOR, CAPACITORS)):
        for name, (cell, instance) in table.items():
            model, size, _ = schematic_element(root, cell, instance, "hand")
            passives += template.format(name=name, model=model, size=size)
    deck = SMALL_SIGNAL.format(
        header=os.environ["SIGNOFF_HEADER"], devices=devices, passives=passives,
        resistors="".join(RESISTOR_RESULT.format(name=name) for name in RESISTORS),
        capacitors="".join(CAPACITOR_RESULT.format(name=name, frequency=FREQUENCY)
                           for name in CAPACITORS),
        results="".join(DEVICE_RESULTS.format(name=name, frequency=FREQUENCY) for name in DEVICES),
        frequency=FREQUENCY)
    small = simulate(work, "small_signal", deck, "hand")
    keys = [f"{name}_{quantity}" for name in DEVICES
            for quantity in ("gm", "cdg", "cgd", "cgg", "gds", "cdd", "gmb")]
    parameters = dict(zip(keys, need(small, "hand", *keys)))
    load_strip, rfb, rb, rbb, cc, cb = need(small, "hand", *RESISTORS, *CAPACITORS)
    parameters.update(rl=load_strip / load_strips(root), rfb=rfb, rb=rb, rbb=rbb, cc=cc, cb=cb)

    stage, follower, divider, zpin = predict(parameters, gate_estimate(root, "hand"))
    gain = stage * follower * divider
    # the pin's impedance from its voltage behind the 1 V source, 50 ohm and the board's block
    pin = complex(pin_real, pin_imag)
    sim_zpin = pin * (SOURCE + 1 / (1j * OMEGA * BLOCK)) / (1 - pin)

    def s11_db(z):
        return 20 * math.log10(abs((z - SOURCE) / (z + SOURCE)))

    print(f"code = {code}")
    print(f"gm1_ms = {parameters['m1_gm'] * 1e3:.2f}")
    print(f"cgs1_ff = {(parameters['m1_cgg'] - parameters['m1_cgd']) * 1e15:.1f}")
    print(f"cgd1_ff = {parameters['m1_cgd'] * 1e15:.1f}")
    print(f"cdg1_ff = {parameters['m1_cdg'] * 1e15:.1f}")
    print(f"cl_ff = {parameters['m4_cdd'] * 1e15:.1f}")
    print(f"gm2_ms = {parameters['m2_gm'] * 1e3:.2f}")
    print(f"gmb_ms = {parameters['mb_gm'] * 1e3:.2f}")
    print(f"rl_ohm = {parameters['rl']:.2f}")
    print(f"rl_from_drop_ohm = {out_drop / m4_id:.2f}")
    print(f"rfb_ohm = {parameters['rfb']:.1f}")
    print(f"rb_ohm = {parameters['rb']:.0f}")
    print(f"cc_ff = {parameters['cc'] * 1e15:.0f}")
    print(f"stage_gain_db = {20 * math.log10(parameters['m1_gm'] * parameters['rl']):.2f}")
    print(f"hand_stage_db = {20 * math.log10(abs(stage)):.2f}")
    print(f"sim_stage_db = {20 * math.log10(sim_stage):.2f}")
    print(f"hand_buffer_db = {20 * math.log10(abs(follower)):.2f}")
    print(f"sim_buffer_db = {20 * math.log10(sim_buffer):.2f}")
    print(f"hand_gain_db = {20 * math.log10(abs(gain)):.2f}")
    print(f"sim_gain_db = {20 * math.log10(sim_gain):.2f}")
    print(f"hand_zin_real_ohm = {zpin.real:.1f}")
    print(f"hand_zin_imag_ohm = {zpin.imag:.1f}")
    print(f"sim_zin_real_ohm = {sim_zpin.real:.1f}")
    print(f"sim_zin_imag_ohm = {sim_zpin.imag:.1f}")
    print(f"hand_s11_db = {s11_db(zpin):.2f}")
    print(f"sim_s11_db = {s11_db(sim_zpin):.2f}")
    report_cpu()


if __name__ == "__main__":
    main()
