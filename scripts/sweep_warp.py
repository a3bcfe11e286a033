#!/usr/bin/env python3
"""Types each code's frequency from the sweep at its CI step and at a finer one, with their difference, as a
reStructuredText table for the recorded runs."""

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def frequencies(path, lead, dwell, window):
    table = measure.read_table(path, ["vd"])
    return measure.code_frequencies(table, lead * 1e-9, dwell * 1e-9, window * 1e-9, 16)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("coarse", help="sweep.dat at the CI step")
    parser.add_argument("fine", help="sweep.dat at the finer step")
    parser.add_argument("--lead-ns", type=float, required=True)
    parser.add_argument("--dwell-ns", type=float, required=True)
    parser.add_argument("--window-ns", type=float, required=True)
    args = parser.parse_args(argv)
    try:
        coarse = frequencies(args.coarse, args.lead_ns, args.dwell_ns, args.window_ns)
        fine = frequencies(args.fine, args.lead_ns, args.dwell_ns, args.window_ns)
    except measure.MeasureError as error:
        print(f"sweep_warp: {error}", file=sys.stderr)
        return 1
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Code", "     - CI step (GHz)", "     - Fine step (GHz)", "     - Difference (%)"]
    for code, (low, high) in enumerate(zip(coarse, fine)):
        lines += [f"   * - {code}", f"     - {1e-9 * low:.4f}", f"     - {1e-9 * high:.4f}",
                  f"     - {100 * (low - high) / high:+.3f}"]
    drops = [(coarse[k] - coarse[k + 1]) - (fine[k] - fine[k + 1]) for k in range(15)]
    lines += ["", f"Smallest drop: {1e-6 * measure.smallest_drop(coarse):.2f} MHz at the CI step, "
              f"{1e-6 * measure.smallest_drop(fine):.2f} MHz at the fine step; the drops differ by "
              f"{1e-6 * min(drops):+.2f} to {1e-6 * max(drops):+.2f} MHz."]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
