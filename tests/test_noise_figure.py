import math
import subprocess
import sys
from pathlib import Path

import pytest

from script_runs import run_script

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import noise_figure  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "noise_figure.py"

# 4 k T0 R with T0 = 290 K, V^2/Hz
DENSITY_50 = 4 * 1.380649e-23 * 290 * 50
DENSITY_100 = 4 * 1.380649e-23 * 290 * 100


def write_inoise(path, points):
    lines = [" frequency       inoise_spectrum"]
    lines += [f" {f: .8e} {math.sqrt(density): .8e}" for f, density in points]
    path.write_text("\n".join(lines) + "\n")


def run(*args):
    return run_script(SCRIPT, *args)


def nf_of(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "nf_db"
    return float(value)


def assert_fails(result):
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("noise_figure: ")


# ngspice .noise at 290 K
@pytest.mark.parametrize("deck, expected", [
    ("noise_shunt_50.sp", 3.0103),
    ("noise_shunt_26.sp", 4.6584),
])
def test_ngspice_shunt_resistor(tmp_path, deck, expected):
    # the shunt's noise current referred to the source is Rs in, so F = 1 + Rs / Rshunt
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=tmp_path, check=True,
                   capture_output=True, timeout=120)
    assert nf_of(run(tmp_path / "noise.txt")) == pytest.approx(expected, abs=0.01)


# arithmetic
@pytest.mark.parametrize("density, expected", [
    (0.0, 0.0),
    (DENSITY_50, 10 * math.log10(2)),
    (9 * DENSITY_50, 10.0),
])
def test_known_densities(tmp_path, density, expected):
    write_inoise(tmp_path / "n.txt", [(1e9, density), (1e10, density)])
    assert nf_of(run(tmp_path / "n.txt")) == pytest.approx(expected, abs=1e-5)


def test_source_resistance(tmp_path):
    write_inoise(tmp_path / "n.txt", [(1e9, DENSITY_100), (1e10, DENSITY_100)])
    assert nf_of(run(tmp_path / "n.txt", "--rs", 100)) == pytest.approx(
        10 * math.log10(2), abs=1e-5)
    assert nf_of(run(tmp_path / "n.txt")) == pytest.approx(10 * math.log10(3), abs=1e-5)


def test_log_frequency_interpolation(tmp_path):
    # halfway in log frequency the density is halfway, F = 2
    write_inoise(tmp_path / "n.txt", [(1e9, 0.0), (1e10, 2 * DENSITY_50)])
    assert nf_of(run(tmp_path / "n.txt", "--freq", math.sqrt(1e19))) == pytest.approx(
        10 * math.log10(2), abs=1e-5)


def test_data_point_is_taken_as_is(tmp_path):
    write_inoise(tmp_path / "n.txt", [(1e9, 0.0), (2.44e9, DENSITY_50), (1e10, 5 * DENSITY_50)])
    assert nf_of(run(tmp_path / "n.txt")) == pytest.approx(10 * math.log10(2), abs=1e-5)


def test_density_away_from_the_middle_of_the_sweep(tmp_path):
    # 2.44 GHz is the log midpoint of 2 and 2.9768 GHz, where the density is 1 and 3 DENSITY_50
    densities = [0.5, 1, 3, 6, 9, 12]
    frequency = [1e9, 2e9, 2.9768e9, 5e9, 8e9, 1e10]
    write_inoise(tmp_path / "n.txt", [(f, d * DENSITY_50) for f, d in zip(frequency, densities)])
    assert nf_of(run(tmp_path / "n.txt")) == pytest.approx(10 * math.log10(3), abs=1e-5)


def test_function_matches_cli(tmp_path):
    write_inoise(tmp_path / "n.txt", [(1e9, DENSITY_50), (1e10, 3 * DENSITY_50)])
    frequency, inoise = noise_figure.read_inoise(tmp_path / "n.txt")
    value = noise_figure.noise_figure_db(frequency, inoise, 2.44e9)
    assert nf_of(run(tmp_path / "n.txt")) == pytest.approx(value, abs=1e-5)


# inputs that must fail
@pytest.mark.parametrize("name", [
    "noise_missing.txt", "noise_empty.txt", "noise_garbled.txt", "noise_nan.txt",
    "noise_no_header.txt", "noise_output_referred.txt", "noise_falling.txt",
    "noise_repeated.txt"])
def test_bad_file_fails(name):
    assert_fails(run(CASES / name))


@pytest.mark.parametrize("freq", [0.9e9, 1.1e10])
def test_frequency_off_the_data_fails(tmp_path, freq):
    write_inoise(tmp_path / "n.txt", [(1e9, DENSITY_50), (1e10, DENSITY_50)])
    assert_fails(run(tmp_path / "n.txt", "--freq", freq))


def test_sweep_below_the_frequency_fails(tmp_path):
    write_inoise(tmp_path / "n.txt", [(1e8, DENSITY_50), (1e9, DENSITY_50)])
    assert_fails(run(tmp_path / "n.txt"))


def test_negative_density_fails(tmp_path):
    (tmp_path / "n.txt").write_text(" frequency       inoise_spectrum\n"
                                    " 1.00000000e+09 -8.94860962e-10\n"
                                    " 1.00000000e+10  8.94860962e-10\n")
    assert_fails(run(tmp_path / "n.txt"))
