from pathlib import Path

import pytest

from script_runs import assert_fails, figures_of, run_script

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "wiring.py"


def wiring(magic, extracted="wiring_signoff.spice"):
    return run_script(SCRIPT, "--extracted", CASES / extracted, "--magic", CASES / magic)


def test_two_fingers():
    # bars in parallel 0.5 ohm; poly (1 + 50) in parallel twice, less the bars; sources 2 || 2
    figures = figures_of(wiring("wiring_magic.spice"))
    assert figures["m1_fingers"] == 2
    assert figures["rfin_wiring_ohm"] == pytest.approx(0.5, abs=1e-3)
    assert figures["m1_gate_poly_ohm"] == pytest.approx(25.0, abs=1e-3)
    assert figures["m1_source_ohm"] == pytest.approx(1.0, abs=1e-3)
    assert figures["rfin_plus_source_ohm"] == pytest.approx(1.5, abs=1e-3)


def test_wiring_capacitance():
    # coupling counts on both nets, and a net's coupling to itself on neither
    figures = figures_of(wiring("wiring_magic.spice"))
    assert figures["rfin_wiring_ff"] == pytest.approx(3.0, abs=0.05)
    assert figures["d1_wiring_ff"] == pytest.approx(5.5, abs=0.05)
    assert figures["out_wiring_ff"] == pytest.approx(3.5, abs=0.05)


def test_no_m1():
    assert_fails(wiring("wiring_no_m1.spice"), "wiring")


def test_missing_file():
    assert_fails(wiring("wiring_absent.spice"), "wiring")
