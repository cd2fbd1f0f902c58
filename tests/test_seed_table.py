from pathlib import Path

import pytest

from script_runs import assert_fails, run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "seed_table.py"
ROWS = ("--code", "code_rlow", "--gain", "gain_rlow", "--typical", "gain_cal_typ")


def test_each_seed_against_the_typical_gain():
    result = run_script(SCRIPT, CASES / "seed_values.csv", "--corner", "ss_hot_rlow", *ROWS)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["seed code gain difference unit",
                                          "1 21 14.750 +0.250 dB",
                                          "2 31 12.750 -1.750 dB"]


def test_other_corner_alone():
    result = run_script(SCRIPT, CASES / "seed_values.csv", "--corner", "ss_hot", *ROWS)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[1:] == ["1 9 10.000 -4.500 dB"]


@pytest.mark.parametrize("name, corner", [
    ("seed_values_code_missing.csv", "ss_hot_rlow"),
    ("seed_values_two_typical.csv", "ss_hot_rlow"),
    ("seed_values.csv", "ff_cold"),
    ("corner_values_garbled.txt", "ss_hot_rlow"),
    ("noise_empty.txt", "ss_hot_rlow"),
    ("seed_values_missing.csv", "ss_hot_rlow"),
])
def test_bad_input_fails(name, corner):
    assert_fails(run_script(SCRIPT, CASES / name, "--corner", corner, *ROWS), "seed_table")
