#!/usr/bin/env python3
"""Builds and runs the self-checking bench of lna_cal around the real-number model in
Verilator, and the reset test in Icarus, in the run folder."""
import os
import re
import shutil
import subprocess
import sys

BENCH = "logic"
TOOLS = ("verilator", "iverilog", "vvp")
DESIGN = ["model/lna_model.sv", "rtl/lna_cal.sv"]
TABLE = "lna_model_table.txt"
BUILD_SECONDS = 900
RUN_SECONDS = 300
SHOWN = 20

# Gain rises by 0.35 dB a code from 8 dB at code 0. The comparator input is 4 mV for each
# unit of gain above a target between codes 11 and 12, so the table alone settles to 11.
CODES = 32
GAIN_DB_AT_ZERO = 8.0
GAIN_DB_PER_CODE = 0.35
TARGET_CODE = 11.5
MARGIN_MV_PER_GAIN = 4.0
CUBIC_OVER_LINEAR = -0.3
NOISE_V_PER_ROOT_HZ = 1.2e-9


def stop(message):
    sys.exit(f"{BENCH}: {message}")


def write_table(path):
    target = 10 ** ((GAIN_DB_AT_ZERO + GAIN_DB_PER_CODE * TARGET_CODE) / 20)
    with open(path, "w") as handle:
        handle.write("code a1 a3 noise_v_per_root_hz margin_mv\n")
        for code in range(CODES):
            a1 = 10 ** ((GAIN_DB_AT_ZERO + GAIN_DB_PER_CODE * code) / 20)
            margin = MARGIN_MV_PER_GAIN * (a1 - target)
            handle.write(f"{code} {a1:.6f} {CUBIC_OVER_LINEAR * a1:.6f} "
                         f"{NOISE_V_PER_ROOT_HZ:.3e} {margin:.4f}\n")


def run(command, work, log, seconds, what):
    """Runs a command in the run folder, keeps its output in log and stops on any failure."""
    try:
        done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=seconds)
    except subprocess.TimeoutExpired:
        stop(f"{what} did not end within {seconds} s, see {log}")
    output = done.stdout + done.stderr
    with open(os.path.join(work, log), "w") as handle:
        handle.write(output)
    if done.returncode != 0:
        stop(f"{what} failed with exit code {done.returncode}, see {log}")
    return done.stdout


def figure(output, name, log):
    """The one 'name = N' line of a run, N an integer."""
    values = re.findall(rf"^{name} = (\d+)$", output, re.M)
    if len(values) != 1:
        stop(f"{log} holds {len(values)} lines '{name} = N', expected one")
    return int(values[0])


def show(output, prefix, log):
    lines = [line for line in output.splitlines() if line.startswith(prefix + " ")]
    for line in lines[:SHOWN]:
        print(line)
    if len(lines) > SHOWN:
        print(f"{len(lines) - SHOWN} more {prefix} lines in {log}")


def main():
    if "SIGNOFF_DIR" not in os.environ:
        stop(f"this bench runs under signoff, which sets SIGNOFF_DIR. "
             f"Run it as: signoff sim signoff/almada_lna.toml {BENCH} --corner tt")
    root = os.getcwd()
    work = os.environ["SIGNOFF_DIR"]
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        stop(f"{', '.join(missing)} not found on PATH")
    design = [os.path.join(root, path) for path in DESIGN]
    write_table(os.path.join(work, TABLE))

    # Verilator bench
    run(["verilator", "--binary", "--timing", "--build-jobs", "2",
         "--Mdir", "verilator", "-o", "lna_cal_tb", "--top-module", "lna_cal_tb",
         os.path.join(root, "tb", "lna_cal_tb.sv"), *design],
        work, "verilator_build.log", BUILD_SECONDS, "the Verilator build")
    output = run([os.path.join(work, "verilator", "lna_cal_tb")],
                 work, "lna_cal_tb.log", RUN_SECONDS, "the Verilator bench")
    failures = figure(output, "failures", "lna_cal_tb.log")
    show(output, "FAIL", "lna_cal_tb.log")

    # Icarus reset test
    run(["iverilog", "-g2012", "-o", "lna_cal_reset_tb.vvp", "-s", "lna_cal_reset_tb",
         os.path.join(root, "tb", "lna_cal_reset_tb.sv"), *design],
        work, "iverilog_build.log", BUILD_SECONDS, "the Icarus build")
    output = run(["vvp", "-n", "lna_cal_reset_tb.vvp"],
                 work, "lna_cal_reset_tb.log", RUN_SECONDS, "the Icarus reset test")
    unknowns = figure(output, "reset_unknowns", "lna_cal_reset_tb.log")
    show(output, "UNKNOWN", "lna_cal_reset_tb.log")

    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")


if __name__ == "__main__":
    main()
