from pathlib import Path

import pytest

from script_runs import run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "extraction_difference.py"


def test_difference_by_corner():
    result = run_script(SCRIPT, CASES / "corner_values.csv", CASES / "corner_values_rc.csv", "--rows", "gain")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[1:] == ["gain tt 14.5 13.75 -0.75 dB", "gain ss_hot 12.25 12.5 +0.25 dB"]


def test_order_of_runs_sets_the_sign():
    result = run_script(SCRIPT, CASES / "corner_values_rc.csv", CASES / "corner_values.csv", "--rows", "gain")
    assert result.stdout.splitlines()[1:] == ["gain tt 13.75 14.5 +0.75 dB", "gain ss_hot 12.5 12.25 -0.25 dB"]


@pytest.mark.parametrize("second, rows", [("corner_values_garbled.txt", "gain"),
                                          ("corner_values_missing.csv", "gain"),
                                          ("corner_values_rc.csv", "s11")])
def test_bad_input_fails(second, rows):
    result = run_script(SCRIPT, CASES / "corner_values.csv", CASES / second, "--rows", rows)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("extraction_difference: ")
