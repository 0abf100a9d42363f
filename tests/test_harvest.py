import math
import re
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


SWITCHES = ["on_p", "on_n", "flip_req", "discharge"]


def switch_run(name):
    run = harvest.read_columns(CASES / name, SWITCHES)
    return [run[key] for key in ["time"] + SWITCHES]


def closures(time, spans):
    """1.8 V while time lies in any (start, stop) span, with no ramp."""
    return 1.8 * np.any([(time >= start) & (time < stop) for start, stop in spans], axis=0)


def test_high_intervals_interpolates_and_keeps_open_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    spans = harvest.high_intervals(time, np.array([0.0, 2.0, 2.0, 0.0, 0.0]), 1.0)
    assert np.ravel(spans) == pytest.approx([0.5, 2.5])
    spans = harvest.high_intervals(time, np.array([2.0, 0.0, 0.0, 1.5, 2.0]), 1.0)
    assert np.ravel(spans) == pytest.approx([0.0, 0.5, 2.0 + 2 / 3, 4.0])


def test_both_on_counts_a_closure_during_discharge():
    # Flip at 10 us, 45 ns closure at the FLIP_REQ fall, 20 us of closure during DISCHARGE. A
    # discharge leaves SP and SN open, so its closure is the longest fault.
    time, on_p, on_n, flip_req, _ = switch_run("wrdata_switches.txt")
    assert harvest.both_on(time, on_p, on_n, flip_req, 0.9) == pytest.approx(20.01e-6, abs=1e-9)


def test_both_on_flip_is_only_the_closure_at_the_request():
    # the same run up to 59 us, before DISCHARGE rises
    time, on_p, on_n, flip_req, _ = switch_run("wrdata_switches.txt")
    early = time < 59e-6
    time, on_p, on_n, flip_req = time[early], on_p[early], on_n[early], flip_req[early]
    assert harvest.both_on(time, on_p, on_n, flip_req, 0.9) == pytest.approx(45e-9, abs=0.1e-9)
    assert harvest.both_on(time, on_p, on_n, flip_req, 0.9, flip_close=5e-9) == pytest.approx(6.98e-6, abs=1e-9)
    assert harvest.both_on(time, on_p, on_n, np.zeros_like(time), 0.9) == pytest.approx(6.98e-6, abs=1e-9)


@pytest.mark.parametrize("order", [(30e-9, 60e-9), (60e-9, 30e-9)])
def test_both_on_picks_the_longest_closure(order):
    time = np.arange(0.0, 100e-6, 1e-9)
    first, second = order
    flip_req = closures(time, [(10e-6, 40e-6)])
    on = closures(time, [(10.02e-6, 17e-6), (25e-6, 25e-6 + first), (50e-6, 50e-6 + second)])
    assert harvest.both_on(time, on, on, flip_req, 0.9) == pytest.approx(60e-9, abs=2e-9)


def test_both_on_needs_both_switches():
    time = np.arange(0.0, 10e-6, 1e-9)
    on_p = closures(time, [(2e-6, 2.2e-6)])
    on_n = closures(time, [(2.1e-6, 2.5e-6)])
    idle = np.zeros_like(time)
    assert harvest.both_on(time, on_p, on_n, idle, 0.9) == pytest.approx(100e-9, abs=2e-9)
    assert harvest.both_on(time, on_p, idle, idle, 0.9) == 0.0


def test_both_on_missing_signal_fails():
    with pytest.raises(ValueError):
        harvest.read_columns(CASES / "wrdata_switches_no_on_n.txt", SWITCHES)


def test_both_on_rejects_garbled_signals():
    time, on_p, on_n, flip_req, _ = switch_run("wrdata_switches.txt")
    with pytest.raises(ValueError):
        harvest.both_on(time, on_p[:-1], on_n, flip_req, 0.9)
    broken = on_n.copy()
    broken[5] = np.nan
    with pytest.raises(ValueError):
        harvest.both_on(time, on_p, broken, flip_req, 0.9)
    with pytest.raises(ValueError):
        harvest.both_on(time[::-1], on_p, on_n, flip_req, 0.9)
    with pytest.raises(ValueError):
        harvest.both_on(time[:1], on_p[:1], on_n[:1], flip_req[:1], 0.9)


def test_reset_after_request_takes_the_nth_request():
    import scenario
    time = np.arange(0.0, 100e-6, 10e-9)
    flip_req = closures(time, [(10e-6, 20e-6), (30e-6, 33e-6), (50e-6, 60e-6)])
    rst_n = closures(time, [(5e-6, 33e-6), (40e-6, 100e-6)])
    request, reset = scenario.reset_after_request(time, flip_req, rst_n, 0.9, 2)
    assert (request, reset) == pytest.approx((30e-6, 33e-6), abs=20e-9)
    with pytest.raises(ValueError):
        scenario.reset_after_request(time, flip_req, rst_n, 0.9, 3)
    with pytest.raises(ValueError):
        scenario.reset_after_request(time, flip_req, rst_n, 0.9, 4)


def test_reset_in_flip_counts_its_stages():
    import scenario
    text = scenario.reset_in_flip(1.8, 5, 3e-6, 1e-4)
    assert len(re.findall(r"(?m)^atrigger\d+ ", text)) == 5
    assert "aassert d_armed5 " in text and "rise_delay=3.000000e-06" in text and "rise_delay=1.030000e-04" in text


def test_merge_record_keeps_the_other_runs():
    import scenario
    old = "# Written by make review-runs, on commit 1111111.\n## first\nfirst tt: a=1\n## second\nsecond tt: b=2\n"
    text = scenario.merge_record(old, {"second": "second tt: b=3\n", "third": "third tt: c=4\n"}, "2222222")
    assert text.splitlines()[1:] == ["## first", "On commit 1111111.", "first tt: a=1",
                                     "## second", "On commit 2222222.", "second tt: b=3",
                                     "## third", "On commit 2222222.", "third tt: c=4"]
    assert scenario.merge_record(text, {}, "3333333") == text


def test_merge_record_rejects_a_record_without_commits():
    import scenario
    with pytest.raises(ValueError):
        scenario.merge_record("# Review runs\n## first\nfirst tt: a=1\n", {}, "2222222")
    with pytest.raises(ValueError):
        scenario.merge_record("first tt: a=1\n", {}, "2222222")


def test_pin_extremes_over_the_mask_only():
    import scenario
    time = np.arange(5.0)
    run = {"time": time, "vp": np.array([0.0, 4.0, 1.0, 0.0, 9.0]), "vn": np.array([0.0, 0.0, -0.4, 0.0, -9.0]),
           "la": np.zeros(5), "lb": np.array([0.0, 0.0, 0.0, 3.9, 0.0]), "vout": np.array([3.3, 3.3, 3.3, 3.0, 3.3])}
    mask = time < 4
    assert scenario.pin_extremes(run, mask) == pytest.approx((4.0, -0.4, 0.9))
    with pytest.raises(ValueError):
        scenario.pin_extremes(run, time > 9)


def test_phase_at_trough_puts_the_current_at_its_negative_peak():
    # a quarter period after t = 0 the phase is 90 degrees less, and -90 degrees at t = 0 would be a
    # positive peak, so a sign or a quarter-period slip changes both answers
    assert harvest.phase_at_trough(0.0) == pytest.approx(270.0)
    assert harvest.phase_at_trough(0.25 / harvest.FREQUENCY) == pytest.approx(180.0)
    for time in (harvest.DISCHARGE_END, 3.1e-3):
        phase = math.radians(harvest.phase_at_trough(time))
        assert math.sin(2 * math.pi * harvest.FREQUENCY * time + phase) == pytest.approx(-1.0)


def test_piezo_source_writes_the_phase():
    line = harvest.piezo_source(1.0, phase=255.9165)
    assert line.split()[-1] == "255.9165)"
    assert harvest.piezo_source(0.8).endswith(" 90.0000)")


def test_phase_at_reversal_puts_the_current_falling_through_zero():
    for time in (0.0, harvest.WARM_REVERSAL, 2.9e-3):
        phase = math.radians(harvest.phase_at_reversal(time))
        angle = 2 * math.pi * harvest.FREQUENCY * time + phase
        assert math.sin(angle) == pytest.approx(0.0, abs=1e-9)
        assert math.cos(angle) == pytest.approx(-1.0)       # falling, not rising
    # a positive current into VP before the reversal, as in conduction from VP
    phase = math.radians(harvest.phase_at_reversal(harvest.WARM_REVERSAL))
    assert math.sin(phase) > 0


def test_rise_times_skip_a_signal_high_from_the_start():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    values = np.array([1.0, 1.0, 0.0, 0.0, 1.0, 1.0])
    assert harvest.rise_times(time, values, 0.5) == pytest.approx([3.5])
    assert harvest.rise_times(time, values, 0.5, after=3.6) == []
    assert harvest.rise_times(time, 1.0 - values, 0.5) == pytest.approx([1.5])


def test_cosim_deck_names_the_sequencer_library():
    for sequencer in ("harvest_cosim", "harvest_cosim_warm"):
        deck = harvest.cosim_deck("header.spice", "netlist.spice", 1.8, 1e-3, sequencer=sequencer)
        models = [line for line in deck.splitlines() if "d_cosim" in line]
        assert models == [f'.model sequencer d_cosim simulation="{harvest.ROOT}/build/logic/{sequencer}.so"']
