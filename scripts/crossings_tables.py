#!/usr/bin/env python3
"""Types the recorded runs' tables of the crossings, the lost bias and the stopped tank as reStructuredText,
from the run folders that `make crossings` writes under build/crossings."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from records_tables import figures, need, print_tables, table  # noqa: E402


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
    rows = []
    for spec in (os.path.join(root, "swing_mismatch", "spec", "swing"), os.path.join(root, "blocks", "spec", "swing")):
        for corner in sorted(name for name in os.listdir(spec) if "_sample_" not in name):
            folder = os.path.join(spec, corner)
            values = figures(folder, post=False)
            rows.append([corner] + [form.format(need(values, name, folder)) for name, form in (
                ("swing_release_v", "{:.3f}"), ("swing_hold_v", "{:.3f}"), ("swing_hold_fast_v", "{:.3f}"),
                ("idd_running_ua", "{:.1f}"))])
    return table(["Corner", "Release (V)", "Hold (V)", "Hold at 10 mV/ns (V)", "Supply, running (uA)"], rows)


def swing_mismatch(root):
    spec = os.path.join(root, "swing_mismatch", "spec", "swing")
    rows = []
    for corner in sorted(name for name in os.listdir(spec) if "_sample_" not in name):
        samples = [name for name in os.listdir(spec) if name.startswith(f"{corner}_sample_")]
        if not samples:
            raise SystemExit(f"{spec}: no mismatch samples at {corner}")
        runs = [figures(os.path.join(spec, name), post=False) for name in samples]
        cells = [f"{corner} ({len(samples)} samples)"]
        for name in ("swing_release_v", "swing_hold_v", "swing_hold_fast_v"):
            values = [need(run, name, corner) for run in runs]
            cells.append(f"{min(values):.3f} to {max(values):.3f}")
        rows.append(cells)
    return table(["Corner", "Release (V)", "Hold (V)", "Hold at 10 mV/ns (V)"], rows)


def tankstop_mismatch(root):
    spec = os.path.join(root, "tankstop_mismatch", "spec", "tankstop")
    samples = sorted(name for name in os.listdir(spec) if "_sample_" in name)
    if not samples:
        raise SystemExit(f"{spec}: no mismatch samples")
    rows = []
    for name in samples:
        folder = os.path.join(spec, name)
        values = figures(folder)
        rows.append([name] + [form.format(need(values, figure, folder)) for figure, form in (
            ("noclk_after_stop_ns", "{:.1f}"), ("partial_pulses", "{:.0f}"), ("clk_partial_pulses", "{:.0f}"))])
    return table(["Run", "NOCLK after the swing is under 0.1 V (ns)", "Partial CLKDIV pulses", "Partial CLK pulses"],
                 rows)


def crossings(root):
    blocks = os.path.join(root, "blocks", "spec")
    startup = os.path.join(root, "startup", "spec", "startup")
    names = sorted(os.listdir(os.path.join(blocks, "bankunit")))
    entries = [
        ("bank unit Q, switch on (own row at least 20)", "bankunit", "", "qon", "{:.1f}"),
        ("off unit capacitance, % (own row at most 8)", "bankunit", "", "off_pct", "{:.1f}"),
        ("tank resistance at code 15, ohm (own row at least 150)", "tank", "_code_15", "rp_ohm", "{:.0f}"),
        ("tail current at VCTRL = 0.3 V, mA", "tailiv", "", "imax_ma", "{:.1f}"),
        ("detector balance, V", "detector", "", "det_balance_v", "{:.3f}"),
        ("detector hold time constant, ns", "detector", "", "hold_tau_ns", "{:.2f}"),
        ("amplifier gain, dB", "ea_ac", "", "gain_db", "{:.1f}"),
        ("amplifier phase margin, deg", "ea_loop", "", "pm_deg", "{:.1f}"),
        ("squarer start-up, ns", "squarer_start", "", "start_ns", "{:.1f}"),
        ("squarer duty at 2.46 GHz, %", "squarer_duty", "", "duty_2g46", "{:.1f}"),
        ("clock monitor trip after the last edge, ns", "clkmon", "", "trip_ns_110", "{:.1f}"),
        ("clock monitor NOCLK after IBIAS is removed, ns", "clkmon", "", "lost_ns", "{:.1f}"),
        ("swing detector release, V", "swing", "", "swing_release_v", "{:.3f}"),
        ("swing detector hold at 10 mV/ns, V", "swing", "", "swing_hold_fast_v", "{:.3f}"),
    ]
    rows = []
    for label, bench, suffix, name, form in entries:
        cells = [label]
        for corner in names:
            folder = os.path.join(blocks, bench, corner + suffix)
            cells.append(form.format(need(figures(folder, post=False), name, folder)))
        rows.append(cells)
    for label, name, form in (("amplitude at code 0 / 15, V", "amp_v", "{:.3f}"),
                              ("settling at code 0 / 15, ns", "settle_ns", "{:.1f}"),
                              ("duty at code 0 / 15, %", "duty_pct", "{:.1f}"),
                              ("frequency at code 0 / 15, GHz", "f_ghz", "{:.3f}")):
        cells = [label]
        for corner in names:
            pair = []
            for code in ("0.0", "15.0"):
                folder = os.path.join(startup, f"{corner}_code_{code}")
                pair.append(form.format(need(figures(folder), name, folder)))
            cells.append(" / ".join(pair))
        rows.append(cells)
    return table(["Figure"] + names, rows)


def main(root):
    print_tables((("Crossings", crossings), ("Lost bias", biasloss), ("Stopped tank", tankstop),
                  ("Swing detector", swing), ("Swing detector with mismatch", swing_mismatch),
                  ("Stopped tank with mismatch", tankstop_mismatch)), root)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: crossings_tables.py build/crossings")
    main(sys.argv[1])
