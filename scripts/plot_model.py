#!/usr/bin/env python3
"""Plots the model's envelope over the transistors' from one corner's run folder of the model bench."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import model  # noqa: E402


def main(folder, target, codes):
    figure, axis = plot.subplots(figsize=(6, 3.2), dpi=100)
    for index, code in enumerate(codes):
        color = f"C{index}"
        table = measure.read_table(os.path.join(folder, f"startup_{code}", "startup.dat"), ["vd"])
        times, peaks = measure.half_cycle_peaks(table["time"], table["vd"])
        axis.plot(1e9 * times, peaks, linewidth=0.8, color=color, label=f"transistors, code {code}")
        trace = model.read_table(os.path.join(folder, f"model_{code}.txt"), ["time", "amp"])
        axis.plot([1e9 * row[0] for row in trace], [row[1] for row in trace], linewidth=1.2, color=color,
                  linestyle="--", label=f"model, code {code}")
    for level in (0.5, 0.7):
        axis.axhline(level, color="C3", linewidth=0.6, linestyle=":")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("tank amplitude (V, differential peak)")
    axis.set_xlim(0, 150)
    axis.set_ylim(0, 1.0)
    axis.legend(loc="upper right", fontsize=7)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 4:
        raise SystemExit("usage: plot_model.py MODEL_RUN_FOLDER TARGET.png CODE...")
    main(sys.argv[1], sys.argv[2], [int(code) for code in sys.argv[3:]])
