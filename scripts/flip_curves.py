#!/usr/bin/env python3
"""Flip efficiency against cell voltage at every corner, schematic and extracted switch matrix."""
import argparse
import csv
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CELL_VOLTAGES = [3.0, 3.3, 3.6]
NETLISTS = ["extracted", "schematic"]
LIMIT_PCT = 65.0
COLUMNS = ["corner", "vcell_v", "netlist", "efficiency_pct"]


# PARSING
def read_efficiencies(text, corner, voltages):
    """{vcell: efficiency_pct} from the lines that signoff sim prints for the flip bench."""
    found = {}
    for voltage in voltages:
        pattern = rf"(?m)^flip {re.escape(corner)} vcell={voltage:.1f}: (.*)$"
        lines = re.findall(pattern, text)
        if len(lines) != 1:
            raise ValueError(f"{len(lines)} flip lines for {corner} at {voltage:.1f} V, expected one")
        values = re.findall(r"(?:^|, )efficiency_pct=([^,\s]+)", lines[0])
        if len(values) != 1:
            raise ValueError(f"no single efficiency_pct for {corner} at {voltage:.1f} V")
        found[voltage] = float(values[0])
        if not math.isfinite(found[voltage]):
            raise ValueError(f"efficiency_pct reads {values[0]} for {corner} at {voltage:.1f} V")
    return found


def simulated_netlist(text):
    """'schematic' or 'extracted' for flip_switch, from signoff's closing note of a run."""
    notes = re.findall(r"(?m)^Not a sign-off\.(.*)$", text)
    if len(notes) != 1:
        raise ValueError("signoff printed no single closing note")
    schematic = re.search(r"Schematic of ([^;]*)", notes[0])
    cells = [cell.strip() for cell in schematic.group(1).split(",")] if schematic else []
    return "schematic" if "flip_switch" in cells else "extracted"


# RUNS
def simulate(corner, netlist, folder):
    """One signoff sim of the flip bench over the cell voltages, with the CPU seconds it took."""
    command = ["signoff", "sim", "signoff/haivolt.toml", "flip", "--corner", corner,
               "--at", "vcell=" + ",".join(f"{voltage:.1f}" for voltage in CELL_VOLTAGES),
               "--samples", "0", "-j", str(len(os.sched_getaffinity(0))),
               "--out", str(folder / f"{corner}_{netlist}")]
    if netlist == "schematic":
        command.append("--schematic")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    (folder / f"{corner}_{netlist}.txt").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"signoff sim failed at {corner} ({netlist}), see {folder}/{corner}_{netlist}.txt")
    if simulated_netlist(done.stdout) != netlist:
        raise RuntimeError(f"signoff did not simulate the {netlist} switch matrix at {corner}")
    return read_efficiencies(done.stdout, corner, CELL_VOLTAGES), seconds


# TABLE AND PLOT
def write_table(path, rows, heading):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {heading}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["corner"], f"{row['vcell_v']:.1f}", row["netlist"], f"{row['efficiency_pct']:.2f}"])


def read_table(path):
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise ValueError(f"{path} has no heading line")
    reader = csv.DictReader(lines[1:])
    if reader.fieldnames != COLUMNS:
        raise ValueError(f"{path} has columns {reader.fieldnames}, expected {COLUMNS}")
    rows = []
    for record in reader:
        if record["netlist"] not in NETLISTS or record["corner"] not in CORNERS:
            raise ValueError(f"{path}: unknown corner or netlist in {record}")
        rows.append({"corner": record["corner"], "vcell_v": float(record["vcell_v"]),
                     "netlist": record["netlist"], "efficiency_pct": float(record["efficiency_pct"])})
    return rows


def plot(rows, target):
    figure, axis = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    colors = dict(zip(CORNERS, ["tab:blue", "tab:green", "tab:red", "tab:orange"]))
    for corner in CORNERS:
        for netlist, style in [("extracted", "-o"), ("schematic", "--x")]:
            points = sorted((row["vcell_v"], row["efficiency_pct"]) for row in rows
                            if row["corner"] == corner and row["netlist"] == netlist)
            if points:
                axis.plot(*zip(*points), style, color=colors[corner], markersize=4, linewidth=1,
                          label=f"{corner}, {netlist}")
    axis.axhline(LIMIT_PCT, color="black", linewidth=0.8, linestyle=":")
    axis.text(3.0, LIMIT_PCT + 0.3, "limit 65%", fontsize=7)
    axis.set_xlabel("cell voltage (V)")
    axis.set_ylabel("flip efficiency (%)")
    axis.set_title("Flip bench, worse polarity", fontsize=9)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/flip_curves", help="folder for signoff's output")
    parser.add_argument("--table", default="doc/curves/flip_efficiency.csv")
    parser.add_argument("--plot", default="doc/curves/flip_efficiency.png")
    parser.add_argument("--plot-only", action="store_true", help="plot an existing table")
    arguments = parser.parse_args()

    if arguments.plot_only:
        plot(read_table(arguments.table), arguments.plot)
        return

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                            cwd=ROOT).stdout.strip()
    if subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode:
        commit += " with uncommitted changes"

    folder = ROOT / arguments.runs
    folder.mkdir(parents=True, exist_ok=True)
    rows, total = [], 0.0
    for corner in CORNERS:
        for netlist in NETLISTS:
            efficiencies, seconds = simulate(corner, netlist, folder)
            total += seconds
            print(f"{corner} {netlist}: " + ", ".join(f"{voltage:.1f} V {value:.2f}%" for voltage, value
                                                    in efficiencies.items()) + f" ({seconds:.0f} CPU-s)")
            rows += [{"corner": corner, "vcell_v": voltage, "netlist": netlist, "efficiency_pct": value}
                     for voltage, value in efficiencies.items()]

    heading = (f"Written by make flip-curves (scripts/flip_curves.py) on commit {commit}: signoff sim "
               f"signoff/haivolt.toml flip --samples 0, {total / 60:.1f} CPU-minutes")
    Path(arguments.table).parent.mkdir(parents=True, exist_ok=True)
    write_table(arguments.table, rows, heading)
    plot(rows, arguments.plot)
    print(f"flip curves: {len(rows)} points, {total / 60:.1f} CPU-minutes")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"flip_curves: {error}")
