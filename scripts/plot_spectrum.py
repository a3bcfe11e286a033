#!/usr/bin/env python3
"""Plots the spectrum bench's results from one run folder: the power in a 1 MHz band against the unmodulated
line with and without the spread, and the tank frequency against time over one triangle."""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spectrum  # noqa: E402


def read_spectrum(path):
    if not os.path.isfile(path):
        raise SystemExit(f"plot_spectrum: no {path}")
    data = np.loadtxt(path, skiprows=1)
    return data[:, 0], data[:, 1]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="the spectrum bench's run folder")
    parser.add_argument("spectrum_png")
    parser.add_argument("time_png")
    parser.add_argument("--corner", default="")
    args = parser.parse_args(argv)

    figure, axis = plot.subplots(figsize=(6, 3.2), dpi=100)
    for ssc, label, color in ((0, "SSC 0, no spread", "C7"), (1, "SSC 1", "C2"), (3, "SSC 3", "C0")):
        offset, power = read_spectrum(os.path.join(args.folder, f"spectrum_ssc{ssc}.txt"))
        axis.plot(offset, power, linewidth=1.0, color=color, label=f"{label}, peak {power.max():.1f} dB")
    axis.set_xlabel("offset from the line at FTRIM 15 (MHz)")
    axis.set_ylabel("power in 1 MHz (dB)")
    axis.set_ylim(-40, 3)
    axis.set_xlim(-70, 15)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title(f"Spread at coarse code 8, FTRIM 15 {args.corner}".strip(), fontsize=9)
    figure.tight_layout()
    figure.savefig(args.spectrum_png)

    frequencies = spectrum.read_frequencies(os.path.join(args.folder, "fine_frequencies.txt"))
    codes = spectrum.read_codes(os.path.join(args.folder, "codes_ssc3.txt"))
    durations = spectrum.TANK_CYCLES_PER_CLOCK / frequencies[codes]
    times = np.cumsum(durations) - durations[0]
    keep = times < 2.2 * spectrum.TRIANGLE_CLOCKS * float(np.mean(durations))
    figure, axis = plot.subplots(figsize=(6, 2.6), dpi=100)
    axis.step(1e6 * times[keep], frequencies[codes][keep] / 1e9, where="post", linewidth=0.8)
    axis.set_xlabel("time from READY (us)")
    axis.set_ylabel("tank frequency (GHz)")
    axis.grid(linewidth=0.3)
    axis.set_title(f"SSC 3, FTRIM 15, coarse code 8 {args.corner}".strip(), fontsize=9)
    figure.tight_layout()
    figure.savefig(args.time_png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
