#!/usr/bin/env python3
"""Types the recorded runs' tables of the lost bias and the stopped tank as reStructuredText, from the run
folders that `make crossings` writes under build/crossings."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from records_tables import figures, need, table  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402


def deck_figures(folder):
    """Figures of a deck with no post script, from its run.log alone."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        raise SystemExit(f"{path}: no such file")
    with open(path) as handle:
        return model.parse_figures(handle.read())


def corners(folder, suffix):
    names = sorted(name[: -len(suffix)] for name in os.listdir(folder) if name.endswith(suffix))
    if not names:
        raise SystemExit(f"{folder}: no runs ending in {suffix}")
    return names


def biasloss(root):
    spec = os.path.join(root, "biasloss", "spec", "biasloss")
    rows = []
    for corner in corners(spec, "_code_8.0_missing_0.0"):
        lost = os.path.join(spec, f"{corner}_code_8.0_missing_0.0")
        missing = os.path.join(spec, f"{corner}_code_8.0_missing_1.0")
        cells = [corner]
        for folder in (lost, missing):
            values = figures(folder)
            cells += [f"{need(values, 'swing_after_loss_v', folder):.3f}",
                      f"{need(values, 'noclk_after_loss_ns', folder):.1f}",
                      f"{need(values, 'clk_pulses_after_noclk', folder):.0f}"]
        rows.append(cells)
    return table(["Corner", "Lost: highest swing (V)", "Lost: NOCLK after the loss (ns)", "Lost: CLK pulses after NOCLK",
                  "Missing: highest swing (V)", "Missing: NOCLK (ns)", "Missing: CLK pulses after NOCLK"], rows)


def tankstop(root):
    spec = os.path.join(root, "tankstop", "spec", "tankstop")
    rows = []
    for corner in corners(spec, "_code_8.0"):
        for code in ("0.0", "8.0"):
            folder = os.path.join(spec, f"{corner}_code_{code}")
            values = figures(folder)
            rows.append([f"{corner}, {code[:-2]}"] + [form.format(need(values, name, folder)) for name, form in (
                ("stop_ns", "{:.1f}"), ("noclk_after_stop_ns", "{:.1f}"), ("partial_pulses", "{:.0f}"),
                ("clk_partial_pulses", "{:.0f}"), ("clkdiv_pulses_stopped", "{:.0f}"), ("clk_pulses_stopped", "{:.0f}"),
                ("noclk_fall_ns", "{:.1f}"))])
    return table(["Corner, code", "Swing under 0.1 V after the step (ns)", "NOCLK after that (ns)",
                  "Partial CLKDIV pulses", "Partial CLK pulses", "CLKDIV pulses under 0.1 V", "CLK pulses under 0.1 V",
                  "NOCLK fall after VREF returns (ns)"], rows)


def swing(root):
    spec = os.path.join(root, "blocks", "spec", "swing")
    rows = []
    for corner in sorted(os.listdir(spec)):
        folder = os.path.join(spec, corner)
        values = deck_figures(folder)
        rows.append([corner] + [form.format(need(values, name, folder)) for name, form in (
            ("swing_release_v", "{:.3f}"), ("swing_hold_v", "{:.3f}"), ("swing_hold_fast_v", "{:.3f}"),
            ("idd_running_ua", "{:.1f}"))])
    return table(["Corner", "Release (V)", "Hold (V)", "Hold at 10 mV/ns (V)", "Supply, running (uA)"], rows)


def main(root):
    for title, writer in (("Lost bias", biasloss), ("Stopped tank", tankstop), ("Swing detector", swing)):
        print(f"{title}\n")
        print(writer(root))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: safe_states_table.py build/crossings")
    main(sys.argv[1])
