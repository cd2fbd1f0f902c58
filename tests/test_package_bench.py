import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import package  # noqa: E402

FREQUENCY = np.linspace(2.40e9, 2.48e9, package.BAND_POINTS)


def results_of(gains):
    return {f"gain_{index}": gain for index, gain in enumerate(gains)}


def test_band_of_the_deck():
    assert "ac lin {points} 2.40g 2.48g" in package.BAND
    assert FREQUENCY[package.CENTRE] == pytest.approx(2.44e9, rel=1e-12)


# gain at 2.44 GHz
def test_gain_on_a_sloped_band():
    # 12 dB at 2.40 GHz rising 0.5 dB every 10 MHz, so 14 dB at 2.44 GHz
    packaged = list(12 + 0.5 * (FREQUENCY - 2.40e9) / 10e6)
    gain_db, _ = package.band_figures(packaged, packaged)
    assert gain_db == pytest.approx(14.0, abs=1e-9)


def test_gain_with_a_peak_at_2_44_ghz():
    packaged = [10.0] * package.BAND_POINTS
    packaged[int(np.argmin(abs(FREQUENCY - 2.44e9)))] = 13.0
    gain_db, _ = package.band_figures(packaged, [10.0] * package.BAND_POINTS)
    assert gain_db == 13.0


# largest change over the band, the packaged gain below or above the ideal one
@pytest.mark.parametrize("fall, rise", [(0.3, 0.1), (0.1, 0.3)])
def test_gain_change_either_way(fall, rise):
    ideal = [14.0] * package.BAND_POINTS
    packaged = list(ideal)
    packaged[1] -= fall
    packaged[7] += rise
    _, change = package.band_figures(packaged, ideal)
    assert change == pytest.approx(max(fall, rise), abs=1e-12)


@pytest.mark.parametrize("edge", [0, -1])
def test_gain_change_at_a_band_edge(edge):
    ideal = [14.0] * package.BAND_POINTS
    packaged = list(ideal)
    packaged[edge] -= 0.2
    _, change = package.band_figures(packaged, ideal)
    assert change == pytest.approx(0.2, abs=1e-12)


# the band run's results
def test_gains_in_band_order():
    gains = [10 + index for index in range(package.BAND_POINTS)]
    scrambled = dict(reversed(list(results_of(gains).items())))
    assert package.band_gains(scrambled) == gains


def test_missing_gain_fails():
    results = results_of([14.0] * package.BAND_POINTS)
    del results["gain_4"]
    with pytest.raises(SystemExit, match="^package: not measured: gain_4$"):
        package.band_gains(results)
