import resource
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import bench_times  # noqa: E402

DECK_LOG = "No. of Data Rows : 17682\nefficiency_pct = 8.1e+01\nTotal analysis time (seconds) = 12.5\n\ncpu_time_s = 41.3\n"
COMMAND_LOG = "net_power_uw = 27.0\ncpu_time_s = 612.5\n"


def write_run(folder, bench, run, text, name="run.log"):
    log = folder / "spec" / bench / run / name
    log.parent.mkdir(parents=True)
    log.write_text(text)


def test_reads_deck_and_command_times():
    assert bench_times.run_seconds(DECK_LOG) == 41.3
    assert bench_times.run_seconds(COMMAND_LOG) == 612.5


@pytest.mark.parametrize("text", ["", "efficiency_pct = 80\n", "cpu_time_s = 1.0\ncpu_time_s = 2.0\n",
                                  "cpu_time_s = fast\n", "Total analysis time (seconds) = 30\n"])
def test_missing_or_garbled_time_fails(text):
    with pytest.raises(ValueError):
        bench_times.run_seconds(text)


def test_sums_per_bench_and_sorts_the_costliest_first(tmp_path):
    write_run(tmp_path, "flip", "tt_vcell_3.0", "cpu_time_s = 30\n")
    write_run(tmp_path, "flip", "tt_vcell_3.6", "cpu_time_s = 90\n")
    write_run(tmp_path, "bias", "tt", "cpu_time_s = 600\n")
    write_run(tmp_path, "polarity", "ss_cold", "cpu_time_s = 48\n")
    write_run(tmp_path, "polarity", "tt", "cpu_time_s = 24\n")
    write_run(tmp_path, "harvest", "tt", "no time here\n", "command.log")
    benches = bench_times.collect(tmp_path)
    assert benches["flip"] == {"tt_vcell_3.0": 30.0, "tt_vcell_3.6": 90.0}
    rows = bench_times.table(benches).splitlines()[2:]
    assert rows[0] == "| bias | 1 | 10.0 | 10.0 | 0 |"
    assert rows[1] == "| flip | 2 | 2.0 | 1.5 | 0 |"
    assert rows[2] == "| polarity | 2 | 1.2 | 0.8 | 0 |"
    assert rows[3] == "| harvest | 1 | 0.0 | none | 1 |"


def test_empty_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times.collect(tmp_path)


def test_cpu_time_wrapper_counts_children_and_keeps_the_status():
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 1.0: pass"
    done = subprocess.run(["bash", str(ROOT / "scripts/cpu_time.sh"), sys.executable, "-c", busy],
                          capture_output=True, text=True)
    assert done.returncode == 0
    seconds = bench_times.run_seconds(done.stdout)
    assert 0.9 <= seconds < 1.8
    failed = subprocess.run(["bash", str(ROOT / "scripts/cpu_time.sh"), "false"], capture_output=True, text=True)
    assert failed.returncode == 1


DECK = """* deck CPU time: two equal analyses with a reset between them
v1 a 0 pulse(0 1 0 1n 1n 1u 2u)
r1 a b 1k
c1 b 0 1n
.control
set norefvalue
tran 1n 0.3m
reset
tran 1n 0.3m
shell bash {script}
.endc
.end
"""


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def test_deck_cpu_time_counts_every_analysis(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(DECK.format(script=ROOT / "scripts/deck_cpu_time.sh"))
    before = child_cpu_seconds()
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    measured = child_cpu_seconds() - before
    assert done.returncode == 0
    seconds = bench_times.run_seconds(done.stdout)
    # CPU time, not wall time, so the bounds hold on a loaded machine; the second analysis alone
    # would read about half
    assert 0.8 * measured <= seconds <= measured + 0.05


def test_deck_cpu_time_outside_ngspice_gives_no_figure():
    done = subprocess.run(["bash", str(ROOT / "scripts/deck_cpu_time.sh")], capture_output=True, text=True)
    assert "no ngspice process" in done.stdout
    with pytest.raises(ValueError):
        bench_times.run_seconds(done.stdout)
