#!/usr/bin/env python3
"""Plot the harvest bench's waveforms: piezo voltage, cell current and the sequencer's signals."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from harvest import read_columns  # noqa: E402

SIGNALS = ["vpiezo", "icell", "ivdd", "flip_req", "rect_en", "cond"]


def plot(source, target, title):
    run = read_columns(source, SIGNALS)
    time = run["time"] * 1e3
    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(7, 5), dpi=90)

    axes[0].plot(time, run["vpiezo"], linewidth=0.8)
    axes[0].set_ylabel("VP - VN (V)")

    axes[1].plot(time, run["icell"] * 1e6, linewidth=0.8)
    axes[1].set_ylabel("into cell (uA)")

    for offset, name in enumerate(["flip_req", "rect_en", "cond"]):
        axes[2].plot(time, run[name] / max(run[name].max(), 1e-3) + 1.2 * offset, linewidth=0.8, label=name)
    axes[2].set_yticks([0.5, 1.7, 2.9], ["FLIP_REQ", "RECT_EN", "COND"])
    axes[2].set_xlabel("time (ms)")

    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    plot(*sys.argv[1:4])
