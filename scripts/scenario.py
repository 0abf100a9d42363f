#!/usr/bin/env python3
"""Mode-change runs of the whole macro on transistors, with the sequencer co-simulated.

Each run prints the highest and lowest pin voltage, the power into the cell in each of its segments,
and resumed = 1 when the last segment harvests.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import harvest  # noqa: E402

PERIOD = 1.0 / harvest.FREQUENCY
SIGNALS = ["vp", "vn", "la", "lb", "icell", "flip_req"]
RESUMED_UW = 1.0


def amplitude_steps(levels, step):
    """Piezo current whose amplitude takes each level for step seconds, as a cosine throughout."""
    peak = harvest.piezo_current(1.0)
    points = []
    for index, level in enumerate(levels):
        start = index * step
        points += [f"{start + (1e-6 if index else 0):.6e} {level}", f"{start + step:.6e} {level}"]
    return (f"vamplitude amplitude 0 pwl({' '.join(points)})\n"
            f"bpiezo VN VP i = v(amplitude) * {peak:.6e} * cos(2 * pi * {harvest.FREQUENCY} * time)")


def scenarios(vdd):
    """name: (stop, piezo, cell, reset, segment boundaries for the power)."""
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
    }


def segment_powers(time, power, bounds):
    """Average of a power waveform in uW between successive bounds."""
    return [harvest.average(time, power, start, stop) * 1e6 for start, stop in zip(bounds[:-1], bounds[1:])]


def main(name):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop, piezo, cell, reset, bounds = scenarios(vdd)[name]

    signals = ["v(VP)", "v(VN)", "v(LA)", "v(LB)", "i(vcell)", "v(flip_req)", "v(VOUT)"]
    harvest.simulate(folder, name, harvest.cosim_deck(header, netlist, vdd, stop, piezo=piezo, cell=cell,
                                                      reset=reset, data=f"{name}.data", signals=signals))
    run = harvest.read_columns(folder / f"{name}.data", SIGNALS + ["vout"])
    pins = np.concatenate([run[pin] for pin in ("vp", "vn", "la", "lb")])
    powers = segment_powers(run["time"], run["icell"] * run["vout"], bounds)

    print(f"pin_max_v = {pins.max():.4f}")
    print(f"pin_min_v = {pins.min():.4f}")
    print(f"pin_max_over_vout_v = {max((run[pin] - run['vout']).max() for pin in ('vp', 'vn', 'la', 'lb')):.4f}")
    for index, power in enumerate(powers):
        print(f"segment{index}_uw = {power:.3f}")
    print(f"flips = {harvest.count_edges(run['flip_req'], vdd / 2)}")
    print(f"resumed = {int(powers[-1] > RESUMED_UW)}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (OSError, ValueError, RuntimeError, KeyError, IndexError) as error:
        print(f"scenario failed: {error}", file=sys.stderr)
        sys.exit(1)
