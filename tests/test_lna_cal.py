import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "cal_cosim.sp"
RESULT = re.compile(r"^([a-z][a-z0-9_]*) = (.*)$")
HIGH = 1.7
LOW = 0.1
CAL_LIMIT_NS = 1600.0
EDGE_TOLERANCE_NS = 2.0


def search(target):
    """Trial codes and result of the 5-bit search, comp high above target."""
    code = 0
    trials = []
    for bit in range(4, -1, -1):
        trial = code | 1 << bit
        trials.append(trial)
        if trial <= target:
            code = trial
    return trials, code


def parse(log):
    results = {}
    for line in log.splitlines():
        match = RESULT.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            number = float(text)
        except ValueError:
            pytest.fail(f"unparsed result line: {line!r}")
        if name in results and results[name] != number:
            pytest.fail(f"{name} printed twice with different values")
        results[name] = number
    return results


@pytest.fixture(scope="module")
def results(tmp_path_factory):
    build = subprocess.run(["make", "cosim"], cwd=ROOT, capture_output=True,
                           text=True, timeout=300)
    assert build.returncode == 0, build.stdout + build.stderr
    library = ROOT / "build" / "lna_cal_cosim.so"
    assert library.is_file()

    run = tmp_path_factory.mktemp("cal_cosim")
    (run / ".spiceinit").write_text("set num_threads=1\n")
    deck = DECK.read_text().replace("$ROOT", str(ROOT))
    (run / "cal_cosim.sp").write_text(deck)
    sim = subprocess.run(["ngspice", "-b", "cal_cosim.sp"], cwd=run,
                         capture_output=True, text=True, timeout=120)
    log = sim.stdout + sim.stderr
    (run / "cal_cosim.log").write_text(log)
    assert sim.returncode == 0, log

    # ngspice exits with 0 after a failed measurement or a missing library
    problems = [line for line in log.splitlines()
                if "Error" in line or "failed" in line or "Cannot open" in line]
    assert not problems, "\n".join(problems[:10])
    return parse(log)


def value(results, name):
    assert name in results, f"{name} not printed"
    return results[name]


@pytest.mark.parametrize("target", [11, 25, 0, 31])
def test_search(results, target):
    trials, code = search(target)
    assert value(results, f"code_t{target}") == code == target
    printed = [value(results, f"seq_t{target}_{bit}") for bit in range(1, 6)]
    assert printed == trials


@pytest.mark.parametrize("target", [11, 25, 0, 31])
def test_cal_done_time(results, target):
    assert 0.0 < value(results, f"cal_ns_t{target}") <= CAL_LIMIT_NS


def test_phases(results):
    expected = {
        "sense_to_az_ns": 0.0,
        "settle_ns": 250.0,
        "az_to_step_ns": 50.0,
        "step_to_comp_clk_ns": 50.0,
        "comp_clk_ns": 50.0,
        "step_ns": 100.0,
        "step_fall_to_az_ns": 0.0,
        "bit_ns": 200.0,
        "done_to_sense_fall_ns": 0.0,
    }
    for name, nominal in expected.items():
        assert value(results, name) == pytest.approx(nominal, abs=EDGE_TOLERANCE_NS), name
    assert value(results, "settle_code") == 16


def test_hold_is_static(results):
    assert value(results, "hold_activity") < LOW
    assert value(results, "hold_code_swing") == 0
    assert value(results, "hold_cal_done") > HIGH


def test_enable_glitch_restarts(results):
    trials, code = search(11)
    assert value(results, "glitch_code_before") not in (0, trials[0])
    assert value(results, "glitch_code_low") == 0
    assert value(results, "glitch_sense_en_low") < LOW
    printed = [value(results, f"glitch_seq_{bit}") for bit in range(1, 6)]
    assert printed == trials

    # a restarted search needs the full sequence after ENA returns
    assert 1400.0 - EDGE_TOLERANCE_NS < value(results, "glitch_cal_ns") <= CAL_LIMIT_NS
    assert value(results, "glitch_code") == code


def test_enable_low_clears_without_clock(results):
    assert value(results, "stop_clk") < LOW
    assert value(results, "stop_before_code") != 0
    for name in ("sense_en", "step", "comp_clk"):
        assert value(results, f"stop_before_{name}") > HIGH, name
    assert value(results, "stop_after_code") == 0
    for name in ("sense_en", "az", "step", "comp_clk", "cal_done"):
        assert value(results, f"stop_after_{name}") < LOW, name


@pytest.mark.parametrize("cause", ["done", "reset"])
def test_clear_after_done_without_clock(results, cause):
    assert value(results, f"{cause}_clk") < LOW
    assert value(results, f"{cause}_before_code") == 11
    assert value(results, f"{cause}_before_cal_done") > HIGH
    assert value(results, f"{cause}_after_code") == 0
    assert value(results, f"{cause}_after_cal_done") < LOW
