#!/usr/bin/env python3
"""Plots the tank envelope of one startup run."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def main(source, target):
    table = measure.read_table(source, ["vd"])
    time, vd = table["time"], table["vd"]
    times, peaks = measure.half_cycle_peaks(time, vd)
    figure, axis = plot.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(1e9 * time, vd, linewidth=0.3, color="0.7", label="LP - LN")
    axis.plot(1e9 * times, peaks, linewidth=1.2, color="C0", label="envelope")
    for level in (0.5, 0.7):
        axis.axhline(level, color="C3", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("differential tank voltage (V)")
    axis.set_ylim(-1.0, 1.0)
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
