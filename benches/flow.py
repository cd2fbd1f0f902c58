#!/usr/bin/env python3
"""Runs lna_cal through the stock OpenROAD flow on sky130hd and times the routed block.

Each corner is timed in its own OpenROAD session with the flow's extraction, propagated
clocks and a 5% derate. The flow's output stays in the bench's run folder.
"""
import os
import re
import shutil
import subprocess
import sys
import time

BENCH = "flow"
DESIGN = "lna_cal"
PLATFORM = "sky130hd"
THREADS = 2
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
NUMBER = r"(-?\d+\.\d+)"


def fail(message):
    sys.exit(f"{BENCH}: {message}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def tool(name):
    path = shutil.which(name)
    if path is None:
        fail(f"{name} is not on PATH")
    return path


def existing(path):
    if not os.path.isfile(path):
        fail(f"missing {path}")
    return path


def run_flow(root, work, flow_home, log):
    # a sub-make of make flow must not inherit its job server or flags
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = [
        tool("make"), "-C", flow_home,
        f"DESIGN_CONFIG={os.path.join(root, 'flow', DESIGN, 'config.mk')}",
        f"WORK_HOME={work}",
        f"FLOW_HOME={flow_home}",
        f"NUM_CORES={THREADS}",
        f"OPENROAD_EXE={tool('openroad')}",
        f"YOSYS_EXE={tool('yosys')}",
        f"KLAYOUT_CMD={tool('klayout')}",
        "finish",
    ]
    with open(log, "w") as handle:
        run = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env)
    if run.returncode != 0:
        fail(f"the flow stopped with exit code {run.returncode}, see {log}")


def route_violations(logs):
    # the detailed router prints a count after every pass; the last one is final
    text = open(existing(os.path.join(logs, "5_2_route.log"))).read()
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        fail("the detailed router's log gives no violation count")
    if "[INFO DRT-0198] Complete detail routing." not in text:
        fail("the detailed router did not complete")
    return int(counts[-1])


def time_corner(root, work, results, corner, lib):
    log = os.path.join(work, f"sta_{corner}.log")
    env = dict(os.environ,
               FLOW_LIBERTY=existing(lib),
               FLOW_ODB=existing(os.path.join(results, "6_final.odb")),
               FLOW_SDC=existing(os.path.join(root, "flow", DESIGN, f"{DESIGN}.sdc")),
               FLOW_SPEF=existing(os.path.join(results, "6_final.spef")))
    script = existing(os.path.join(root, "flow", DESIGN, "sta.tcl"))
    with open(log, "w") as handle:
        run = subprocess.run([tool("openroad"), "-no_init", "-exit", "-threads", str(THREADS), script],
                             stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=work)
    text = open(log).read()
    if run.returncode != 0 or re.search(r"^(\[ERROR|Error:)", text, re.MULTILINE):
        fail(f"timing at the {corner} corner failed, see {log}")

    unannotated = re.search(r"^unannotated_loaded_drivers = (\d+)$", text, re.MULTILINE)
    if unannotated is None:
        fail(f"no parasitic annotation count in {log}")
    if int(unannotated.group(1)) != 0:
        fail(f"{unannotated.group(1)} loaded drivers lack parasitics at the {corner} corner, see {log}")

    setup_check = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if setup_check is None:
        fail(f"no check_setup section in {log}")
    if setup_check.group(1).strip():
        fail(f"check_setup found unconstrained or unclocked paths at the {corner} corner, see {log}")

    slacks = {}
    for kind, name in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {kind} {NUMBER}$", text, re.MULTILINE)
        if len(found) != 1:
            fail(f"no {kind} worst slack in {log}")
        slacks[name] = float(found[0])
    return slacks


def main():
    if "SIGNOFF_DIR" not in os.environ:
        fail("this bench runs under signoff, which sets SIGNOFF_DIR. "
             "Run it as: signoff sim signoff/almada_lna.toml flow --corner tt")
    root = os.getcwd()
    work = os.path.abspath(os.path.join(environment("SIGNOFF_DIR"), "orfs"))
    flow_home = os.path.abspath(environment("FLOW_HOME"))
    library = os.path.join(environment("PDK_ROOT"), LIBRARY)

    # a fresh run, since make would keep the results of an earlier one
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    start = time.monotonic()
    run_flow(root, work, flow_home, os.path.join(work, "flow.log"))
    seconds = time.monotonic() - start

    results = os.path.join(work, "results", PLATFORM, DESIGN, "base")
    logs = os.path.join(work, "logs", PLATFORM, DESIGN, "base")
    violations = route_violations(logs)

    slacks = {corner: time_corner(root, work, results, corner, os.path.join(library, lib))
              for corner, lib in CORNERS.items()}

    for corner, corner_slacks in slacks.items():
        print(f"{corner}_setup_slack_ns = {corner_slacks['setup']:.3f}")
        print(f"{corner}_hold_slack_ns = {corner_slacks['hold']:.3f}")
    print(f"setup_slack_ns = {min(s['setup'] for s in slacks.values()):.3f}")
    print(f"hold_slack_ns = {min(s['hold'] for s in slacks.values()):.3f}")
    print(f"route_violations = {violations}")
    sys.stderr.write(f"{BENCH}: the flow ran in {seconds:.0f} s of wall time\n")


if __name__ == "__main__":
    main()
