#!/usr/bin/env python3
"""Types the model sweep's figures as reStructuredText tables for the recorded runs."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

CORNERS = ["tt_m40", "tt_27", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40", "ff_27", "ff_125"]


def figures_of(folder, corner):
    path = os.path.join(folder, "spec", "model_sweep", corner, "command.log")
    if not os.path.isfile(path):
        raise SystemExit(f"{path}: no such file")
    with open(path) as handle:
        return model.parse_figures(handle.read())


def table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(folder):
    figures = {corner: figures_of(folder, corner) for corner in CORNERS}
    names = ["amp_model_c{}_v", "settle_model_c{}_ns"]
    for corner in CORNERS:
        model.need(figures[corner], [name.format(code) for name in names for code in range(16)], corner)

    for name, title, digits in ((names[0], "Settled amplitude (V)", 3), (names[1], "Settling after enable (ns)", 1)):
        rows = [[str(code)] + [f"{figures[corner][name.format(code)]:.{digits}f}" for corner in CORNERS]
                for code in range(16)]
        print(table(title, ["Code"] + CORNERS, rows))

    header = ["Corner", "Margin, code 0 (deg)", "Margin, code 15 (deg)", "Step up, code 0 (%)",
              "Step down, code 0 (%)", "Step up, code 15 (%)", "Step down, code 15 (%)"]
    keys = ["pm_c0_deg", "pm_c15_deg", "overshoot_up_model_c0_pct", "overshoot_down_model_c0_pct",
            "overshoot_up_model_c15_pct", "overshoot_down_model_c15_pct"]
    rows = [[corner] + [f"{value:.1f}" for value in model.need(figures[corner], keys, corner)] for corner in CORNERS]
    print(table("Loop margin and 20 mV reference steps", header, rows))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: model_sweep_table.py SIGNOFF_OUT_FOLDER")
    try:
        main(sys.argv[1])
    except model.BenchError as error:
        raise SystemExit(str(error))
