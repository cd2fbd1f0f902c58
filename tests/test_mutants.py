import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MUTANTS = ROOT / "tests" / "mutants"
HUNK = re.compile(r"^@@ -(\d+)(?:,(\d+))? \+(\d+)(?:,(\d+))? @@")

# Each patch is run against the tests that must catch it and one older test that it
# passes, which shows that the patched script still runs.
CATCHERS = {
    "sparams_s11_band_edges": (
        ["test_sparams.py::test_worst_s11_inside_the_band"],
        ["test_sparams.py::test_worst_s11_at_either_end"]),
    "sparams_stability_band_edges": (
        ["test_sparams.py::test_least_k_and_largest_delta_inside_the_band"],
        ["test_sparams.py::test_least_k_and_largest_delta_at_either_end"]),
    "sparams_order_unchecked": (
        ["test_sparams.py::test_bad_file_fails[sparams_falling.txt]",
         "test_sparams.py::test_bad_file_fails[sparams_repeated.txt]"],
        ["test_sparams.py::test_worst_s11_at_either_end"]),
    "noise_order_unchecked": (
        ["test_noise_figure.py::test_bad_file_fails[noise_falling.txt]",
         "test_noise_figure.py::test_bad_file_fails[noise_repeated.txt]"],
        ["test_noise_figure.py::test_known_densities"]),
    "wrdata_repeated_frequency": (
        ["test_sparams.py::test_bad_file_fails[sparams_repeated.txt]",
         "test_noise_figure.py::test_bad_file_fails[noise_repeated.txt]"],
        ["test_sparams.py::test_falling_frequencies_fail"]),
    "wrdata_ends_only": (
        ["test_sparams.py::test_bad_file_fails[sparams_falling.txt]",
         "test_sparams.py::test_bad_file_fails[sparams_repeated.txt]",
         "test_noise_figure.py::test_bad_file_fails[noise_falling.txt]",
         "test_noise_figure.py::test_bad_file_fails[noise_repeated.txt]"],
        ["test_noise_figure.py::test_known_densities"]),
    "noise_median": (
        ["test_noise_figure.py::test_density_away_from_the_middle_of_the_sweep"],
        ["test_noise_figure.py::test_log_frequency_interpolation"]),
    "noise_mean": (
        ["test_noise_figure.py::test_density_away_from_the_middle_of_the_sweep"],
        ["test_noise_figure.py::test_log_frequency_interpolation"]),
    "noise_middle_point": (
        ["test_noise_figure.py::test_density_away_from_the_middle_of_the_sweep"],
        ["test_noise_figure.py::test_known_densities"]),
    "iip3_first_power_only": (
        ["test_iip3.py::test_cubic_amplifier_unequal_tones"],
        ["test_iip3.py::test_cubic_amplifier_numbers"]),
    "iip3_better_side": (
        ["test_iip3.py::test_worse_side_with_unequal_tones"],
        ["test_iip3.py::test_cubic_amplifier_numbers"]),
    "iip3_products_swapped": (
        ["test_iip3.py::test_cubic_amplifier_unequal_tones"],
        ["test_iip3.py::test_cubic_amplifier_numbers"]),
    "package_centre_point": (
        ["test_package_bench.py::test_band_of_the_deck",
         "test_package_bench.py::test_gain_on_a_sloped_band",
         "test_package_bench.py::test_gain_with_a_peak_at_2_44_ghz"],
        ["test_package_bench.py::test_gain_change_either_way"]),
    "package_change_signed": (
        ["test_package_bench.py::test_gain_change_either_way[0.3-0.1]",
         "test_package_bench.py::test_gain_change_at_a_band_edge"],
        ["test_package_bench.py::test_gain_on_a_sloped_band"]),
    "model_gain_ten_log": (
        ["test_model_bench.py::test_known_figures",
         "test_model_bench.py::test_gain_error_either_way"],
        ["test_model_bench.py::test_every_decision_change_counted"]),
    "model_margin_swapped": (
        ["test_model_bench.py::test_margin_sign",
         "test_model_bench.py::test_margin_crosses_zero_between_codes_11_and_12"],
        ["test_model_bench.py::test_known_figures"]),
    "seed_table_sign_swapped": (
        ["test_seed_table.py::test_each_seed_against_the_typical_gain",
         "test_seed_table.py::test_other_corner_alone"],
        ["test_seed_table.py::test_bad_input_fails"]),
    "seed_table_any_corner": (
        ["test_seed_table.py::test_each_seed_against_the_typical_gain",
         "test_seed_table.py::test_other_corner_alone"],
        ["test_seed_table.py::test_bad_input_fails"]),
    "logic_first_figure": (
        ["test_logic_bench.py::test_several_figure_lines_fail"],
        ["test_logic_bench.py::test_one_figure_line"]),
    "logic_exit_code_one": (
        ["test_logic_bench.py::test_run_failing_stops[1]"],
        ["test_logic_bench.py::test_run_returns_the_output_and_keeps_the_log"]),
}


def apply_patch(patch, folder):
    """Apply a unified diff for patch -p1 to folder, each hunk exactly where it says.

    The patch is applied here rather than by patch(1) so that the test needs no tool
    beyond Python. A hunk whose lines do not match exactly fails, as with --fuzz=0.
    """
    lines = patch.read_text().splitlines()
    index = 0
    changed = 0
    while index < len(lines):
        if not (lines[index].startswith("--- ") and index + 1 < len(lines)
                and lines[index + 1].startswith("+++ ")):
            index += 1
            continue
        target = folder / lines[index + 1][4:].split("\t")[0].split("/", 1)[1]
        text = target.read_text().splitlines(keepends=True)
        index += 2
        shift = 0
        while index < len(lines) and lines[index].startswith("@@"):
            match = HUNK.match(lines[index])
            assert match, f"{patch.name}: unparsed hunk header {lines[index]!r}"
            old_start, old_count = int(match.group(1)), int(match.group(2) or 1)
            new_count = int(match.group(4) or 1)
            old, new = [], []
            index += 1
            while len(old) < old_count or len(new) < new_count:
                assert index < len(lines), f"{patch.name} ends inside a hunk"
                # an editor may strip the blank of an empty context line
                line = lines[index] or " "
                assert line[0] in " -+", f"{patch.name}: unparsed hunk line {line!r}"
                if line[0] in " -":
                    old.append(line[1:] + "\n")
                if line[0] in " +":
                    new.append(line[1:] + "\n")
                index += 1
            at = (old_start if old_count == 0 else old_start - 1) + shift
            assert text[at:at + old_count] == old, f"{patch.name} does not apply to {target.name}"
            text[at:at + old_count] = new
            shift += new_count - old_count
        target.write_text("".join(text))
        changed += 1
    assert changed, f"{patch.name} changes no file"


def copy_project(folder):
    ignore = shutil.ignore_patterns("__pycache__", ".pytest_cache")
    shutil.copytree(ROOT / "benches", folder / "benches", ignore=ignore)
    shutil.copytree(ROOT / "tools", folder / "tools", ignore=ignore)
    shutil.copytree(ROOT / "tests", folder / "tests", ignore=ignore)


def outcomes(folder, names):
    """Run the named tests in folder and return each test's outcome by its node id.

    One BLAS thread is enough for these small arrays, and more only spin.
    """
    result = subprocess.run(
        [sys.executable, "-m", "pytest", "-q", "-rA", "-p", "no:cacheprovider",
         *(f"tests/{name}" for name in names)],
        cwd=folder, capture_output=True, text=True, timeout=120,
        env={**os.environ, "OPENBLAS_NUM_THREADS": "1"})
    found = {}
    for line in result.stdout.splitlines():
        word, _, rest = line.partition(" ")
        if word in ("PASSED", "FAILED", "ERROR"):
            found[rest.split(" - ")[0].removeprefix("tests/")] = word
    assert found, result.stdout + result.stderr
    return found


def of(found, name):
    picked = {node: word for node, word in found.items()
              if node == name or node.startswith(name + "[")}
    assert picked, f"{name} did not run"
    return picked


def test_every_patch_is_listed():
    patches = sorted(path.stem for path in MUTANTS.glob("*.patch"))
    assert patches == sorted(CATCHERS)
    for name in patches:
        first = (MUTANTS / f"{name}.patch").read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug: "), name


def test_unpatched_copy_passes(tmp_path):
    copy_project(tmp_path)
    names = sorted({name for caught, kept in CATCHERS.values() for name in caught + kept})
    found = outcomes(tmp_path, names)
    for name in names:
        assert set(of(found, name).values()) == {"PASSED"}, name


@pytest.mark.parametrize("mutant", sorted(CATCHERS))
def test_mutant_is_caught(tmp_path, mutant):
    caught, kept = CATCHERS[mutant]
    copy_project(tmp_path)
    apply_patch(MUTANTS / f"{mutant}.patch", tmp_path)
    found = outcomes(tmp_path, caught + kept)
    for name in caught:
        assert set(of(found, name).values()) == {"FAILED"}, f"{mutant} passes {name}"
    for name in kept:
        assert set(of(found, name).values()) == {"PASSED"}, f"{mutant} no longer runs {name}"
