#!/usr/bin/env python3
"""Mode-change runs of the whole macro on transistors, with the sequencer co-simulated.

Each run prints the highest and lowest pin voltage, the power into the cell in each of its segments,
and resumed = 1 when the last segment harvests. The reset in a flip prints its pin extremes again,
from the flip request that it follows to the first flip request after it.
"""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harvest  # noqa: E402

PERIOD = 1.0 / harvest.FREQUENCY
SIGNALS = ["vp", "vn", "la", "lb", "icell", "flip_req", "vout", "rst_n"]
RESUMED_UW = 1.0
RESET_FLIP = 6                  # the third flip of steady harvesting at tt
RESET_DELAY = 3e-6              # near the flip's peak current, about 3.6 us into the 7.3 us flip
RESET_LENGTH = 1e-4


def amplitude_steps(levels, step):
    """Piezo current whose amplitude takes each level for step seconds, as a cosine throughout."""
    peak = harvest.piezo_current(1.0)
    points = []
    for index, level in enumerate(levels):
        start = index * step
        points += [f"{start + (1e-6 if index else 0):.6e} {level}", f"{start + step:.6e} {level}"]
    return (f"vamplitude amplitude 0 pwl({' '.join(points)})\n"
            f"bpiezo VN VP i = v(amplitude) * {peak:.6e} * cos(2 * pi * {harvest.FREQUENCY} * time)")


def reset_in_flip(vdd, flip=RESET_FLIP, delay=RESET_DELAY, length=RESET_LENGTH):
    """Power-on reset, then RST_N low for length from delay after the flip-th rise of FLIP_REQ.

    The trigger is bench logic on the FLIP_REQ node, so the reset follows the run's own flips."""
    stages = "\n".join(f"atrigger{index} {'d_high' if index == 1 else f'd_armed{index - 1}'} d_request NULL NULL"
                       f" d_armed{index} NULL trigger_stage" for index in range(1, flip + 1))
    return f"""vpower_on power_on 0 pwl(0 0 50u 0 50.01u {vdd})
atrigger_in [flip_req power_on] [d_request d_power_on] trigger_in
ahigh d_high trigger_high
{stages}
aassert d_armed{flip} d_assert trigger_assert
arelease d_armed{flip} d_release trigger_release
aclear [~d_assert d_release] d_clear trigger_or
areset [d_power_on d_clear] d_reset_n trigger_and
atrigger_out [d_reset_n] [reset_source] trigger_out
.model trigger_in adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model trigger_high d_pullup
.model trigger_stage d_dff
.model trigger_assert d_buffer rise_delay={delay:.6e} fall_delay=1e-9
.model trigger_release d_buffer rise_delay={delay + length:.6e} fall_delay=1e-9
.model trigger_or d_or
.model trigger_and d_and
.model trigger_out dac_bridge out_low=0 out_high={vdd} t_rise=10n t_fall=10n"""


def reset_after_request(time, flip_req, rst_n, threshold, flip):
    """Time of the flip-th FLIP_REQ rise and of the first RST_N fall after it."""
    requests = harvest.rise_times(time, flip_req, threshold)
    if len(requests) < flip:
        raise ValueError(f"{len(requests)} flip requests, fewer than the {flip} that the reset waits for")
    request = requests[flip - 1]
    resets = [stop for _, stop in harvest.high_intervals(time, rst_n, threshold) if request <= stop < time[-1]]
    if not resets:
        raise ValueError(f"RST_N never falls after the flip request at {request:g} s")
    return request, resets[0]


def scenarios(vdd):
    """name: (stop, piezo, cell, reset, segment boundaries for the power or a function of the reset time)."""
    high = f"{vdd}"
    return {
        # 0.8 V from rest into the highest cell voltage below FULL
        "start_low": (9 * PERIOD, harvest.piezo_source(0.8), "vcell VOUT 0 3.55", None,
                      [5 * PERIOD, 9 * PERIOD]),
        # 0.8 V, 1.2 V and 0.8 V again
        "amplitude_step": (18 * PERIOD, amplitude_steps([0.8, 1.2, 0.8], 6 * PERIOD), None, None,
                           [3 * PERIOD, 6 * PERIOD, 9 * PERIOD, 12 * PERIOD, 15 * PERIOD, 18 * PERIOD]),
        # cell above the FULL threshold while harvesting at 1.2 V, then back below it
        "full_while_harvesting": (16 * PERIOD, harvest.piezo_source(1.2),
                                  f"vcell VOUT 0 pwl(0 3.55 {6 * PERIOD:.6e} 3.55 {6 * PERIOD + 1e-4:.6e} 3.62"
                                  f" {10 * PERIOD:.6e} 3.62 {10 * PERIOD + 1e-4:.6e} 3.45)", None,
                                  [3 * PERIOD, 6 * PERIOD, 10 * PERIOD, 13 * PERIOD, 16 * PERIOD]),
        # reset for 100 us while harvesting, then the sequence starts again
        "reset_while_harvesting": (12 * PERIOD, None, None,
                                   f"vreset reset_source 0 pwl(0 0 50u 0 50.01u {high} {5 * PERIOD:.6e} {high}"
                                   f" {5 * PERIOD + 1e-8:.6e} 0 {5 * PERIOD + 1e-4:.6e} 0"
                                   f" {5 * PERIOD + 1e-4 + 1e-8:.6e} {high})",
                                   [2 * PERIOD, 5 * PERIOD, 9 * PERIOD, 12 * PERIOD]),
        # reset 3 us into the sixth flip, held for 100 us, then the sequence starts again
        "reset_in_flip": (13 * PERIOD, None, None, reset_in_flip(vdd),
                          lambda reset: [reset - 2 * PERIOD, reset, reset + 4 * PERIOD, 13 * PERIOD]),
    }


def segment_powers(time, power, bounds):
    """Average of a power waveform in uW between successive bounds."""
    return [harvest.average(time, power, start, stop) * 1e6 for start, stop in zip(bounds[:-1], bounds[1:])]


def merge_record(old, results, commit):
    """Record of the review runs with each run in results (name: printed text) replaced or added.

    Every run is headed by the commit it ran on; a run kept from a record that named one commit in
    its title line takes that commit."""
    lines = old.splitlines()
    if lines and not lines[0].startswith("# "):
        raise ValueError(f"record begins with no title line: {lines[0][:60]}")
    title_commit = re.search(r"on commit (.+)\.$", lines[0]) if lines else None
    runs, name = {}, None
    for line in lines[1:]:
        if line.startswith("## "):
            name = line[3:].strip()
            runs[name] = []
        elif name is None:
            raise ValueError(f"record line outside a run: {line[:60]}")
        else:
            runs[name].append(line)
    for name, body in runs.items():
        if not (body and body[0].startswith("On commit ")):
            if not title_commit:
                raise ValueError(f"run {name} in the record names no commit")
            body.insert(0, f"On commit {title_commit.group(1)}.")
    for name, text in results.items():
        runs[name] = [f"On commit {commit}."] + text.strip().splitlines()

    out = ["# Written by make review-runs: signoff sim of each review bench at tt, on the commit named under each run."]
    for name, body in runs.items():
        out += [f"## {name}"] + body
    return "\n".join(out) + "\n"


def record(path, commit, results):
    """Rewrite the record at path with the runs whose printed text is in the files results (NAME.txt)."""
    path = Path(path)
    old = path.read_text() if path.exists() else ""
    texts = {Path(result).stem: Path(result).read_text() for result in results}
    path.write_text(merge_record(old, texts, commit))


def pin_extremes(run, mask):
    """Highest and lowest of VP, VN, LA and LB, and the highest above VOUT, over the samples in mask."""
    if not mask.any():
        raise ValueError("no samples to take pin extremes from")
    pins = np.array([run[pin][mask] for pin in ("vp", "vn", "la", "lb")])
    return pins.max(), pins.min(), (pins - run["vout"][mask]).max()


def main(name):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop, piezo, cell, reset, bounds = scenarios(vdd)[name]

    signals = ["v(VP)", "v(VN)", "v(LA)", "v(LB)", "i(vcell)", "v(flip_req)", "v(VOUT)", "v(RST_N)"]
    harvest.simulate(folder, name, harvest.cosim_deck(header, netlist, vdd, stop, piezo=piezo, cell=cell,
                                                      reset=reset, data=f"{name}.data", signals=signals))
    run = harvest.read_columns(folder / f"{name}.data", SIGNALS)
    extremes = {"": pin_extremes(run, np.ones(len(run["time"]), bool))}
    if callable(bounds):
        request, reset = reset_after_request(run["time"], run["flip_req"], run["rst_n"], vdd / 2, RESET_FLIP)
        bounds = bounds(reset)
        restart = harvest.rise_times(run["time"], run["flip_req"], vdd / 2, after=reset)
        extremes["reset_"] = pin_extremes(run, (run["time"] >= request) & (run["time"] < min(restart + [stop])))
        print(f"reset_after_flip_req_us = {(reset - request) * 1e6:.3f}")
    powers = segment_powers(run["time"], run["icell"] * run["vout"], bounds)

    for prefix, (highest, lowest, over_vout) in extremes.items():
        print(f"{prefix}pin_max_v = {highest:.4f}")
        print(f"{prefix}pin_min_v = {lowest:.4f}")
        print(f"{prefix}pin_max_over_vout_v = {over_vout:.4f}")
    for index, power in enumerate(powers):
        print(f"segment{index}_uw = {power:.3f}")
    print(f"flips = {harvest.count_edges(run['flip_req'], vdd / 2)}")
    print(f"resumed = {int(powers[-1] > RESUMED_UW)}")


if __name__ == "__main__":
    try:
        if sys.argv[1] == "record":
            record(sys.argv[2], sys.argv[3], sys.argv[4:])
        else:
            main(sys.argv[1])
    except (OSError, ValueError, RuntimeError, KeyError, IndexError) as error:
        print(f"scenario failed: {error}", file=sys.stderr)
        sys.exit(1)
