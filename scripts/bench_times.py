#!/usr/bin/env python3
"""CPU time of every bench run in a sign-off output folder, summed per bench, as a Markdown table."""
import re
import sys
from pathlib import Path

# printed by scripts/deck_cpu_time.sh at the end of a deck, and by scripts/cpu_time.sh around a command
# bench; ngspice's own "Total analysis time" is the elapsed time of the last analysis since a reset, so it
# is not read
CPU_TIME = re.compile(r"(?m)^cpu_time_s = (\S+)\s*$")


def run_seconds(log_text):
    """CPU seconds of one run from its log."""
    found = CPU_TIME.findall(log_text)
    if len(found) != 1:
        raise ValueError(f"{len(found)} CPU times in the log, expected one")
    return float(found[0])


def collect(folder):
    """{bench: {run: seconds or None}} from folder/spec/BENCH/RUN/run.log, or command.log for a command bench."""
    logs = sorted(Path(folder).glob("spec/*/*/run.log")) + sorted(Path(folder).glob("spec/*/*/command.log"))
    if not logs:
        raise FileNotFoundError(f"no run logs under {folder}/spec")
    benches = {}
    for log in logs:
        try:
            seconds = run_seconds(log.read_text(errors="replace"))
        except ValueError:
            seconds = None
        benches.setdefault(log.parent.parent.name, {})[log.parent.name] = seconds
    return benches


def table(benches):
    lines = ["| Bench | Runs | CPU time, all runs (min) | Longest run (min) | Runs without a record |",
             "|---|---|---|---|---|"]
    for bench, runs in sorted(benches.items(), key=lambda item: -sum(value or 0 for value in item[1].values())):
        known = [value for value in runs.values() if value is not None]
        longest = f"{max(known) / 60:.1f}" if known else "none"
        lines.append(f"| {bench} | {len(runs)} | {sum(known) / 60:.1f} | {longest} | {len(runs) - len(known)} |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bench_times.py SIGNOFF_OUTPUT_FOLDER")
    try:
        print(table(collect(sys.argv[1])))
    except (OSError, ValueError) as error:
        sys.exit(f"bench_times: {error}")
