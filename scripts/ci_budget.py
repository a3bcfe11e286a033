#!/usr/bin/env python3
"""Core-seconds of each bench of a signoff run, from the times its run folders were written: each run is one
ngspice or one command on one core, from its deck or command file to the last file it left."""

import os
import sys


def run_seconds(folder):
    names = [os.path.join(folder, name) for name in os.listdir(folder)]
    starts = [os.path.getmtime(path) for path in names if path.endswith((".cmd", "run.sp"))]
    if not starts:
        return None
    stamps = []
    for root, _, files in os.walk(folder):
        stamps += [os.path.getmtime(os.path.join(root, name)) for name in files]
    return max(stamps) - min(starts)


def main(folder):
    spec = os.path.join(folder, "spec")
    if not os.path.isdir(spec):
        raise SystemExit(f"{spec}: no such folder")
    rows, total = [], 0.0
    for bench in sorted(os.listdir(spec)):
        path = os.path.join(spec, bench)
        if not os.path.isdir(path):
            continue
        times = [run_seconds(os.path.join(path, run)) for run in sorted(os.listdir(path))
                 if os.path.isdir(os.path.join(path, run))]
        times = [value for value in times if value is not None]
        if times:
            rows.append((sum(times), bench, len(times), max(times)))
            total += sum(times)
    print("| bench | runs | core-seconds | longest run (s) |")
    print("|---|---|---|---|")
    for seconds, bench, count, longest in sorted(rows, reverse=True):
        print(f"| {bench} | {count} | {seconds:.0f} | {longest:.0f} |")
    print(f"| all | {sum(row[2] for row in rows)} | {total:.0f} | {max(row[3] for row in rows):.0f} |")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: ci_budget.py build/signoff/NAME")
    main(sys.argv[1])
