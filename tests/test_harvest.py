import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import harvest  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_average_of_a_ramp_on_uneven_steps():
    time = np.array([0.0, 0.1, 0.15, 0.7, 1.0])
    assert harvest.average(time, 2.0 * time, 0.0, 1.0) == pytest.approx(1.0)
    assert harvest.average(time, 2.0 * time, 0.5, 1.0) == pytest.approx(1.5)


def test_average_of_a_rectified_sine_is_two_over_pi():
    time = np.sort(np.concatenate((np.linspace(0, 0.02, 2001), np.random.default_rng(1).uniform(0, 0.02, 300))))
    current = np.abs(np.sin(2 * math.pi * 100 * time))
    assert harvest.average(time, current, 0.0, 0.02) == pytest.approx(2 / math.pi, rel=1e-4)


def test_average_window_outside_the_run_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(ValueError):
        harvest.average(time, time, 0.5, 1.5)
    with pytest.raises(ValueError):
        harvest.average(time, time, 0.8, 0.2)


def test_powers_signs():
    # 10 uA into the cell at 3.3 V, 1 uA drawn from a 1.8 V supply in the analog part and 0.5 uA in the logic.
    gross, control, net = harvest.powers(10e-6, 3.3, -1e-6, -0.5e-6, 1.8)
    assert gross == pytest.approx(33e-6)
    assert control == pytest.approx(2.7e-6)
    assert net == pytest.approx(30.3e-6)
    # A cell that discharges gives negative gross power, never a harvest.
    gross, _, net = harvest.powers(-10e-6, 3.3, -1e-6, -0.5e-6, 1.8)
    assert gross < 0 and net < gross


def test_count_edges_counts_rising_only():
    values = np.array([0, 1, 1, 0, 0, 1, 0, 1])
    assert harvest.count_edges(values, 0.5) == 3
    assert harvest.count_edges(values[::-1], 0.5) == 2


def test_own_flips_needs_a_cond_fall_just_before():
    time = np.arange(0.0, 10.0, 0.01)
    cond = ((time > 1.0) & (time < 2.0)) | ((time > 5.0) & (time < 6.0))
    flip_req = ((time > 2.05) & (time < 2.15)) | ((time > 4.0) & (time < 4.1)) | ((time > 6.5) & (time < 6.6))
    # 2.05 follows the fall at 2.0; 4.0 follows none; 6.5 is 0.5 after the fall at 6.0
    assert harvest.own_flips(time, flip_req * 1.8, cond * 1.8, 0.9, 0.2) == 2
    assert harvest.own_flips(time, flip_req * 1.8, cond * 1.8, 0.9, 0.6) == 1


def test_own_flips_counts_a_cond_rise_as_no_fall():
    time = np.arange(0.0, 4.0, 0.01)
    cond = time > 1.95
    flip_req = (time > 2.0) & (time < 2.1)
    assert harvest.own_flips(time, flip_req * 1.8, cond * 1.8, 0.9, 0.2) == 1
    assert harvest.own_flips(time, flip_req * 1.8, ~cond * 1.8, 0.9, 0.2) == 0


def test_own_flips_rejects_unequal_signals():
    time = np.arange(0.0, 1.0, 0.1)
    with pytest.raises(ValueError):
        harvest.own_flips(time, time[:-1], time, 0.5, 0.1)


def test_read_columns_known_file():
    table = harvest.read_columns(CASES / "wrdata_two_signals.txt", ["a", "b"])
    assert list(table["time"]) == [0.0, 1e-6, 2e-6]
    assert list(table["b"]) == [-1.0, -2.0, -3.5]


@pytest.mark.parametrize("name", ["wrdata_garbled.txt", "wrdata_short.txt", "wrdata_backwards.txt"])
def test_read_columns_rejects_bad_files(name):
    with pytest.raises(ValueError):
        harvest.read_columns(CASES / name, ["a", "b"])


def test_read_columns_rejects_wrong_signal_count():
    with pytest.raises(ValueError):
        harvest.read_columns(CASES / "wrdata_two_signals.txt", ["a"])


def test_read_columns_missing_file():
    with pytest.raises(OSError):
        harvest.read_columns(CASES / "no_such_file.txt", ["a"])


def test_kit_subcircuits_skips_cells_already_defined():
    deck = "x1 a 0 0 v v y sky130_fd_sc_hd__buf_2\nx2 a 0 0 v v y sky130_fd_sc_hd__inv_1\n"
    netlist = ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n.ends\n"
    text = harvest.kit_subcircuits(deck, netlist)
    assert ".subckt sky130_fd_sc_hd__buf_2 " in text.lower()
    assert "sky130_fd_sc_hd__inv_1 " not in text.lower()


def test_kit_subcircuits_unknown_cell_fails():
    with pytest.raises(ValueError):
        harvest.kit_subcircuits("x1 a sky130_fd_sc_hd__nokit_9\n", "")


def test_scenario_segments_and_amplitude_steps():
    import scenario
    time = np.linspace(0, 0.03, 3001)
    power = np.where(time < 0.01, 0.0, 5e-6)
    assert scenario.segment_powers(time, power, [0.0, 0.01, 0.03]) == pytest.approx([0.0, 5.0], abs=0.01)
    text = scenario.amplitude_steps([0.8, 1.2], 0.01)
    times = [float(word) for word in text.split("pwl(")[1].split(")")[0].split()[0::2]]
    assert times == sorted(times) and times[-1] == pytest.approx(0.02)
