#!/usr/bin/env python3
"""Plots the tank envelope after enable from startup runs, one line a corner."""

import argparse
import os
import re
import sys
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402


def limits(name):
    with open(os.path.join(ROOT, "signoff", "purtone.limits.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    row = next(row for row in rows if row["name"] == name)
    return row["min"], row["max"]


def corner_name(path):
    return re.sub(r"_code_[0-9.]+$", "", os.path.basename(os.path.dirname(os.path.abspath(path))))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("target")
    parser.add_argument("data", nargs="+")
    parser.add_argument("--enable-ns", type=float, default=5.0)
    parser.add_argument("--window-ns", type=float, default=30.0)
    parser.add_argument("--band", type=float, default=0.1)
    args = parser.parse_args(argv)
    enable, window = args.enable_ns * 1e-9, args.window_ns * 1e-9

    figure, axis = plot.subplots(figsize=(6, 3.2), dpi=100)
    top = 1.0
    print(f"{'corner':8s}{'amp_v':>9s}{'settle_ns':>11s}")
    for index, path in enumerate(args.data):
        corner = corner_name(path)
        color = f"C{index}"
        table = measure.read_table(path, ["vd"])
        time = table["time"]
        times, peaks = measure.half_cycle_peaks(time, table["vd"])
        amplitude = measure.settled_amplitude(times, peaks, window, time[-1])
        settle = measure.settle_time(times, peaks, amplitude, enable, args.band)
        print(f"{corner:8s}{amplitude:9.4f}{1e9 * settle:11.4f}")

        axis.plot(1e9 * times, peaks, linewidth=1.0, color=color,
                  label=f"{corner}: {amplitude:.3f} V, in band {1e9 * settle:.1f} ns after EN")
        for edge in (1 - args.band, 1 + args.band):
            axis.hlines(edge * amplitude, 1e9 * enable, 1e9 * time[-1], color=color, linewidth=0.8,
                        linestyle=":")
        settled = enable + settle
        axis.plot(1e9 * settled, np.interp(settled, times, peaks), marker="o", markersize=4, color=color)
        top = max(top, float(np.max(peaks)))

    axis.plot([], [], color="0.4", linewidth=0.8, linestyle=":",
              label=f"\u00b1{100 * args.band:.0f}% of each final value")
    low, high = limits("amplitude")
    axis.axhline(low, color="k", linewidth=0.6, linestyle="--", label=f"{low} to {high} V window")
    axis.axhline(high, color="k", linewidth=0.6, linestyle="--")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("tank envelope, peak (V)")
    axis.set_ylim(0, 0.1 * np.ceil(11 * top))
    axis.legend(loc="lower right", fontsize=8)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.target)


if __name__ == "__main__":
    main()
