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

from tools import sparams  # noqa: E402

CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "sparams.py"
NAMES = {"S_1_1": (0, 0), "S_2_1": (1, 0), "S_1_2": (0, 1), "S_2_2": (1, 1)}


def matrix(s11, s21, s12, s22):
    return np.array([[s11, s12], [s21, s22]], dtype=complex)


# known matrices
MATCHED_UNILATERAL = matrix(0, 10, 0, 0)
MATCHED_NEARLY_UNILATERAL = matrix(0, 10, 0.01, 0)
CONDITIONALLY_STABLE = matrix(0.7, 3, 0.1, 0.6)
QUADRATURE_REFLECTIONS = matrix(0.5j, 2, 0.1, 0.5j)


def write_sparams(path, frequency, s, order=("S_1_1", "S_2_1", "S_1_2", "S_2_2")):
    header = " frequency      " + "".join(f" {name:<15} {name:<15}" for name in order)
    lines = [header]
    for f, m in zip(frequency, s):
        fields = [f]
        for name in order:
            value = m[NAMES[name]]
            fields += [value.real, value.imag]
        lines.append("".join(f" {x: .8e}" for x in fields))
    path.write_text("\n".join(lines) + "\n")


def run(*args, cwd=None):
    return run_script(SCRIPT, *args, cwd=cwd)


def assert_fails(result):
    script_runs.assert_fails(result, "sparams")


def simulate(deck, folder):
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder, check=True,
                   capture_output=True, timeout=120)
    return folder / "sparams.txt"


# Rollett K and abs(Delta)
def test_matched_nearly_unilateral_amplifier():
    # Delta = -S12 S21 = -0.1, K = (1 + 0.01) / (2 * 0.1)
    k, delta = sparams.rollett(MATCHED_NEARLY_UNILATERAL)
    assert k == pytest.approx(5.05, rel=1e-12)
    assert delta == pytest.approx(0.1, rel=1e-12)


def test_unilateral_amplifier_has_infinite_k():
    k, delta = sparams.rollett(MATCHED_UNILATERAL)
    assert math.isinf(k)
    assert delta == 0


def test_conditionally_stable():
    # Delta = 0.42 - 0.3, K = (1 - 0.49 - 0.36 + 0.0144) / 0.6
    k, delta = sparams.rollett(CONDITIONALLY_STABLE)
    assert k == pytest.approx(0.274, rel=1e-12)
    assert delta == pytest.approx(0.12, rel=1e-12)


def test_reflection_phases_enter_delta():
    # S11 S22 = -0.25, so Delta = -0.45 and K = (1 - 0.5 + 0.2025) / 0.4
    k, delta = sparams.rollett(QUADRATURE_REFLECTIONS)
    assert delta == pytest.approx(0.45, rel=1e-12)
    assert k == pytest.approx(1.75625, rel=1e-12)


def test_k_and_delta_are_symmetric_in_the_ports():
    s = CONDITIONALLY_STABLE
    swapped_transmission = matrix(s[0, 0], s[0, 1], s[1, 0], s[1, 1])
    swapped_reflection = matrix(s[1, 1], s[1, 0], s[0, 1], s[0, 0])
    for other in (swapped_transmission, swapped_reflection):
        assert np.allclose(sparams.rollett(other), sparams.rollett(s), rtol=1e-14)


# worst and least over a band
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_s11_at_either_end(reverse):
    frequency = np.array([1e9, 2e9, 3e9])
    s11 = [0.5, 0.1, 0.2]
    s = np.array([matrix(x, 1, 0.1, 0) for x in (s11[::-1] if reverse else s11)])
    assert sparams.worst_s11_db(frequency, s, 1e9, 3e9) == pytest.approx(20 * math.log10(0.5))


@pytest.mark.parametrize("s11", [(0.1, 0.5, 0.2, 0.3, 0.1), (0.1, 0.3, 0.2, 0.5, 0.1)])
def test_worst_s11_inside_the_band(tmp_path, s11):
    frequency = np.array([2.40e9, 2.42e9, 2.44e9, 2.46e9, 2.48e9])
    write_sparams(tmp_path / "s.txt", frequency, np.array([matrix(x, 3, 0.1, 0.2) for x in s11]))
    assert figures_of(run(tmp_path / "s.txt", "--band", 2.40e9, 2.48e9)) == pytest.approx(
        {"s11_db": 20 * math.log10(0.5)}, abs=1e-4)


def test_band_edge_is_interpolated_in_log_frequency():
    # S11 at 1.5 GHz is 0.5 - 0.4 log2(1.5); linear frequency would give 0.3
    frequency = np.array([1e9, 2e9, 3e9])
    s = np.array([matrix(x, 1, 0.1, 0) for x in (0.5, 0.1, 0.2)])
    expected = 0.5 - 0.4 * math.log2(1.5)
    assert sparams.worst_s11_db(frequency, s, 1.5e9, 3e9) == pytest.approx(
        20 * math.log10(expected), abs=1e-9)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_k_and_largest_delta_at_either_end(reverse):
    # K 0.274, 5.05, 1.75625 and abs(Delta) 0.12, 0.1, 0.45
    order = [CONDITIONALLY_STABLE, MATCHED_NEARLY_UNILATERAL, QUADRATURE_REFLECTIONS]
    s = np.array(order[::-1] if reverse else order)
    frequency = np.array([1e8, 1e9, 2e10])
    result = dict(sparams.figures(frequency, s, stability=(1e8, 2e10)))
    assert result["k_min"] == pytest.approx(0.274, rel=1e-12)
    assert result["delta_max"] == pytest.approx(0.45, rel=1e-12)


@pytest.mark.parametrize("reverse", [False, True])
def test_least_k_and_largest_delta_inside_the_band(reverse):
    inside = [CONDITIONALLY_STABLE, QUADRATURE_REFLECTIONS]
    s = np.array([MATCHED_NEARLY_UNILATERAL, *(inside[::-1] if reverse else inside),
                  MATCHED_NEARLY_UNILATERAL])
    frequency = np.array([1e8, 1e9, 3e9, 2e10])
    result = dict(sparams.figures(frequency, s, stability=(1e8, 2e10)))
    assert result["k_min"] == pytest.approx(0.274, rel=1e-12)
    assert result["delta_max"] == pytest.approx(0.45, rel=1e-12)


def test_low_band_reports_its_own_k(tmp_path):
    frequency = np.array([1e7, 1e8, 1e9, 2e10])
    s = np.array([CONDITIONALLY_STABLE, MATCHED_NEARLY_UNILATERAL,
                  QUADRATURE_REFLECTIONS, MATCHED_NEARLY_UNILATERAL])
    write_sparams(tmp_path / "s.txt", frequency, s)
    result = figures_of(run(tmp_path / "s.txt", "--stability", 0.1e9, 20e9,
                            "--stability-lf", 10e6, 100e6))
    assert result == pytest.approx({"k_min": 1.75625, "delta_max": 0.45, "k_min_lf": 0.274},
                                   rel=1e-5)


# file and command line
def test_cli_prints_the_asked_figures_in_order(tmp_path):
    frequency = np.array([1e7, 2.4e9, 2.48e9, 2e10])
    s = np.array([matrix(0.2, 3, 0.1, 0.6)] * 4)
    write_sparams(tmp_path / "s.txt", frequency, s)
    result = run(tmp_path / "s.txt", "--band", 2.40e9, 2.48e9, "--stability", 0.1e9, 20e9,
                 "--stability-lf", 10e6, 100e6)
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "s11_db", "k_min", "delta_max", "k_min_lf"]
    assert figures_of(run(tmp_path / "s.txt", "--band", 2.40e9, 2.48e9)) == pytest.approx(
        {"s11_db": 20 * math.log10(0.2)}, abs=1e-4)


def test_swapped_reflections_change_s11(tmp_path):
    frequency = np.array([2e9, 3e9])
    write_sparams(tmp_path / "a.txt", frequency, np.array([matrix(0.5, 2, 0.1, 0.1)] * 2))
    write_sparams(tmp_path / "b.txt", frequency, np.array([matrix(0.1, 2, 0.1, 0.5)] * 2))
    assert figures_of(run(tmp_path / "a.txt", "--band", 2.40e9, 2.48e9))["s11_db"] == \
        pytest.approx(20 * math.log10(0.5), abs=1e-4)
    assert figures_of(run(tmp_path / "b.txt", "--band", 2.40e9, 2.48e9))["s11_db"] == \
        pytest.approx(-20, abs=1e-4)


def test_columns_are_taken_by_name(tmp_path):
    frequency = np.array([1e8, 2e10])
    s = np.array([matrix(0.3 + 0.1j, 2 - 1j, 0.05j, -0.2)] * 2)
    write_sparams(tmp_path / "a.txt", frequency, s)
    write_sparams(tmp_path / "b.txt", frequency, s, order=("S_2_2", "S_1_2", "S_2_1", "S_1_1"))
    frequency_a, s_a = sparams.read_sparams(tmp_path / "a.txt")
    frequency_b, s_b = sparams.read_sparams(tmp_path / "b.txt")
    assert np.array_equal(frequency_a, frequency_b)
    assert np.array_equal(s_a, s_b)
    assert s_a[0, 1, 0] == 2 - 1j
    assert s_a[0, 0, 1] == 0.05j


# ngspice .sp
def test_ngspice_series_resistor(tmp_path):
    # S11 = R / (R + 2 Z0) = 1/3, S21 = 2/3; a lone series element has K = 1
    result = figures_of(run(simulate("sparams_series_resistor.sp", tmp_path),
                            "--band", 2.40e9, 2.48e9, "--stability", 0.1e9, 20e9))
    assert result["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=1e-3)
    assert result["k_min"] == pytest.approx(1, abs=1e-6)
    assert result["delta_max"] == pytest.approx(1 / 3, abs=1e-6)


def test_ngspice_l_pad(tmp_path):
    # 30 ohm series at port 1, 60 ohm shunt at port 2:
    # S11 = 4/59, S22 = -11/59, S21 = S12 = 30/59, Delta = -16/59, K = 2
    result = figures_of(run(simulate("sparams_l_pad.sp", tmp_path),
                            "--band", 2.40e9, 2.48e9, "--stability", 0.1e9, 20e9,
                            "--stability-lf", 10e6, 100e6))
    assert result["s11_db"] == pytest.approx(20 * math.log10(4 / 59), abs=1e-3)
    assert result["k_min"] == pytest.approx(2, abs=1e-5)
    assert result["k_min_lf"] == pytest.approx(2, abs=1e-5)
    assert result["delta_max"] == pytest.approx(16 / 59, abs=1e-6)


# inputs that must fail
@pytest.mark.parametrize("name", [
    "sparams_missing.txt", "sparams_empty.txt", "sparams_header_only.txt",
    "sparams_garbled.txt", "sparams_cut_short.txt", "sparams_nan.txt",
    "sparams_no_header.txt", "sparams_no_singlescale.txt", "sparams_falling.txt",
    "sparams_repeated.txt"])
def test_bad_file_fails(name):
    assert_fails(run(CASES / name, "--band", 2.40e9, 2.48e9))


def test_good_rows_of_the_bad_files_pass(tmp_path):
    rows = (CASES / "sparams_garbled.txt").read_text().splitlines()[:2]
    rows.append(rows[1].replace("2.00000000e+09", "3.00000000e+09"))
    (tmp_path / "s.txt").write_text("\n".join(rows) + "\n")
    assert figures_of(run(tmp_path / "s.txt", "--band", 2.40e9, 2.48e9)) == pytest.approx(
        {"s11_db": 20 * math.log10(1 / 3)}, abs=1e-4)


@pytest.mark.parametrize("band", [(1.9e9, 2.5e9), (2.5e9, 3.1e9)])
def test_band_off_the_data_fails(tmp_path, band):
    write_sparams(tmp_path / "s.txt", np.array([2e9, 3e9]),
                  np.array([CONDITIONALLY_STABLE] * 2))
    assert_fails(run(tmp_path / "s.txt", "--band", *band))
    assert_fails(run(tmp_path / "s.txt", "--stability", *band))


def test_missing_column_fails(tmp_path):
    write_sparams(tmp_path / "s.txt", np.array([1e8, 2e10]),
                  np.array([CONDITIONALLY_STABLE] * 2), order=("S_1_1", "S_2_1", "S_1_2"))
    assert_fails(run(tmp_path / "s.txt", "--band", 2.40e9, 2.48e9))


def test_unilateral_k_is_not_printed(tmp_path):
    write_sparams(tmp_path / "s.txt", np.array([1e8, 2e10]), np.array([MATCHED_UNILATERAL] * 2))
    assert_fails(run(tmp_path / "s.txt", "--stability", 0.1e9, 20e9))


def test_falling_frequencies_fail(tmp_path):
    write_sparams(tmp_path / "s.txt", np.array([2e9, 3e9, 2.5e9]),
                  np.array([CONDITIONALLY_STABLE] * 3))
    assert_fails(run(tmp_path / "s.txt", "--band", 2.40e9, 2.48e9))


def test_other_scale_fails(tmp_path):
    write_sparams(tmp_path / "s.txt", np.array([2e9, 3e9]), np.array([CONDITIONALLY_STABLE] * 2))
    text = (tmp_path / "s.txt").read_text()
    (tmp_path / "s.txt").write_text(text.replace("frequency", "time     "))
    assert_fails(run(tmp_path / "s.txt", "--band", 2.40e9, 2.48e9))


def test_no_figure_asked_fails():
    result = run(CASES / "sparams_garbled.txt")
    assert result.returncode == 2
    assert result.stdout == ""
