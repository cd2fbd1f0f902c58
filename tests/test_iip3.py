import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import script_runs
from script_runs import figures_of, run_script

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import iip3  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "iip3.py"
F1, F2 = 2.44e9, 2.46e9
STEP = 10e-12
TIME = np.arange(6001) * STEP
WINDOW = ("--start", 10e-9, "--stop", 60e-9)


def tone(amplitude, frequency, time=TIME):
    return amplitude * np.cos(2 * np.pi * frequency * time)


def available_dbm(pin_amplitude):
    # a matched pin sees half the source EMF, and P = Vs^2 / (8 * 50)
    emf = 2 * pin_amplitude
    return 10 * math.log10(emf ** 2 / (8 * 50) / 1e-3)


def write_transient(path, columns, time=TIME):
    names = ["time", *columns]
    lines = ["".join(f" {name:<15}" for name in names)]
    data = np.column_stack([time, *columns.values()])
    lines += ["".join(f" {x: .8e}" for x in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


def run(*args):
    return run_script(SCRIPT, *args)


def assert_fails(result):
    script_runs.assert_fails(result, "iip3")


def cubic_case(path, a1, a3, amplitude=0.05, with_pin=False, amplitude2=None):
    if amplitude2 is None:
        amplitude2 = amplitude
    pin = tone(amplitude, F1) + tone(amplitude2, F2)
    columns = {"v(out)": a1 * pin + a3 * pin ** 3}
    if with_pin:
        columns["v(in)"] = pin
    write_transient(path, columns)
    return available_dbm(amplitude)


# known answers
@pytest.mark.parametrize("a1, a3", [(10.0, -1.0), (4.0, 0.5)])
def test_cubic_amplifier(tmp_path, a1, a3):
    # per-tone pin amplitude at the intercept is sqrt(4/3 |a1/a3|)
    pin_dbm = cubic_case(tmp_path / "t.txt", a1, a3)
    result = figures_of(run(tmp_path / "t.txt", "--pin-dbm", pin_dbm, *WINDOW))
    assert result["iip3_dbm"] == pytest.approx(available_dbm(math.sqrt(4 / 3 * abs(a1 / a3))),
                                               abs=0.1)
    assert result["im3_dbc"] == pytest.approx(
        20 * math.log10(0.75 * abs(a3) * 0.05 ** 2 / abs(a1)), abs=0.1)
    assert "gain_db" not in result


def test_cubic_amplifier_numbers(tmp_path):
    # 10 vin - vin^3 driven at -16.02 dBm per tone has its intercept at 21.25 dBm
    pin_dbm = cubic_case(tmp_path / "t.txt", 10.0, -1.0)
    assert pin_dbm == pytest.approx(-16.02, abs=0.005)
    result = figures_of(run(tmp_path / "t.txt", "--pin-dbm", pin_dbm, *WINDOW))
    assert result["iip3_dbm"] == pytest.approx(21.25, abs=0.1)


@pytest.mark.parametrize("amplitudes", [(0.05, 0.1), (0.1, 0.05)])
def test_cubic_amplifier_unequal_tones(tmp_path, amplitudes):
    # 2f1-f2 is 3/4 a3 A1^2 A2 and 2f2-f1 is 3/4 a3 A1 A2^2, so both lie 3/4 a3 A1 A2 / a1 below
    # their adjacent tones, and the intercept is that of equal tones
    cubic_case(tmp_path / "t.txt", 10.0, -1.0, amplitude=amplitudes[0], amplitude2=amplitudes[1])
    powers = [available_dbm(amplitude) for amplitude in amplitudes]
    result = figures_of(run(tmp_path / "t.txt", "--pin-dbm", *powers, *WINDOW))
    assert result["iip3_dbm"] == pytest.approx(21.25, abs=0.1)
    assert result["im3_dbc"] == pytest.approx(20 * math.log10(0.75 * 0.05 * 0.1 / 10), abs=0.1)


def test_gain_from_the_input_pin(tmp_path):
    pin_dbm = cubic_case(tmp_path / "t.txt", 10.0, -1.0, with_pin=True)
    result = figures_of(run(tmp_path / "t.txt", "--pin-dbm", pin_dbm, *WINDOW))
    assert result["gain_db"] == pytest.approx(20, abs=0.01)


@pytest.mark.parametrize("lower, upper", [(1e-3, 1e-4), (1e-4, 1e-3)])
def test_worse_side_is_taken(tmp_path, lower, upper):
    output = (tone(0.5, F1) + tone(0.5, F2)
              + tone(lower, 2 * F1 - F2) + tone(upper, 2 * F2 - F1))
    write_transient(tmp_path / "t.txt", {"v(out)": output})
    result = figures_of(run(tmp_path / "t.txt", "--pin-dbm", -30, *WINDOW))
    im3_dbc = 20 * math.log10(1e-3 / 0.5)
    assert result["im3_dbc"] == pytest.approx(im3_dbc, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx(-30 - im3_dbc / 2, abs=0.01)


@pytest.mark.parametrize("lower, upper, im3_dbc", [
    (1e-3, 1e-4, 20 * math.log10(1e-3 / 0.5)),
    (1e-4, 1e-3, 20 * math.log10(1e-3 / 1.0)),
])
def test_worse_side_with_unequal_tones(tmp_path, lower, upper, im3_dbc):
    # f2 is 6 dB above f1 at the input and at the output
    output = (tone(0.5, F1) + tone(1.0, F2)
              + tone(lower, 2 * F1 - F2) + tone(upper, 2 * F2 - F1))
    write_transient(tmp_path / "t.txt", {"v(out)": output})
    result = figures_of(run(tmp_path / "t.txt", "--pin-dbm", -30, -24, *WINDOW))
    assert result["im3_dbc"] == pytest.approx(im3_dbc, abs=0.01)
    assert result["iip3_dbm"] == pytest.approx((-30 - 24 - im3_dbc) / 2, abs=0.01)


def test_im3_against_the_adjacent_fundamental(tmp_path):
    # lower side -60 dBc against f1, upper side -50.46 dBc against f2
    output = (tone(1.0, F1) + tone(0.5, F2)
              + tone(1e-3, 2 * F1 - F2) + tone(1.5e-3, 2 * F2 - F1))
    write_transient(tmp_path / "t.txt", {"v(out)": output})
    result = figures_of(run(tmp_path / "t.txt", "--pin-dbm", -30, *WINDOW))
    assert result["im3_dbc"] == pytest.approx(20 * math.log10(1.5e-3 / 0.5), abs=0.01)


def test_tones_off_the_bins_of_a_longer_window(tmp_path):
    # 100 ns holds two periods of the spacing, so every other bin is free of products
    time = np.arange(12001) * STEP
    pin = tone(0.05, F1, time) + tone(0.05, F2, time)
    write_transient(tmp_path / "t.txt", {"v(out)": 10 * pin - pin ** 3}, time)
    result = figures_of(run(tmp_path / "t.txt", "--pin-dbm", available_dbm(0.05),
                            "--start", 20e-9, "--stop", 120e-9))
    assert result["iip3_dbm"] == pytest.approx(21.25, abs=0.1)


def test_function_matches_cli(tmp_path):
    pin_dbm = cubic_case(tmp_path / "t.txt", 10.0, -1.0, with_pin=True)
    time, output, pin = iip3.read_transient(tmp_path / "t.txt")
    iip3_dbm, im3_dbc, gain_db = iip3.iip3(time, output, F1, F2, pin_dbm, 10e-9, 60e-9, pin)
    result = figures_of(run(tmp_path / "t.txt", "--pin-dbm", pin_dbm, *WINDOW))
    assert result == pytest.approx({"iip3_dbm": iip3_dbm, "im3_dbc": im3_dbc,
                                    "gain_db": gain_db}, abs=1e-4)


# ngspice transient
@pytest.fixture(scope="module")
def ngspice_unequal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("iip3_unequal")
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", str(CASES / "iip3_cubic_unequal.sp")], cwd=folder,
                   check=True, capture_output=True, timeout=120)
    return folder


def test_ngspice_cubic_amplifier(tmp_path):
    # 0.1 V EMF per tone into a matched 50 ohm pin, the same amplifier as above
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", str(CASES / "iip3_cubic.sp")], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    result = figures_of(run(tmp_path / "tran.txt", "--pin-dbm", available_dbm(0.05), *WINDOW))
    assert result["iip3_dbm"] == pytest.approx(21.25, abs=0.1)
    assert result["gain_db"] == pytest.approx(20, abs=0.01)


@pytest.mark.parametrize("name, amplitudes", [("f1_high", (0.1, 0.05)), ("f2_high", (0.05, 0.1))])
def test_ngspice_cubic_amplifier_unequal_tones(ngspice_unequal, name, amplitudes):
    powers = [available_dbm(amplitude) for amplitude in amplitudes]
    result = figures_of(run(ngspice_unequal / f"tran_{name}.txt", "--pin-dbm", *powers, *WINDOW))
    assert result["iip3_dbm"] == pytest.approx(21.25, abs=0.1)

    # the f2 tone compresses f1 by 3/2 a3 A2^2
    first, second = amplitudes
    assert result["gain_db"] == pytest.approx(
        20 * math.log10(10 - 0.75 * first ** 2 - 1.5 * second ** 2), abs=0.002)


# inputs that must fail
@pytest.mark.parametrize("start, stop", [
    (10e-9, 35e-9),  # whole periods of f1 but half a period of the spacing
    (10e-9, 59.9e-9),
    (10.01e-9, 60e-9),  # one step short
])
def test_incoherent_window_fails(tmp_path, start, stop):
    pin_dbm = cubic_case(tmp_path / "t.txt", 10.0, -1.0)
    assert_fails(run(tmp_path / "t.txt", "--pin-dbm", pin_dbm, "--start", start, "--stop", stop))


@pytest.mark.parametrize("start, stop", [(-10e-9, 40e-9), (20e-9, 70e-9), (60e-9, 10e-9)])
def test_window_off_the_data_fails(tmp_path, start, stop):
    pin_dbm = cubic_case(tmp_path / "t.txt", 10.0, -1.0)
    # the = form keeps argparse from taking -1e-08 for an option
    assert_fails(run(tmp_path / "t.txt", "--pin-dbm", pin_dbm,
                     f"--start={start}", f"--stop={stop}"))


def test_linear_amplifier_has_no_im3_above_the_floor(tmp_path):
    pin_dbm = cubic_case(tmp_path / "t.txt", 10.0, 0.0)
    assert_fails(run(tmp_path / "t.txt", "--pin-dbm", pin_dbm, *WINDOW))


def test_missing_tone_fails(tmp_path):
    write_transient(tmp_path / "t.txt", {"v(out)": tone(0.5, F1) + tone(1e-3, 2 * F1 - F2)})
    assert_fails(run(tmp_path / "t.txt", "--pin-dbm", -30, *WINDOW))


def test_uneven_steps_fail(tmp_path):
    time = TIME.copy()
    time[3000] += 0.3 * STEP
    pin = tone(0.05, F1, time) + tone(0.05, F2, time)
    write_transient(tmp_path / "t.txt", {"v(out)": 10 * pin - pin ** 3}, time)
    assert_fails(run(tmp_path / "t.txt", "--pin-dbm", available_dbm(0.05), *WINDOW))


@pytest.mark.parametrize("name", [
    "iip3_missing.txt", "iip3_empty.txt", "iip3_time_only.txt", "iip3_garbled.txt"])
def test_bad_file_fails(name):
    assert_fails(run(CASES / name, "--pin-dbm", -30, *WINDOW))


def test_other_scale_fails(tmp_path):
    cubic_case(tmp_path / "t.txt", 10.0, -1.0)
    text = (tmp_path / "t.txt").read_text()
    (tmp_path / "t.txt").write_text(text.replace("time", "frequency", 1))
    assert_fails(run(tmp_path / "t.txt", "--pin-dbm", -16, *WINDOW))


def test_three_powers_fail(tmp_path):
    pin_dbm = cubic_case(tmp_path / "t.txt", 10.0, -1.0)
    result = run(tmp_path / "t.txt", "--pin-dbm", pin_dbm, pin_dbm, pin_dbm, *WINDOW)
    assert result.returncode == 2
    assert result.stdout == ""


def test_missing_power_fails(tmp_path):
    cubic_case(tmp_path / "t.txt", 10.0, -1.0)
    result = run(tmp_path / "t.txt", *WINDOW)
    assert result.returncode == 2
    assert result.stdout == ""
