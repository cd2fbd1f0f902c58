import math
import sys
from pathlib import Path

import numpy as np
import pytest

from script_runs import assert_fails, run_script

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from tools import noise_figure  # noqa: E402

SCRIPT = ROOT / "tools" / "noise_figure.py"

# 4 k T0 R with T0 = 290 K, V^2/Hz
DENSITY_50 = 4 * 1.380649e-23 * 290 * 50


@pytest.mark.parametrize("density, resistance, expected", [
    (DENSITY_50, 50.0, 2.0),
    (DENSITY_50, 25.0, 3.0),
    (DENSITY_50, 100.0, 1.5),
])
def test_known_factors(density, resistance, expected):
    assert noise_figure.noise_factor(density, resistance) == pytest.approx(expected, rel=1e-12)


def test_factors_of_an_array():
    factors = noise_figure.noise_factor(np.array([0.0, DENSITY_50, 3 * DENSITY_50]))
    assert factors == pytest.approx([1.0, 2.0, 4.0], rel=1e-12)


@pytest.mark.parametrize("resistance", [0.0, -0.0, -50.0, math.nan])
def test_source_resistance_not_positive_fails(resistance):
    with pytest.raises(ValueError, match="ohm is not positive$"):
        noise_figure.noise_factor(DENSITY_50, resistance)


def test_source_resistance_not_positive_fails_for_an_array():
    with pytest.raises(ValueError, match="ohm is not positive$"):
        noise_figure.noise_factor(np.array([DENSITY_50, 2 * DENSITY_50]), 0.0)


@pytest.mark.parametrize("resistance", [0, -50])
def test_script_refuses_a_source_resistance_not_positive(tmp_path, resistance):
    inoise = math.sqrt(DENSITY_50)
    (tmp_path / "n.txt").write_text(" frequency       inoise_spectrum\n"
                                    f" 1.00000000e+09  {inoise:.8e}\n"
                                    f" 1.00000000e+10  {inoise:.8e}\n")
    assert_fails(run_script(SCRIPT, tmp_path / "n.txt", "--rs", resistance), "noise_figure")
