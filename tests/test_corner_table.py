from pathlib import Path

import pytest

from script_runs import run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "corner_table.py"


def test_rows_by_corner_with_seed_ranges():
    result = run_script(SCRIPT, CASES / "corner_values.csv", "--run", "a run")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "Figures of a run, by corner"
    assert lines[2] == "| Row | Unit | Netlist | tt | ss_hot |"
    assert lines[4] == "| gain | dB | schematic | 14.5 | 12.25 |"
    assert lines[5] == "| code |  | schematic | 11 to 13 | 9 |"


@pytest.mark.parametrize("name", ["corner_values_missing.csv", "corner_values_garbled.txt",
                                  "corner_values_no_corner.txt", "noise_empty.txt"])
def test_bad_file_fails(name):
    result = run_script(SCRIPT, CASES / name)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("corner_table: ")
