import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402

CALIBRATED = 11

# 4 k T0 R with T0 = 290 K and R = 50 ohm, V^2/Hz
DENSITY_50 = 4 * 1.380649e-23 * 290 * 50


def sweep_results(margin_mv, inoise=lambda code: 1e-9, settle=0.4):
    """A sweep's results with a gain of 10 at code 11 rising 0.35 dB a code."""
    results = {}
    for code in range(model.CODES):
        results[f"gain_{code}"] = 10 ** ((20 + 0.35 * (code - CALIBRATED)) / 20)
        results[f"pin_{code}"] = 0.5
        results[f"settle_{code}"] = settle
        results[f"compare_{code}"] = settle + margin_mv(code) / 1e3
        results[f"inoise_{code}"] = inoise(code)
    return results


def noise_codes():
    return sorted(set(model.NOISE_CODES + [CALIBRATED]))


def rows_of(margin_mv=lambda code: 0.2 * (code - 11.5), **keywords):
    rows = model.sweep_rows(sweep_results(margin_mv, **keywords), noise_codes())
    model.add_cubic(rows, [-40 / 3] * len(model.CUBIC_CODES))
    return rows


def printed(rows, code=CALIBRATED, model_code=CALIBRATED, model_gain_db=19.5):
    pairs = [line.split(" = ") for line in model.figures(rows, code, model_code, model_gain_db)]
    return {name: float(value) for name, value in pairs}


# comparator margin, compare less settle
@pytest.mark.parametrize("settle, compare, expected", [
    (0.400, 0.403, 3.0),
    (0.403, 0.400, -3.0),
])
def test_margin_sign(settle, compare, expected):
    results = sweep_results(lambda code: 0.0)
    results[f"settle_{CALIBRATED}"] = settle
    results[f"compare_{CALIBRATED}"] = compare
    rows = model.sweep_rows(results, noise_codes())
    assert rows[CALIBRATED]["margin"] == pytest.approx(expected, abs=1e-9)


def test_margin_crosses_zero_between_codes_11_and_12():
    rows = rows_of()
    assert rows[11]["margin"] == pytest.approx(-0.1, abs=1e-9)
    assert rows[12]["margin"] == pytest.approx(0.1, abs=1e-9)


# noise between the simulated codes
def test_noise_interpolated_in_its_logarithm():
    # the density doubles every two codes, so the odd codes fall on the same line
    rows = rows_of(inoise=lambda code: 1e-9 * 2 ** (code / 2))
    for code in range(model.CODES):
        assert rows[code]["inoise"] == pytest.approx(1e-9 * 2 ** (code / 2), rel=1e-9)
        assert rows[code]["noise"] == pytest.approx(0.5e-9 * 2 ** (code / 2), rel=1e-9)


def test_cubic_term_interpolated_between_codes():
    rows = model.sweep_rows(sweep_results(lambda code: 1.0), noise_codes())
    model.add_cubic(rows, [-1.0, -3.0, -4.5])
    assert rows[0]["a3"] == -1.0
    assert rows[8]["a3"] == pytest.approx(-2.0, abs=1e-12)
    assert rows[16]["a3"] == -3.0
    assert rows[31]["a3"] == -4.5


# the printed figures
def test_known_figures():
    figures = printed(rows_of(inoise=lambda code: math.sqrt(DENSITY_50)))
    assert figures["code"] == CALIBRATED
    assert figures["model_code"] == CALIBRATED
    assert figures["gain_db"] == pytest.approx(20.0, abs=1e-3)
    assert figures["model_gain_db"] == pytest.approx(19.5, abs=1e-3)
    assert figures["gain_err_db"] == pytest.approx(0.5, abs=1e-3)
    assert figures["decision_changes"] == 1
    assert figures["lsb_db"] == pytest.approx(0.35, abs=1e-3)
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-3)
    # a1 10 and a3 -40/3 put the intercept at 1 V on the pin, 2 V at the source, 10 mW
    assert figures["iip3_dbm"] == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("model_gain_db", [19.5, 20.5])
def test_gain_error_either_way(model_gain_db):
    figures = printed(rows_of(), model_gain_db=model_gain_db)
    assert figures["gain_err_db"] == pytest.approx(0.5, abs=1e-3)


def test_every_decision_change_counted():
    figures = printed(rows_of(lambda code: 1.0 if code in (5, 6, 20) else -1.0))
    assert figures["decision_changes"] == 4


# cubic term from two tones
def two_tone(a1, a3, lower_spur=0.0, upper_spur=0.0, stop=model.TONE_WINDOW[1]):
    """Pin and output of y = a1 x + a3 x^3, with spurs added at either product."""
    time = np.arange(round(stop / 5e-12) + 1) * 5e-12
    f1, f2 = model.TONES
    pin = sum(0.05 * np.cos(2 * np.pi * f * time) for f in model.TONES)
    output = a1 * pin + a3 * pin ** 3
    output += lower_spur * np.cos(2 * np.pi * (2 * f1 - f2) * time)
    output += upper_spur * np.cos(2 * np.pi * (2 * f2 - f1) * time)
    return time, output, pin


def test_cubic_of_a_cubic_amplifier():
    assert model.cubic_of(*two_tone(10.0, -2.0)) == pytest.approx(-2.0, rel=1e-6)


@pytest.mark.parametrize("side", ["lower", "upper"])
def test_cubic_from_the_larger_product(side):
    # a spur as large as the product and in phase with it doubles that side alone
    spur = 3 / 4 * 2.0 * 0.05 ** 3
    time, output, pin = two_tone(10.0, -2.0, **{f"{side}_spur": -spur})
    assert model.cubic_of(time, output, pin) == pytest.approx(-4.0, rel=1e-6)


def test_run_short_of_the_window_fails():
    with pytest.raises(ValueError, match="not within the data"):
        model.cubic_of(*two_tone(10.0, -2.0, stop=80e-9))


# inputs that must fail
def test_missing_result_fails():
    results = sweep_results(lambda code: 1.0)
    del results["compare_7"]
    with pytest.raises(SystemExit, match="^model: not measured: compare_7$"):
        model.sweep_rows(results, noise_codes())


def test_missing_noise_fails():
    results = sweep_results(lambda code: 1.0)
    del results[f"inoise_{CALIBRATED}"]
    with pytest.raises(SystemExit, match=f"^model: not measured: inoise_{CALIBRATED}$"):
        model.sweep_rows(results, noise_codes())


@pytest.mark.parametrize("density", [0.0, -1e-9])
def test_noise_not_positive_fails(density):
    results = sweep_results(lambda code: 1.0)
    results["inoise_4"] = density
    with pytest.raises(SystemExit, match="^model: a simulated noise density is not positive$"):
        model.sweep_rows(results, noise_codes())
