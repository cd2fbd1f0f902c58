from pathlib import Path

import pytest

from script_runs import run_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "results_table.py"
CAPACITANCE = ["tests/cases/results_config.toml", "tests/cases/results_values.csv"]
RESISTANCE = ["tests/cases/results_config_rc.toml", "tests/cases/results_values_rc.csv"]

EXPECTED = [
    "| Figure | tt | Worst | Where | Limit | Bench | Netlist | Met |",
    "|---|---|---|---|---|---|---|---|",
    "| gain | 14.5 dB | 12.25 dB | ss_hot | at least 10 dB | rf | extraction with capacitance | yes |",
    "| s11 | -9.0 dB | -7.0 dB | ss_hot | at most -8 dB | rf | extraction with resistance | no |",
    "| code | 12 | 29 | ss_hot seed 1 | 1 to 30 | startup | extraction with capacitance | yes |",
    "| gain_typ | 14.5 dB | 14.5 dB |  | none, printed, stretch | startup | extraction with capacitance | no limit |",
    "| model_agree | 0.2 dB | 0.2 dB | tt | at most 0.5 dB | model | model | yes |",
    "",
    "No run holds a figure of supply_step.",
]


def table(*runs):
    return run_script(SCRIPT, *runs, cwd=ROOT)


def test_worst_of_both_runs():
    result = table(*CAPACITANCE, *RESISTANCE)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == EXPECTED


def test_order_of_runs_keeps_the_worst():
    result = table(*RESISTANCE, *CAPACITANCE)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == EXPECTED


@pytest.mark.parametrize("runs", [
    ["tests/cases/results_config.toml", "tests/cases/corner_values_garbled.txt"],
    ["tests/cases/results_config.toml", "tests/cases/corner_values_no_corner.txt"],
    ["tests/cases/results_config.toml", "tests/cases/results_values_missing.csv"],
    ["tests/cases/results_config_missing.toml", "tests/cases/results_values.csv"],
    ["tests/cases/results_config_garbled.toml", "tests/cases/results_values.csv"],
    ["tests/cases/results_config_rc.toml", "tests/cases/results_values_unknown_row.csv"],
    [*CAPACITANCE, "tests/cases/results_config_other_limit.toml", "tests/cases/results_values_rc.csv"],
    [*CAPACITANCE, "tests/cases/results_config_rc.toml"],
])
def test_bad_input_fails(runs):
    result = table(*runs)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("results_table: ")
