import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_bench  # noqa: E402


def test_flip_efficiency_matches_the_budget():
    # The inductor alone keeps 92.5%, 26.8 ohm of loop leaves the specification's 65%.
    assert model_bench.flip_efficiency(4.89) == pytest.approx(0.925, abs=0.002)
    assert model_bench.flip_efficiency(26.8) == pytest.approx(0.65, abs=0.003)
    assert model_bench.flip_efficiency(10.0) > model_bench.flip_efficiency(20.0)


def test_weighted_resistance_of_a_flat_switch_is_its_resistance():
    levels = np.linspace(0, 3.3, 34)
    assert model_bench.weighted_resistance(levels, np.full(34, 5.0), 3.3) == pytest.approx(5.0)


def test_weighted_resistance_of_a_linear_switch():
    # R = a v gives a vcell 2 / (3 pi) over a flip.
    levels = np.linspace(0, 3.3, 331)
    value = model_bench.weighted_resistance(levels, 2.0 * levels, 3.3, points=4000)
    assert value == pytest.approx(2.0 * 3.3 * 2 / (3 * math.pi), rel=1e-3)


def test_weighted_resistance_weights_high_and_low_ends_differently():
    levels = np.linspace(0, 3.3, 34)
    rising = model_bench.weighted_resistance(levels, np.linspace(1.0, 9.0, 34), 3.3)
    falling = model_bench.weighted_resistance(levels, np.linspace(9.0, 1.0, 34), 3.3)
    # Half of the flip is spent with the pin at VSS, so the resistance there counts most.
    assert rising < falling


def test_flip_figure_reads_one_value():
    assert model_bench.flip_figure("x\nefficiency_pct = 78.5\nflips = 1\n") == pytest.approx(78.5)


@pytest.mark.parametrize("text", ["", "efficiency_pct = 70\nefficiency_pct = 71\n", "efficiency_pct = abc\n"])
def test_flip_figure_rejects_missing_or_garbled(text):
    with pytest.raises(ValueError):
        model_bench.flip_figure(text)
