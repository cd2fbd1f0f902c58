import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402


def exiting(code, output=""):
    return [sys.executable, "-c", f"import sys; print({output!r}); sys.exit({code})"]


# figures of a run
@pytest.mark.parametrize("output, expected", [
    ("failures = 0\n", 0),
    ("checked 40 codes\nfailures = 3\nFAIL code 4\n", 3),
    ("reset_unknowns = 2\nfailures = 12\n", 12),
])
def test_one_figure_line(output, expected):
    assert logic.figure(output, "failures", "run.log") == expected


@pytest.mark.parametrize("output", [
    "failures = 0\nfailures = 0\n",
    "failures = 2\nfailures = 0\n",
    "failures = 0\nfailures = 2\n",
])
def test_several_figure_lines_fail(output):
    with pytest.raises(SystemExit, match="^logic: run.log holds 2 lines 'failures = N'"):
        logic.figure(output, "failures", "run.log")


@pytest.mark.parametrize("output", [
    "", "reset_unknowns = 0\n", "failures = x\n", "failures = -1\n", "failures = 1.5\n",
    "failures =\n", " failures = 0\n", "failures = 0 of 40\n"])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(SystemExit, match="^logic: run.log holds 0 lines 'failures = N'"):
        logic.figure(output, "failures", "run.log")


# tool runs
def test_run_returns_the_output_and_keeps_the_log(tmp_path):
    output = logic.run(exiting(0, "failures = 0"), tmp_path, "tool.log", 30, "the tool")
    assert output == "failures = 0\n"
    assert (tmp_path / "tool.log").read_text() == "failures = 0\n"


@pytest.mark.parametrize("code", [1, 2, 255])
def test_run_failing_stops(tmp_path, code):
    with pytest.raises(SystemExit, match=f"^logic: the tool failed with exit code {code}, "
                                         "see tool.log$"):
        logic.run(exiting(code, "failures = 0"), tmp_path, "tool.log", 30, "the tool")
    assert (tmp_path / "tool.log").read_text() == "failures = 0\n"


def test_run_past_its_time_stops(tmp_path):
    sleeping = [sys.executable, "-c", "import time; time.sleep(30)"]
    with pytest.raises(SystemExit, match="^logic: the tool did not end within 0.5 s"):
        logic.run(sleeping, tmp_path, "tool.log", 0.5, "the tool")


# the bench's table
def test_table_settles_between_codes_11_and_12(tmp_path):
    logic.write_table(tmp_path / "table.txt")
    lines = (tmp_path / "table.txt").read_text().splitlines()
    assert lines[0] == "code a1 a3 noise_v_per_root_hz margin_mv"
    rows = [[float(field) for field in line.split()] for line in lines[1:]]
    assert [row[0] for row in rows] == list(range(logic.CODES))
    assert 20 * math.log10(rows[0][1]) == pytest.approx(8.0, abs=1e-4)
    assert 20 * math.log10(rows[31][1] / rows[30][1]) == pytest.approx(0.35, abs=1e-4)
    assert rows[11][2] == pytest.approx(-0.3 * rows[11][1], abs=1e-6)
    assert [row[4] > 0 for row in rows] == [code >= 12 for code in range(logic.CODES)]
