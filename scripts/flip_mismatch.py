#!/usr/bin/env python3
"""Closures, efficiency and pin extremes of every flip in the flip bench's mismatch runs, per sample."""
import argparse
import math
import re
import sys
from pathlib import Path

# figure names that the flip bench prints for each flip
CASES = [
    ("VP high", "flips_p", "efficiency_p_pct", "la_min_p_v", "lb_min_p_v", "la_headroom_p_v", "lb_headroom_p_v"),
    ("VN high", "flips_n", "efficiency_n_pct", "la_min_n_v", "lb_min_n_v", "la_headroom_n_v", "lb_headroom_n_v"),
    ("0.8 V", "low_flips", "low_efficiency_pct", "low_la_min_v", "low_lb_min_v", "low_la_headroom_v",
     "low_lb_headroom_v"),
    ("0.2 V", "tiny_flips", "tiny_efficiency_pct", "tiny_la_min_v", "tiny_lb_min_v", "tiny_la_headroom_v",
     "tiny_lb_headroom_v"),
]
COLUMNS = ["closures", "efficiency_pct", "la_min_v", "lb_min_v", "la_headroom_v", "lb_headroom_v"]
FORMATS = {"closures": "{:>10g}", "efficiency_pct": "{:>16.2f}"}
LOWEST = {"la_min_v": "lowest LA", "lb_min_v": "lowest LB", "la_headroom_v": "least LA headroom",
          "lb_headroom_v": "least LB headroom"}

FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*(\S+)\s*$")
SAMPLE_RUN = re.compile(r"_sample_(\d+)$")
CELL_VOLTAGE = re.compile(r"(?:^|_)vcell_(\d+(?:\.\d+)?)(?:_|$)")


# PARSING
def read_cases(log_text):
    """[(case, {column: value})] of one run from its log; ValueError if a figure is missing or garbled."""
    printed = {}
    for name, value in FIGURE.findall(log_text):
        printed.setdefault(name, []).append(value)
    cases = []
    for label, *names in CASES:
        figures = {}
        for column, name in zip(COLUMNS, names):
            values = printed.get(name, [])
            if len(values) != 1:
                raise ValueError(f"{name} printed {len(values)} times, expected once")
            try:
                figures[column] = float(values[0])
            except ValueError:
                raise ValueError(f"{name} reads {values[0]}") from None
            if not math.isfinite(figures[column]):
                raise ValueError(f"{name} reads {values[0]}")
        cases.append((label, figures))
    return cases


def find_runs(folders, corners):
    """{(corner, vcell, sample): run folder} of every sampled flip run under folder/spec/flip."""
    runs = {}
    for folder in folders:
        for run in sorted(Path(folder).glob("spec/flip/*_sample_*")):
            match = SAMPLE_RUN.search(run.name)
            corner = next((name for name in corners if run.name.startswith(name + "_")), None)
            voltage = CELL_VOLTAGE.search(run.name[len(corner):]) if corner else None
            if not match or not voltage:
                raise ValueError(f"run folder {run} names no known corner and cell voltage")
            key = (corner, float(voltage.group(1)), int(match.group(1)))
            if key in runs:
                raise ValueError(f"two runs of {key[0]} at {key[1]} V, sample {key[2]}: {runs[key]} and {run}")
            runs[key] = run
    return runs


# RECORD
def point_section(corner, voltage, samples, runs):
    """Lines of one corner and cell voltage, and the number of samples without figures."""
    lines = [f"## {corner}, {voltage:.1f} V cell", "",
             f"{'sample':<7}{'flip':<9}{'closures':>10}" + "".join(f"{column:>16}" for column in COLUMNS[1:])]
    lowest = {column: None for column in LOWEST}
    closures = {}
    failed = []
    for sample in range(1, samples + 1):
        run = runs.get((corner, voltage, sample))
        try:
            if run is None:
                raise ValueError("no run folder")
            cases = read_cases((run / "run.log").read_text(errors="replace"))
        except (OSError, ValueError) as error:
            failed.append(f"sample {sample} ({error})")
            lines.append(f"{sample:<7}no figures: {error}")
            continue
        for label, figures in cases:
            lines.append(f"{sample:<7}{label:<9}" + "".join(FORMATS.get(column, "{:>16.3f}").format(figures[column])
                                                        for column in COLUMNS))
            for column in LOWEST:
                if lowest[column] is None or figures[column] < lowest[column][0]:
                    lowest[column] = (figures[column], sample, label)
            closures.setdefault(figures["closures"], []).append(f"{sample} {label}")

    lines.append("")
    for column, words in LOWEST.items():
        if lowest[column] is not None:
            value, sample, label = lowest[column]
            lines.append(f"{words}: {value:.3f} V (sample {sample}, {label})")
    for count in sorted(closures):
        where = closures[count]
        if count == 1:
            lines.append(f"1 closure: {len(where)} flips")
        else:
            lines.append(f"{count:g} closures: sample " + ", sample ".join(where))
    lines.append("samples without figures: " + ("; ".join(failed) if failed else "none"))
    lines.append("")
    return lines, len(failed)


def record(points, samples, folders):
    """The record's text for every corner and cell voltage, and the number of samples without figures."""
    corners = sorted({corner for corner, _ in points}, key=len, reverse=True)
    runs = find_runs(folders, corners)
    text, missing = [], 0
    for corner, voltage in points:
        lines, failed = point_section(corner, voltage, samples, runs)
        text += lines
        missing += failed
    return "\n".join(text), missing


def parse_point(text):
    corner, _, voltage = text.partition(":")
    if not corner or not voltage:
        raise argparse.ArgumentTypeError(f"{text} is not CORNER:VCELL")
    return corner, float(voltage)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="output folders of signoff sim ... flip --samples N")
    parser.add_argument("--point", type=parse_point, action="append", required=True,
                        help="CORNER:VCELL that the runs must hold, once for each")
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args()

    text, missing = record(arguments.point, arguments.samples, arguments.folders)
    print(text)
    if missing:
        sys.exit(f"flip_mismatch: {missing} samples without figures")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"flip_mismatch: {error}")
