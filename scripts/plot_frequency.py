#!/usr/bin/env python3
"""Plots tank frequency against trim code from sweep runs, one line a corner."""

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


def limit(name, key):
    with open(os.path.join(ROOT, "signoff", "purtone.limits.toml"), "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row[key] for row in rows if row["name"] == name)


def corner_name(path):
    return re.sub(r"_code_[0-9.]+$", "", os.path.basename(os.path.dirname(os.path.abspath(path))))


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("target")
    parser.add_argument("data", nargs="+")
    parser.add_argument("--lead-ns", type=float, required=True)
    parser.add_argument("--dwell-ns", type=float, required=True)
    parser.add_argument("--window-ns", type=float, required=True)
    parser.add_argument("--codes", type=int, default=16)
    args = parser.parse_args(argv)
    lead, dwell, window = (value * 1e-9 for value in (args.lead_ns, args.dwell_ns, args.window_ns))
    codes = np.arange(args.codes)
    shown = (0, args.codes // 2, args.codes - 1)

    figure, axis = plot.subplots(figsize=(6, 3.2), dpi=100)
    print("corner  " + "".join(f"{f'f{code}_ghz':>9s}" for code in shown))
    for path in args.data:
        corner = corner_name(path)
        gigahertz = 1e-9 * measure.code_frequencies(measure.read_table(path, ["vd"]), lead, dwell, window, args.codes)
        print(f"{corner:8s}" + "".join(f"{gigahertz[code]:9.4f}" for code in shown))
        axis.plot(codes, gigahertz, marker="o", markersize=3, linewidth=1.2, label=corner)

    # limits apply at the trim ends only
    floor = limit("f_code0", "min")
    ceiling = limit("f_code15", "max")
    last = codes[-1]
    axis.plot([-0.4, 0.4], [floor, floor], color="k", linewidth=2.5,
              label=f"limits, codes 0 and {last}")
    axis.plot([last - 0.4, last + 0.4], [ceiling, ceiling], color="k", linewidth=2.5)

    axis.set_xlabel("trim code")
    axis.set_ylabel("tank frequency (GHz)")
    axis.set_xticks(codes)
    axis.set_xlim(-0.7, last + 0.7)
    axis.legend(loc="lower left", fontsize=8)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.target)


if __name__ == "__main__":
    main()
