"""Shared steps of the command benches: the deck preamble, ngspice runs, results and tools."""
import os
import re
import subprocess
import sys

# the kit's models expect HSPICE compatibility in every included file, as signoff's own decks run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def simulate(work, name, text, bench):
    """Writes NAME.sp, runs it and returns the 'result KEY VALUE' lines as a dictionary."""
    deck = os.path.join(work, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    environment = dict(os.environ, SPICE_USERINIT_DIR=work)
    run = subprocess.run(["ngspice", "-b", deck], cwd=work, env=environment,
                         capture_output=True, text=True)
    output = run.stdout + run.stderr
    with open(os.path.join(work, name + ".log"), "w") as handle:
        handle.write(output)
    if run.returncode != 0 or re.search(r"^\s*Error|fatal", output, re.M | re.I):
        sys.exit(f"{bench}: ngspice failed in {name}, see {name}.log")
    results = {}
    for key, value in re.findall(r"^result (\w+) (\S+)$", run.stdout, re.M):
        try:
            results[key] = float(value)
        except ValueError:
            sys.exit(f"{bench}: {name} gave no number for {key}: {value!r}")
    return results


def preamble(root):
    """The kit header, the listed cells and the wrappers above them, as signoff gives them."""
    return f"""
.include {os.environ["SIGNOFF_HEADER"]}
.include {os.environ["SIGNOFF_NETLIST"]}
.include {root}/spice/lna_core.spice
.include {root}/spice/lna_analog.spice
"""


def need(results, bench, *keys):
    """Returns the named results in order, failing when any was not measured."""
    missing = [key for key in keys if key not in results]
    if missing:
        sys.exit(f"{bench}: not measured: " + ", ".join(missing))
    return [results[key] for key in keys]


def run_tool(root, work, bench, script, *args):
    """Runs a script of tools/ in the run folder and passes on the figures it prints."""
    run = subprocess.run([sys.executable, os.path.join(root, "tools", script), *args],
                         cwd=work, capture_output=True, text=True)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        sys.exit(f"{bench}: {script} failed")
    sys.stdout.write(run.stdout)
