#!/usr/bin/env python3
"""Plot the bias bench's output current after each VOUT ramp and from the zero-current state."""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from harvest import read_columns  # noqa: E402

CASES = [("fast", "2 us VOUT ramp"), ("slow", "2 ms VOUT ramp"), ("zero", "restart, VOUT up, loop at zero current")]


def plot(source, target, title):
    run = read_columns(source, [name for name, _ in CASES])
    figure, axes = plt.subplots(1, 2, figsize=(8, 3), dpi=90)
    for name, label in CASES:
        for axis in axes:
            axis.plot(run["time"] * 1e6, run[name] * 1e9, linewidth=0.9, label=label)
    axes[0].set_xlim(0, 40)
    axes[1].set_xscale("log")
    axes[1].set_xlim(1, run["time"][-1] * 1e6)
    # the fast ramp's displacement current peaks near 10 uA, so the scale stops at twice the final value
    final = run["fast"][-1] * 1e9
    for axis in axes:
        axis.set_ylim(0, 2.0 * final)
        axis.set_xlabel("time (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("monitor bias output (nA)")
    axes[1].legend(fontsize=7, loc="lower right")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    plot(*sys.argv[1:4])
