"""Shared steps of the command benches: the deck preamble, the held code, ngspice runs, the
calibration, the S-parameter run and tools."""
import os
import re
import subprocess
import sys
import tempfile
import threading

# the kit's models expect HSPICE compatibility in every included file, as signoff's own decks run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

SIGNOFF_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

# the IP's supply pins in the held-code deck, and where the package bench moves them
IP_ON_BOARD = "\nxdut vdd 0 "
IP_BEHIND_PACKAGE = "\nxdut ip_vdd ip_vss "

REPLICA = "@m.xdut.xsense.xm1a.msky130_fd_pr__nfet_01v8"

# the core's devices in its schematic, by gate net
SCHEMATIC_DEVICES = {
    "RFIN": "@m.xdut.xcore.xgain.xm1.msky130_fd_pr__nfet_01v8",
    "VSINK": "@m.xdut.xcore.xbuffer.xms.msky130_fd_pr__nfet_01v8",
}


# M1's distributed gate resistance on the core's schematic, Rsh Wf / (12 L nf) with both gate ends
# contacted, entered 1.3 times because its noise counts that much more inside the feedback loop
POLY_SHEET = 48.2
GATE_NOISE_WEIGHT = 1.3

# board source with an AC drive and the mixer load, both noiseless so that .noise reads the IP alone
NOISELESS_PORTS = """* noiseless source and mixer load, so that the noise is the IP's own
vrf rf_src 0 dc 0 ac 1
xinput rf_src rf_pin board_input noisy=0
xload rfout mix mixer_load noisy=0
"""

# ngspice children's CPU time, summed over the runs of simulate
cpu_seconds = [0.0]
cpu_lock = threading.Lock()


def signoff_folders(bench, config="signoff/almada_lna.toml"):
    """Returns the project root and the run folder, or stops when signoff did not start the bench."""
    missing = [name for name in SIGNOFF_VARIABLES if name not in os.environ]
    if missing:
        sys.exit(f"{bench}: this bench runs under signoff, which sets {', '.join(missing)}. "
                 f"Run it as: signoff sim {config} {bench} --corner tt")
    return os.getcwd(), os.environ["SIGNOFF_DIR"]


def simulate(work, name, text, bench):
    """Writes NAME.sp, runs it and returns the 'result KEY VALUE' lines as a dictionary."""
    deck = os.path.join(work, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    # Written under another name and moved into place, because the model bench starts two runs at
    # once in one folder, and a run starting while the other rewrote the file could read it empty.
    spiceinit = os.path.join(work, ".spiceinit")
    with open(f"{spiceinit}.{threading.get_ident()}", "w") as handle:
        handle.write(SPICEINIT)
    os.replace(handle.name, spiceinit)
    environment = dict(os.environ, SPICE_USERINIT_DIR=work)

    # The CPU time is read from the run's own exit status, because a bench can run two ngspice
    # runs at once, and the children's total of the process would then mix them.
    with tempfile.TemporaryFile(mode="w+") as out, tempfile.TemporaryFile(mode="w+") as err:
        child = subprocess.Popen(["ngspice", "-b", deck], cwd=work, env=environment,
                                 stdin=subprocess.DEVNULL, stdout=out, stderr=err, text=True)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        stdout, stderr = out.read(), err.read()
    cpu = usage.ru_utime + usage.ru_stime
    with cpu_lock:
        cpu_seconds[0] += cpu
    output = stdout + stderr + f"\nngspice CPU time {cpu:.1f} s\n"
    with open(os.path.join(work, name + ".log"), "w") as handle:
        handle.write(output)
    if child.returncode != 0 or re.search(r"^\s*Error|fatal", output, re.M | re.I):
        sys.exit(f"{bench}: ngspice failed in {name}, see {name}.log")
    results = {}
    for key, value in re.findall(r"^result (\w+) (\S+)$", stdout, re.M):
        try:
            results[key] = float(value)
        except ValueError:
            sys.exit(f"{bench}: {name} gave no number for {key}: {value!r}")
    return results


def report_cpu():
    """Prints the CPU seconds of the bench's ngspice runs, for the CI log."""
    print(f"cpu_s = {cpu_seconds[0]:.1f}")


def preamble(root):
    """The kit header, the listed cells with the extracted core, the wrapper above them, the board,
    and the path from the board's rf_pin to the IP's RFIN. KLU is the solver of every analysis
    but .noise, which must switch to the default solver for itself."""
    return f"""
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include {root}/spice/lna_analog.spice
.include {root}/benches/board.spice
{input_path(root)}
.options klu
"""


def schematic_element(root, cell, instance, bench):
    """The model and the w, l and nf of an instance in spice/CELL.spice, and its nodes."""
    with open(os.path.join(root, "spice", cell + ".spice")) as handle:
        for line in handle:
            fields = line.split("$")[0].split()
            if fields and fields[0] == instance:
                model = [field for field in fields if field.startswith("sky130_fd_pr__")]
                size = " ".join(field for field in fields if field.split("=")[0] in ("w", "l", "nf"))
                if len(model) != 1:
                    sys.exit(f"{bench}: {instance} in spice/{cell}.spice names no single kit device")
                return model[0], size, fields[1:fields.index(model[0])]
    sys.exit(f"{bench}: spice/{cell}.spice has no {instance}")


def gate_estimate(root, bench):
    """M1's distributed gate resistance in ohms, from its line in spice/lna_gain.spice."""
    _, size, _ = schematic_element(root, "lna_gain", "XM1", bench)
    values = dict(field.split("=") for field in size.split())
    if sorted(values) != ["l", "nf", "w"]:
        sys.exit(f"{bench}: XM1 in spice/lna_gain.spice gives no w, l and nf")
    width, length, fingers = (float(values[key]) for key in ("w", "l", "nf"))
    return GATE_NOISE_WEIGHT * POLY_SHEET * (width / fingers) / (12 * length * fingers)


def input_path(root):
    """The board's rf_pin joined to the IP's RFIN: through M1's gate-resistance estimate on the
    core's schematic, and directly on its extraction, which holds the gate poly and the wiring."""
    if core_is_schematic():
        return ("* estimate of M1's distributed gate resistance, which the core's schematic lacks\n"
                f"rgate rf_pin rfin {gate_estimate(root, 'gate estimate'):.4f}")
    return "* the extracted core holds M1's gate poly and its RFIN wiring\nvpin rf_pin rfin 0"


def held(root, code, bench, package=False):
    """The held code, the board supply and the IP. With the package the IP's VDD and VSS are ip_vdd
    and ip_vss behind it, and the board's supply and ground stay vdd and 0."""
    lines = f".param code={code}\n"
    if not package:
        return lines + f".include {root}/benches/held.spice\n"
    with open(os.path.join(root, "benches", "held.spice")) as handle:
        text = handle.read()
    if text.count(IP_ON_BOARD) != 1:
        sys.exit(f"{bench}: benches/held.spice does not place the IP once as "
                 f"'{IP_ON_BOARD.strip()}'")
    text = text.replace(IP_ON_BOARD, IP_BEHIND_PACKAGE)
    return lines + text + "\n* the integrator's package\nxpackage vdd 0 ip_vdd ip_vss package\n"


def core_body():
    """The lines of lna_core in the netlist that signoff gives the bench."""
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        text = handle.read()
    body = re.search(r"^\.subckt lna_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if body is None:
        sys.exit("no lna_core in " + os.environ["SIGNOFF_NETLIST"])
    return body.group(0).splitlines()


def extracted_devices(gate):
    """Probes of the extracted core's nfets whose gate is the net gate. The extraction is flat,
    with one device for each finger, so each finger on that gate is listed. The schematic has none."""
    probes = []
    for line in core_body():
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and fields[5].startswith("sky130_fd_pr__nfet"):
            if fields[2].split("__")[0].upper() == gate:
                probes.append(f"@m.xdut.xcore.{fields[0].lower()}.m{fields[5]}")
    return probes


def core_is_schematic():
    """True when the netlist holds the core's schematic, which places lna_gain, and False on its
    flat extraction, which must then show M1's fingers."""
    schematic = any(line.split()[-1].lower() == "lna_gain" for line in core_body()
                    if line.split() and line[0] in "xX")
    if not schematic and not extracted_devices("RFIN"):
        sys.exit("lna_core in " + os.environ["SIGNOFF_NETLIST"] + " is neither its schematic, "
                 "which places lna_gain, nor an extraction with M1's fingers on RFIN")
    return schematic


def core_devices(gate):
    """Probes of the core's nfets whose gate is the net gate, each finger of the extraction or
    the one device of the schematic."""
    return extracted_devices(gate) or [SCHEMATIC_DEVICES[gate]]


def current_sum(name, probes):
    """Control lines that add the drain currents of the probes into the vector name."""
    lines = [f"let {name} = {probes[0]}[id]"]
    lines += [f"let {name} = {name} + {probe}[id]" for probe in probes[1:]]
    return "\n".join(lines)


def at_temperature(deck, temperature):
    """Sets the deck's temperature in its control section, or leaves it at the corner's."""
    if temperature is None:
        return deck
    return deck.replace("\n.control\n", f"\n.control\noption temp={temperature:g}\n", 1)


def need(results, bench, *keys):
    """Returns the named results in order, failing when any was not measured."""
    missing = [key for key in keys if key not in results]
    if missing:
        sys.exit(f"{bench}: not measured: " + ", ".join(missing))
    return [results[key] for key in keys]


CALIBRATION = """almada_lna calibration transient
{preamble}
.include {root}/benches/calibration.spice
.model cal_model d_cosim simulation="{root}/build/lna_cal_cosim.so"

* board source without a tone, and the mixer input
vrf rf_src 0 0
xinput rf_src rf_pin board_input
xload rfout mix mixer_load

.control
save v(vdd) v(cal_done_pin) v(sense_en_pin) v(step_pin) v(code0_pin) v(code1_pin) v(code2_pin) v(code3_pin) v(code4_pin) {replica}[id]
{m1_saves}
tran 200p 2.0u 0 2n
{m1_sum}
meas tran t_done when v(cal_done_pin)=0.9 rise=1
meas tran supply find v(vdd) at=1.99u
let code_now = (16*v(code4_pin) + 8*v(code3_pin) + 4*v(code2_pin) + 2*v(code1_pin) + v(code0_pin))/supply
meas tran code find code_now at=1.99u
meas tran trial_1 find code_now when v(step_pin)=0.9 rise=1
meas tran trial_2 find code_now when v(step_pin)=0.9 rise=2
meas tran trial_3 find code_now when v(step_pin)=0.9 rise=3
meas tran trial_4 find code_now when v(step_pin)=0.9 rise=4
meas tran trial_5 find code_now when v(step_pin)=0.9 rise=5
meas tran m1_held find m1_id at=1.99u
meas tran replica_cal find {replica}[id] when v(sense_en_pin)=0.9 fall=1 td=-10n
echo "result code $&code"
echo "result trial_1 $&trial_1"
echo "result trial_2 $&trial_2"
echo "result trial_3 $&trial_3"
echo "result trial_4 $&trial_4"
echo "result trial_5 $&trial_5"
echo "result m1_tran $&m1_held"
echo "result replica_cal $&replica_cal"
echo "result t_done $&t_done"
.endc
.end
"""


def calibrate(root, work, bench, temperature=None):
    """Runs the start-up calibration and returns the held code, the highest trial code,
    M1's held current and a replica's current at the end of the search."""
    m1 = core_devices("RFIN")
    deck = CALIBRATION.format(preamble=preamble(root), root=root, replica=REPLICA,
                              m1_saves="\n".join(f"save {probe}[id]" for probe in m1),
                              m1_sum=current_sum("m1_id", m1))
    results = simulate(work, "calibration", at_temperature(deck, temperature), bench)
    code, m1_tran, replica_cal, _ = need(results, bench, "code", "m1_tran", "replica_cal", "t_done")
    trials = need(results, bench, *[f"trial_{bit}" for bit in range(1, 6)])
    return dict(code=round(code), highest_trial=round(max(trials)), m1_tran=m1_tran,
                replica_cal=replica_cal)


SPARAMETERS = """almada_lna {bench} bench, S-parameters at the held code
{preamble}
{held}
* ports behind DC blocks, since ngspice's ports are DC-coupled 50 ohm sources
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cport1 port1 rf_pin 10n
vport2 port2 {output_ground} dc 0 ac 0 portnum 2 z0 50
cport2 port2 rfout 10n

.control
sp dec 40 10meg 25g
set wr_singlescale
set wr_vecnames
wrdata sparams.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
"""

# .noise over the band, written for tools/noise_figure.py. KLU does not support .noise, so the
# default solver serves it alone.
NOISE = """option sparse
noise {output} vrf lin 9 2.40g 2.48g
option klu
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt inoise_spectrum"""


def write_sparameters(root, work, bench, code, package=False, temperature=None):
    """Runs .sp at the held code into sparams.txt. Behind the package the output port returns to
    the IP's VSS, as the mixer on the integrator's die does."""
    deck = SPARAMETERS.format(bench=bench, preamble=preamble(root),
                              held=held(root, code, bench, package),
                              output_ground="ip_vss" if package else "0")
    simulate(work, "sparams", at_temperature(deck, temperature), bench)


def run_tool(root, work, bench, script, *args):
    """Runs a script of tools/ in the run folder and passes on the figures it prints."""
    run = subprocess.run([sys.executable, os.path.join(root, "tools", script), *args],
                         cwd=work, capture_output=True, text=True)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        sys.exit(f"{bench}: {script} failed")
    sys.stdout.write(run.stdout)
