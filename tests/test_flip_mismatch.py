import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import flip_mismatch  # noqa: E402

LOG = (Path(__file__).resolve().parent / "cases" / "flip_mismatch_run.log").read_text()


def write_run(folder, name, text):
    run = folder / "spec" / "flip" / name
    run.mkdir(parents=True)
    (run / "run.log").write_text(text)


def with_figures(**figures):
    text = LOG
    for name, value in figures.items():
        line = next(line for line in text.splitlines() if line.startswith(name + " = "))
        text = text.replace(line + "\n", f"{name} = {value}\n")
    return text


def test_reads_every_flip_of_a_run():
    cases = flip_mismatch.read_cases(LOG)
    assert [label for label, _ in cases] == ["VP high", "VN high", "0.8 V", "0.2 V"]
    high_p, high_n, low, tiny = (figures for _, figures in cases)
    assert high_p == pytest.approx({"closures": 1, "efficiency_pct": 80.745766667, "la_min_v": -0.05910388,
                                    "lb_min_v": 0.00244288, "la_headroom_v": 0.839147, "lb_headroom_v": 1.067376})
    assert high_n["la_min_v"] == pytest.approx(0.002433608)
    assert high_n["lb_min_v"] == pytest.approx(-0.0591306)
    assert low["efficiency_pct"] == pytest.approx(82.6758)
    assert low["lb_min_v"] == pytest.approx(-0.02919542)
    assert tiny == pytest.approx({"closures": 1, "efficiency_pct": 81.071, "la_min_v": 0.3869,
                                  "lb_min_v": 0.3772826, "la_headroom_v": 2.874939, "lb_headroom_v": 2.873438})


@pytest.mark.parametrize("text", [
    "",
    LOG.replace("tiny_lb_headroom_v = 2.8734380000e+00\n", ""),
    LOG + "low_flips = 2.0000000000e+00\n",
    LOG.replace("la_min_p_v = -5.910388000e-02", "la_min_p_v = -5.9l0388000e-02"),
    LOG.replace("efficiency_n_pct = 8.0747566667e+01", "efficiency_n_pct = nan"),
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(ValueError):
        flip_mismatch.read_cases(text)


@pytest.mark.parametrize("order", [[-0.35, -0.10], [-0.10, -0.35]])
def test_lowest_figures_and_closures_in_either_order(tmp_path, order):
    for sample, low_la in enumerate(order, start=1):
        write_run(tmp_path, f"ss_cold_tiny_flip_1.0_vcell_3.6_sample_{sample}",
                  with_figures(low_la_min_v=low_la, flips_n=1 + sample, tiny_lb_headroom_v=-0.1 * sample))
    text, missing = flip_mismatch.record([("ss_cold", 3.6)], 2, [tmp_path])
    worst = order.index(-0.35) + 1
    assert missing == 0
    assert "## ss_cold, 3.6 V cell" in text
    assert f"lowest LA: -0.350 V (sample {worst}, 0.8 V)" in text
    assert "least LB headroom: -0.200 V (sample 2, 0.2 V)" in text
    assert "2 closures: sample 1 VN high" in text
    assert "3 closures: sample 2 VN high" in text
    assert "1 closure: 6 flips" in text


def test_points_are_kept_apart(tmp_path):
    write_run(tmp_path, "ss_hot_vcell_3.0_sample_1", with_figures(tiny_la_min_v=-0.5))
    write_run(tmp_path, "ss_hot_vcell_3.6_sample_1", LOG)
    text, missing = flip_mismatch.record([("ss_hot", 3.0), ("ss_hot", 3.6)], 1, [tmp_path])
    first, second = text.split("## ss_hot, 3.6 V cell")
    assert "lowest LA: -0.500 V (sample 1, 0.2 V)" in first
    assert "VP high" in first
    assert "lowest LA: -0.059 V (sample 1, VP high)" in second


def test_missing_run_and_figures_are_recorded_and_counted(tmp_path):
    write_run(tmp_path, "tt_vcell_3.6_sample_1", LOG)
    write_run(tmp_path, "tt_vcell_3.6_sample_3", LOG.replace("flips_p = 1.0000000000e+00\n", ""))
    text, missing = flip_mismatch.record([("tt", 3.6)], 3, [tmp_path])
    assert missing == 2
    assert "2      no figures: no run folder" in text
    assert "3      no figures: flips_p printed 0 times, expected once" in text


@pytest.mark.parametrize("names", [["corner_x_vcell_3.0_sample_1"], ["tt_sample_1"],
                                   ["tt_vcell_3.0_sample_1", "tt_pins_only_0_vcell_3.0_sample_1"]])
def test_unknown_or_repeated_run_folder_fails(tmp_path, names):
    for name in names:
        write_run(tmp_path, name, LOG)
    with pytest.raises(ValueError):
        flip_mismatch.record([("tt", 3.0)], 1, [tmp_path])


def test_command_writes_the_record_and_fails_on_a_missing_sample(tmp_path):
    write_run(tmp_path, "ff_hot_vcell_3.0_sample_1", LOG)
    command = [sys.executable, str(ROOT / "scripts" / "flip_mismatch.py"), str(tmp_path),
               "--point", "ff_hot:3.0", "--samples"]
    done = subprocess.run(command + ["1"], capture_output=True, text=True)
    assert done.returncode == 0 and "## ff_hot, 3.0 V cell" in done.stdout
    done = subprocess.run(command + ["2"], capture_output=True, text=True)
    assert done.returncode != 0 and "2      no figures: no run folder" in done.stdout
