import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_sweeps  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# EQUATION
def test_equation_power_matches_the_budget():
    # 27.1 uW at 80% and 17.1 uW at 65%, 1 V into 3.3 V at 133 Hz and 23 nF
    assert model_sweeps.equation_power(133, 3.3, 1.0, 0.80) == pytest.approx(27.1e-6, abs=0.1e-6)
    assert model_sweeps.equation_power(133, 3.3, 1.0, 0.65) == pytest.approx(17.1e-6, abs=0.1e-6)


def test_equation_power_follows_amplitude_and_efficiency_upwards():
    assert model_sweeps.equation_power(133, 3.3, 1.2, 0.8) > model_sweeps.equation_power(133, 3.3, 0.8, 0.8)
    assert model_sweeps.equation_power(133, 3.3, 1.0, 0.9) > model_sweeps.equation_power(133, 3.3, 1.0, 0.7)


def test_equation_power_is_zero_when_the_flip_loses_more_than_the_swing():
    assert model_sweeps.equation_power(133, 3.3, 0.1, 0.7) == 0.0


# TIMING
def test_window_holds_whole_periods():
    assert model_sweeps.whole_window(133.0) == pytest.approx(8 / 133.0)
    assert model_sweeps.whole_window(1e3 / 6) == pytest.approx(0.06)


def test_forced_period_sets_a_share_of_the_half_period():
    # 246.4 clocks a period at 133 Hz, so half of the half period is 62 clocks
    assert model_sweeps.forced_period(0.5, 133.0) == 248
    assert model_sweeps.buildup_share(248, 133.0) == pytest.approx(0.503, abs=0.002)
    assert model_sweeps.forced_period(0.15, 133.0) == 72
    assert model_sweeps.buildup_share(72, 133.0) == pytest.approx(0.146, abs=0.002)


def test_forced_period_outside_the_code_fails():
    with pytest.raises(ValueError):
        model_sweeps.forced_period(2.5, 133.0)


# DEVIATION
@pytest.mark.parametrize("pairs", [[(97.0, 100.0), (101.0, 100.0)], [(101.0, 100.0), (97.0, 100.0)]])
def test_largest_deviation_keeps_the_larger_low_point(pairs):
    assert model_sweeps.largest_deviation(pairs) == pytest.approx(-0.03)


@pytest.mark.parametrize("pairs", [[(103.0, 100.0), (99.0, 100.0)], [(99.0, 100.0), (103.0, 100.0)]])
def test_largest_deviation_keeps_the_larger_high_point(pairs):
    assert model_sweeps.largest_deviation(pairs) == pytest.approx(0.03)


def test_largest_deviation_needs_a_positive_equation():
    with pytest.raises(ValueError):
        model_sweeps.largest_deviation([(1.0, 0.0)])


# MODEL OUTPUT
GOOD = "model_power_w = 2.703860e-05\nquarter_code = 62\nflips_in_window = 16\npeak_v = 3.7200\n$finish\n"


def test_model_output_is_read():
    figures = model_sweeps.parse_model_output(GOOD)
    assert figures == {"model_power_w": pytest.approx(27.0386e-6), "quarter_code": 62, "flips_in_window": 16,
                       "peak_v": pytest.approx(3.72)}


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("quarter_code = 62\n", ""),
    GOOD + "model_power_w = 1e-05\n",
    GOOD.replace("2.703860e-05", "nan?"),
    GOOD.replace("2.703860e-05", "nan"),
    GOOD.replace("= 16", "= x"),
])
def test_model_output_missing_or_garbled_fails(text):
    with pytest.raises(ValueError):
        model_sweeps.parse_model_output(text)


def test_model_run_without_a_binary_fails(tmp_path):
    with pytest.raises(RuntimeError):
        model_sweeps.run_model(tmp_path / "missing.vvp")


# VALUES TABLE
def test_transistor_points_from_the_values_table():
    points = model_sweeps.transistor_points(model_sweeps.read_values(CASES / "values_small.csv"))
    assert points["tt"]["harvest_uw"] == pytest.approx(24.7)
    assert points["ff_hot"]["harvest_uw"] == pytest.approx(21.5)
    assert points["ss_hot"]["harvest_netlist"] == "extracted"
    assert points["ss_cold"]["harvest_netlist"] == "schematic"
    assert points["tt"]["flip_pct"] == {3.0: pytest.approx(80.0), 3.6: pytest.approx(84.0)}
    assert points["tt"]["flip_netlist"] == "extracted/schematic"
    assert points["tt"]["eta"] == pytest.approx(0.82)
    assert points["ss_hot"]["eta"] == pytest.approx(0.78)


@pytest.mark.parametrize("name", ["values_no_harvest.csv", "values_bad_netlist.csv", "values_bad_number.csv",
                                  "values_nan.csv", "flip_sim_print.txt"])
def test_values_table_missing_or_garbled_fails(name):
    with pytest.raises(ValueError):
        model_sweeps.transistor_points(model_sweeps.read_values(CASES / name))


def test_values_table_absent_fails(tmp_path):
    with pytest.raises(OSError):
        model_sweeps.read_values(tmp_path / "values.csv")
