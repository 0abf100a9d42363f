#!/usr/bin/env python3
"""Sweeps of the real-number model with the RTL sequencer, for the datasheet's curves and tables."""
import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CLOCK = 32768.0
CAPACITANCE = 23e-9
FREQUENCY = 133.0
VCELL = 3.3
AMPLITUDE = 1.0
ETA = 0.80
WINDOW = 0.06
SETTLE = 0.04
TEST_FROM = 0.03
PIN_MARGIN = 1.0  # pins may reach VOUT + 1.0 V
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
FLIP_VOLTAGES = [3.0, 3.6]
NETLISTS = ["schematic", "extracted"]
HEADING = "Written by make sweeps (scripts/model_sweeps.py)"


# EQUATIONS
def equation_power(frequency, vcell, amplitude, eta, capacitance=CAPACITANCE):
    """Charge balance of the bias flip: each half period the piezo brings Cp (2 Voc - (1 - eta) Vcell) to the cell."""
    return max(0.0, 2 * frequency * capacitance * vcell * (2 * amplitude - (1 - eta) * vcell))


def whole_window(frequency, length=WINDOW):
    """A window of whole vibration periods near the given length, so that it holds every burst of charge once."""
    return max(1, round(length * frequency)) / frequency


def period_count(frequency):
    return CLOCK / frequency


def forced_period(fraction, frequency):
    """Test period code whose quarter gives a build-up of the given share of the half period.

    The quarter code is (test_period + 2) >> 2 clocks, so a multiple of four gives exactly that quarter.
    """
    quarter = round(fraction * period_count(frequency) / 2)
    if not 1 <= quarter <= 127:
        raise ValueError(f"a build-up of {fraction:.2f} of the half period needs {quarter} clocks, outside the code")
    return 4 * quarter


def buildup_share(code, frequency):
    """Share of the half period that the forced period code leaves the rectifier off after a flip."""
    return ((code + 2) >> 2) / (period_count(frequency) / 2)


def start_label(row):
    return "harvesting" if row.get("test_from") else "reset"


def largest_deviation(pairs):
    """Signed relative deviation of largest size, model against equation, over (model, equation) pairs."""
    deviations = [(model - equation) / equation for model, equation in pairs if equation > 0]
    if not deviations:
        raise ValueError("no point with a positive equation power")
    return max(deviations, key=abs)


# MODEL RUNS
def parse_model_output(text):
    """model_power_w, quarter_code, flips_in_window and peak_v, each printed exactly once by tb_model_power."""
    figures = {}
    for name, kind in [("model_power_w", float), ("quarter_code", int), ("flips_in_window", int), ("peak_v", float)]:
        found = re.findall(rf"(?m)^{name} = (\S+)\s*$", text)
        if len(found) != 1:
            raise ValueError(f"{len(found)} lines of {name} in the model's output, expected one")
        figures[name] = kind(found[0])
        if not math.isfinite(figures[name]):
            raise ValueError(f"the model printed {name} = {found[0]}")
    return figures


def run_model(binary, eta=ETA, vcell=VCELL, amplitude=AMPLITUDE, frequency=FREQUENCY, test_period=None,
              test_from=0.0, settle=SETTLE):
    arguments = ["vvp", "-n", str(binary), f"+eta={eta:.6f}", f"+vcell={vcell:.6f}", f"+amplitude={amplitude:.6f}",
                 f"+frequency={frequency:.6f}", f"+window={whole_window(frequency):.9f}", f"+settle={settle:.6f}"]
    if test_period is not None:
        arguments += [f"+test_period={test_period}", f"+test_from={test_from:.6f}"]
    done = subprocess.run(arguments, capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(f"the model run {' '.join(arguments[3:])} failed: {done.stderr.strip()}")
    figures = parse_model_output(done.stdout)
    figures["equation_w"] = equation_power(frequency, vcell, amplitude, eta)
    return figures


# TRANSISTOR FIGURES
def read_values(path):
    """signoff's values table as a list of records."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise ValueError(f"{path} is not a signoff values table (columns {reader.fieldnames})")
        return list(reader)


def pick(records, row, where):
    """(value, netlist) of exactly one record of a row at one place."""
    found = [record for record in records if record["row"] == row and record["where"] == where]
    if len(found) != 1:
        raise ValueError(f"{len(found)} values of {row} at {where} in the values table, expected one")
    netlist = found[0]["netlist"]
    if netlist not in NETLISTS:
        raise ValueError(f"{row} at {where} is marked {netlist!r}, not schematic or extracted")
    value = float(found[0]["value"])
    if not math.isfinite(value):
        raise ValueError(f"{row} at {where} reads {found[0]['value']}")
    return value, netlist


def transistor_points(records):
    """Net harvested power at each corner and the flip efficiency at 3.0 and 3.6 V, with their netlists."""
    points = {}
    for corner in CORNERS:
        harvest, harvest_netlist = pick(records, "harvest_corners", corner)
        flips = [pick(records, "flip_efficiency", f"{corner} vcell={voltage:.1f}") for voltage in FLIP_VOLTAGES]
        points[corner] = {
            "harvest_uw": harvest,
            "harvest_netlist": harvest_netlist,
            "flip_pct": dict(zip(FLIP_VOLTAGES, (value for value, _ in flips))),
            "flip_netlist": "/".join(sorted({netlist for _, netlist in flips})),
            # flip efficiency at the harvest bench's 3.3 V, midway between the two measured cell voltages
            "eta": sum(value for value, _ in flips) / len(flips) / 100,
        }
    return points


# SWEEPS
def sweep_plan(points):
    """{sweep: [run settings]} for every sweep."""
    step = [round(0.70 + 0.025 * index, 3) for index in range(9)]
    return {
        "amplitude": [{"amplitude": value} for value in (0.8, 0.9, 1.0, 1.1, 1.2)],
        "cell_voltage": [{"vcell": round(3.0 + 0.1 * index, 1), "eta": eta}
                         for eta in (0.70, 0.80, 0.90) for index in range(7)],
        "efficiency": [{"eta": value} for value in step]
                      + [{"eta": round(point["eta"], 4), "corner": corner} for corner, point in points.items()],
        "period": [{"frequency": 1e3 / period} for period in (6.0, 6.5, 7.0, 7.5, 8.0, 8.5, 9.0)],
        "buildup": [{"test_period": forced_period(0.15 + 0.05 * index, FREQUENCY), **start}
                    for start in ({}, {"test_from": TEST_FROM, "settle": TEST_FROM + SETTLE}) for index in range(13)],
    }


def run_all(binary, plan, jobs):
    settings = [(name, setting) for name, runs in plan.items() for setting in runs]

    def one(item):
        name, setting = item
        figures = run_model(binary, **{key: value for key, value in setting.items() if key != "corner"})
        return name, {**setting, **figures}

    results = {name: [] for name in plan}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, row in pool.map(one, settings):
            results[name].append(row)
    return results


# TABLES
def write_table(path, columns, rows, note):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {HEADING}: {note}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)


def tables(results, points, folder):
    fixed = f"{FREQUENCY:g} Hz, Cp {CAPACITANCE * 1e9:g} nF, window of whole periods"
    power = ["model_power_uw", "equation_power_uw", "deviation_pct", "flips_in_window", "peak_v"]

    def common(row):
        model, equation = row["model_power_w"] * 1e6, row["equation_w"] * 1e6
        deviation = f"{(model - equation) / equation * 100:.2f}" if equation > 0 else ""
        return [f"{model:.3f}", f"{equation:.3f}", deviation, row["flips_in_window"], f"{row['peak_v']:.3f}"]

    write_table(folder / "model_amplitude.csv", ["amplitude_v"] + power,
                [[f"{row['amplitude']:.2f}"] + common(row) for row in results["amplitude"]],
                f"model power against amplitude, eta {ETA}, cell {VCELL} V, {fixed}")
    write_table(folder / "model_cell_voltage.csv", ["eta", "vcell_v"] + power,
                [[f"{row['eta']:.3f}", f"{row['vcell']:.2f}"] + common(row) for row in results["cell_voltage"]],
                f"model power against cell voltage, {AMPLITUDE} V amplitude, {fixed}")
    write_table(folder / "model_efficiency.csv", ["eta", "source"] + power,
                [[f"{row['eta']:.4f}", row.get("corner", "sweep")] + common(row) for row in results["efficiency"]],
                f"model power against flip efficiency, cell {VCELL} V, {AMPLITUDE} V amplitude, {fixed}; a corner's "
                "eta is the mean of its flip bench efficiencies at 3.0 and 3.6 V")
    write_table(folder / "model_period.csv", ["period_ms", "frequency_hz"] + power,
                [[f"{1e3 / row['frequency']:.2f}", f"{row['frequency']:.2f}"] + common(row)
                 for row in results["period"]],
                f"model power against vibration period, eta {ETA}, cell {VCELL} V, {AMPLITUDE} V amplitude")
    write_table(folder / "model_buildup.csv", ["test_mode_from", "test_period", "quarter_code", "buildup_share_pct"]
                + power,
                [[start_label(row), row["test_period"], row["quarter_code"],
                  f"{buildup_share(row['test_period'], FREQUENCY) * 100:.1f}"] + common(row) for row in results["buildup"]],
                f"model power against build-up length in test mode, entered at reset or {TEST_FROM * 1e3:g} ms "
                f"after it at the end of a build-up, eta {ETA}, cell {VCELL} V, {AMPLITUDE} V, {fixed}")
    write_table(folder / "quarter_code.csv", ["period_ms", "period_count", "quarter_code", "ideal_quarter", "error_lsb"],
                [[f"{1e3 / row['frequency']:.2f}", f"{period_count(row['frequency']):.1f}", row["quarter_code"],
                  f"{period_count(row['frequency']) / 4:.2f}",
                  f"{row['quarter_code'] - period_count(row['frequency']) / 4:.2f}"] for row in results["period"]],
                "quarter code of the sequencer in normal mode against the vibration period, from the period sweep")

    model_at = {row["corner"]: row for row in results["efficiency"] if "corner" in row}
    write_table(folder / "transistor_points.csv",
                ["corner", "flip_3v0_pct", "flip_3v6_pct", "flip_netlist", "eta_3v3", "harvest_net_uw",
                 "harvest_netlist", "model_power_uw", "equation_power_uw"],
                [[corner, f"{point['flip_pct'][3.0]:.2f}", f"{point['flip_pct'][3.6]:.2f}", point["flip_netlist"],
                  f"{point['eta']:.4f}", f"{point['harvest_uw']:.2f}", point["harvest_netlist"],
                  f"{model_at[corner]['model_power_w'] * 1e6:.3f}", f"{model_at[corner]['equation_w'] * 1e6:.3f}"]
                 for corner, point in points.items()],
                "flip bench efficiency and harvest bench net power (1 V, 3.3 V) from the values table, beside the "
                "model's gross power at each corner's eta")


# PLOTS
def small_figure(title, xlabel, ylabel, width=5.0):
    figure, axis = plt.subplots(figsize=(width, 3.4), dpi=90)
    axis.set_title(title, fontsize=9)
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(linewidth=0.3)
    return figure, axis


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def points_and_line(axis, xs, models, equations, color, label):
    axis.plot(xs, equations, "-", color=color, linewidth=1, label=f"equation{label}")
    axis.plot(xs, models, "o", color=color, markersize=4, label=f"model{label}")


def cell_voltage_panel(axis, rows):
    for index, eta in enumerate((0.70, 0.80, 0.90)):
        chosen = [row for row in rows if abs(row["eta"] - eta) < 1e-9]
        voltages = [row["vcell"] for row in chosen]
        equations = [row["equation_w"] * 1e6 for row in chosen]
        axis.plot(voltages, equations, "-", color="tab:blue", linewidth=1, label="equation" if index == 0 else None)
        axis.plot(voltages, [row["model_power_w"] * 1e6 for row in chosen], "o", color="tab:blue", markersize=4,
                  label="model" if index == 0 else None)
        axis.annotate(f"eta {eta:.2f}", (voltages[0], equations[0]), textcoords="offset points", xytext=(0, 6),
                      fontsize=7)
    axis.legend(fontsize=6, loc="center right")


def plots(results, points, folder):
    micro = 1e6

    # AMPLITUDE
    rows = results["amplitude"]
    figure, axis = small_figure(f"Model, eta {ETA}, cell {VCELL} V", "open-circuit amplitude (V)", "power (uW)")
    points_and_line(axis, [row["amplitude"] for row in rows], [row["model_power_w"] * micro for row in rows],
                    [row["equation_w"] * micro for row in rows], "tab:blue", "")
    axis.plot([AMPLITUDE], [points["tt"]["harvest_uw"]], "s", color="tab:red",
              label=f"harvest bench tt, net ({points['tt']['harvest_netlist']})")
    axis.legend(fontsize=7)
    save(figure, folder / "model_amplitude.png")

    # CELL VOLTAGE
    figure, axis = small_figure(f"Model, {AMPLITUDE} V amplitude", "cell voltage (V)", "power (uW)")
    cell_voltage_panel(axis, results["cell_voltage"])
    save(figure, folder / "model_cell_voltage.png")

    # EFFICIENCY
    rows = [row for row in results["efficiency"] if "corner" not in row]
    figure, axis = small_figure(f"Model, cell {VCELL} V, {AMPLITUDE} V amplitude", "flip efficiency", "power (uW)")
    points_and_line(axis, [row["eta"] for row in rows], [row["model_power_w"] * micro for row in rows],
                    [row["equation_w"] * micro for row in rows], "tab:blue", "")
    corners = [row for row in results["efficiency"] if "corner" in row]
    axis.plot([row["eta"] for row in corners], [row["model_power_w"] * micro for row in corners], "D",
              color="tab:green", markersize=4, label="model at each corner's eta")
    axis.plot([points[row["corner"]]["eta"] for row in corners], [points[row["corner"]]["harvest_uw"] for row in corners],
              "s", color="tab:red", markersize=4,
              label=f"harvest bench, net ({'/'.join(sorted({p['harvest_netlist'] for p in points.values()}))})")
    for corner, point in points.items():
        for voltage, value in point["flip_pct"].items():
            axis.axvline(value / 100, ymax=0.05, color="black", linewidth=0.8)
    axis.text(0.705, axis.get_ylim()[0], "flip bench, 3.0 and 3.6 V", fontsize=6, va="bottom")
    axis.legend(fontsize=6)
    save(figure, folder / "model_efficiency.png")

    # PERIOD
    rows = results["period"]
    figure, axis = small_figure(f"Model, eta {ETA}, cell {VCELL} V, {AMPLITUDE} V", "vibration period (ms)", "power (uW)")
    points_and_line(axis, [1e3 / row["frequency"] for row in rows], [row["model_power_w"] * micro for row in rows],
                    [row["equation_w"] * micro for row in rows], "tab:blue", "")
    axis.legend(fontsize=7)
    save(figure, folder / "model_period.png")

    # BUILD-UP
    figure, axis = small_figure(f"Model in test mode, {FREQUENCY:g} Hz, eta {ETA}, cell {VCELL} V",
                                "build-up, share of the half period (%)", "power (uW)")
    for label, marker, color in [("reset", "o", "tab:blue"), ("harvesting", "^", "tab:green")]:
        rows = [row for row in results["buildup"] if start_label(row) == label]
        shares = [buildup_share(row["test_period"], FREQUENCY) * 100 for row in rows]
        axis.plot(shares, [row["model_power_w"] * micro for row in rows], marker, color=color, markersize=4,
                  label=f"model, test mode from {label}")
    axis.plot(shares, [row["equation_w"] * micro for row in rows], "-", color="black", linewidth=1, label="equation")
    expected = round(2 * FREQUENCY * whole_window(FREQUENCY))
    extra = [(buildup_share(row["test_period"], FREQUENCY) * 100, row["model_power_w"] * micro)
             for row in results["buildup"] if row["flips_in_window"] != expected]
    if extra:
        axis.plot(*zip(*extra), "x", color="tab:red", markersize=8, label=f"not {expected} flips in the window")
    axis.legend(fontsize=6, loc="lower center")
    peaks = axis.twinx()
    rows = [row for row in results["buildup"] if start_label(row) == "harvesting"]
    peaks.plot([buildup_share(row["test_period"], FREQUENCY) * 100 for row in rows], [row["peak_v"] for row in rows],
               ":", color="tab:purple", linewidth=1)
    peaks.axhline(VCELL + PIN_MARGIN, color="tab:purple", linewidth=0.6, linestyle="--")
    peaks.set_ylabel("peak |VP - VN|, from harvesting (V)", color="tab:purple", fontsize=7)
    save(figure, folder / "model_buildup.png")

    # QUARTER CODE
    rows = results["period"]
    figure, axis = small_figure("Sequencer on the model, normal mode", "vibration period (ms)", "quarter code")
    periods = [1e3 / row["frequency"] for row in rows]
    axis.plot(periods, [period_count(row["frequency"]) / 4 for row in rows], "-", linewidth=1,
              label="period count / 4")
    axis.plot(periods, [row["quarter_code"] for row in rows], "o", markersize=4, label="quarter code")
    axis.legend(fontsize=7)
    save(figure, folder / "quarter_code.png")

    # MODEL AGAINST EQUATION
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), dpi=90, sharey=True)
    cell_voltage_panel(axes[0], results["cell_voltage"])
    axes[0].set_xlabel("cell voltage (V)")
    axes[0].set_ylabel("power (uW)")
    rows = sorted(results["efficiency"], key=lambda row: row["eta"])
    points_and_line(axes[1], [row["eta"] for row in rows], [row["model_power_w"] * micro for row in rows],
                    [row["equation_w"] * micro for row in rows], "tab:blue", "")
    axes[1].set_xlabel(f"flip efficiency ({VCELL} V)")
    rows = results["amplitude"]
    points_and_line(axes[2], [row["amplitude"] for row in rows], [row["model_power_w"] * micro for row in rows],
                    [row["equation_w"] * micro for row in rows], "tab:blue", "")
    axes[2].set_xlabel(f"amplitude (V, eta {ETA}, {VCELL} V)")
    for axis in axes:
        axis.grid(linewidth=0.3)
        axis.legend(fontsize=6, loc="center right")
    figure.suptitle("Model (points) against 2 f Cp Vcell (2 Voc - (1 - eta) Vcell) (lines)", fontsize=9)
    save(figure, folder / "model_equation.png")


def summary(results, points):
    every = [(row["model_power_w"], row["equation_w"]) for rows in results.values() for row in rows]
    powers = [row["model_power_w"] * 1e6 for rows in results.values() for row in rows if row["model_power_w"] > 0]
    idle = [f"{name} {buildup_share(row['test_period'], FREQUENCY) * 100:.0f}% from {start_label(row)}"
            if "test_period" in row else name
            for name, rows in results.items() for row in rows if row["model_power_w"] <= 0]
    print(f"model_power_uw at eta {ETA}, {VCELL} V, {AMPLITUDE} V = "
          + ", ".join(f"{row['model_power_w'] * 1e6:.3f}" for row in results["amplitude"]
                      if abs(row["amplitude"] - AMPLITUDE) < 1e-9))
    print(f"model_power_spread_uw = {min(powers):.3f} to {max(powers):.3f} where it harvests")
    print(f"runs_without_power = {len(idle)}: {', '.join(idle)}")
    for name, rows in results.items():
        deviation = largest_deviation([(row["model_power_w"], row["equation_w"]) for row in rows])
        print(f"largest_deviation_pct {name} = {deviation * 100:.2f}")
    print(f"largest_deviation_pct all = {largest_deviation(every) * 100:.2f}")
    for corner, point in points.items():
        print(f"harvest_net_uw {corner} = {point['harvest_uw']:.2f} ({point['harvest_netlist']}), "
              f"flip_pct = {point['flip_pct'][3.0]:.2f} / {point['flip_pct'][3.6]:.2f} ({point['flip_netlist']})")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", nargs="?", default="build/signoff/haivolt/spec/values.csv",
                        help="spec/values.csv of a sign-off run")
    parser.add_argument("--binary", default="build/tests/tb_model_power.vvp")
    parser.add_argument("--out", default="doc/curves")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()

    points = transistor_points(read_values(arguments.values))
    if not Path(arguments.binary).is_file():
        raise FileNotFoundError(f"{arguments.binary} is not built (make all)")
    results = run_all(Path(arguments.binary).resolve(), sweep_plan(points), arguments.jobs)

    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    tables(results, points, folder)
    plots(results, points, folder)
    summary(results, points)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError, RuntimeError, KeyError) as error:
        sys.exit(f"model_sweeps: {error}")
