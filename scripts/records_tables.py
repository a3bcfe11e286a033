#!/usr/bin/env python3
"""Types the recorded runs' tables of the whole-circuit benches as reStructuredText, from the run folders of a
signoff run (build/signoff/purtone): start-up and preset, mismatch, reference step, code step and fine step."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CODES = [0, 8, 15]


def figures(folder, post=True):
    """Figures that a run printed, from run.log and, for a deck with a post script, post.log."""
    values = {}
    for name in ("run.log", "post.log") if post else ("run.log",):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            raise SystemExit(f"{path}: no such file")
        with open(path) as handle:
            values.update(model.parse_figures(handle.read()))
    return values


def need(values, name, folder):
    if name not in values:
        raise SystemExit(f"{folder}: no figure {name}")
    return values[name]


def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def startup(spec):
    rows = []
    for corner in CORNERS:
        for code in CODES:
            folder = os.path.join(spec, "startup", f"{corner}_code_{code}")
            values = figures(folder)
            cells = [f"{corner}, {code}"]
            for name, form in (("vctrl_pre_v", "{:.3f}"), ("vctrl_en20_v", "{:.3f}"), ("itail_en20_ma", "{:.2f}"),
                               ("itail_end_ma", "{:.2f}"), ("settle_ns", "{:.1f}"), ("settle_2pct_ns", "{:.1f}"),
                               ("amp_v", "{:.3f}"), ("peak_v", "{:.3f}"), ("idd_ma", "{:.2f}")):
                cells.append(form.format(need(values, name, folder)))
            rows.append(cells)
    return table(["Corner, code", "VCTRL before EN (V)", "VCTRL at EN + 20 ns (V)", "Tail at EN + 20 ns (mA)",
                  "Tail settled (mA)", "Settling, 10% (ns)", "Settling, 2% (ns)", "Settled amplitude (V)",
                  "Highest peak (V)", "Supply (mA)"], rows)


def spread(values, form):
    return f"{form.format(min(values))} to {form.format(max(values))}"


def mismatch(spec):
    rows = []
    folders = os.listdir(os.path.join(spec, "startup"))
    for corner in CORNERS:
        for code in CODES:
            samples = [name for name in folders if name.startswith(f"{corner}_code_{code}_sample_")]
            if not samples:
                raise SystemExit(f"no mismatch samples at {corner}, code {code}")
            runs = [figures(os.path.join(spec, "startup", name)) for name in samples]
            cells = [f"{corner}, {code}"]
            for name, form in (("amp_v", "{:.3f}"), ("duty_pct", "{:.1f}"), ("settle_ns", "{:.1f}"),
                               ("settle_2pct_ns", "{:.1f}"), ("peak_v", "{:.3f}")):
                cells.append(spread([need(run, name, corner) for run in runs], form))
            rows.append(cells)
    return table(["Corner, code", "Amplitude (V)", "Duty (%)", "Settling, 10% (ns)", "Settling, 2% (ns)",
                  "Highest peak (V)"], rows)


def refstep(spec):
    rows = []
    for corner in CORNERS:
        for code in (0, 15):
            folder = os.path.join(spec, "refstep", f"{corner}_code_{code}")
            values = figures(folder)
            rows.append([f"{corner}, {code}", f"{need(values, 'overshoot_up_pct', folder):.2f}",
                         f"{need(values, 'overshoot_down_pct', folder):.2f}"])
    return table(["Corner, code", "20 mV rise", "20 mV fall"], rows)


def codestep(spec):
    corners = [corner for corner in CORNERS if os.path.isdir(os.path.join(spec, "codestep", corner))]
    runs = {corner: figures(os.path.join(spec, "codestep", corner)) for corner in corners}
    names = [("f_before_ghz", "frequency at code 7, before (GHz)", "{:.3f}"),
             ("f_up_ghz", "frequency at code 8 (GHz)", "{:.3f}"),
             ("f_down_ghz", "frequency at code 7, after (GHz)", "{:.3f}"),
             ("f_fastest_up_ghz", "fastest tank cycle after 7 to 8 (GHz)", "{:.3f}"),
             ("amp_before_v", "amplitude before (V)", "{:.3f}"),
             ("amp_min_up_v", "lowest amplitude after 7 to 8 (V)", "{:.4f}"),
             ("amp_min_down_v", "lowest amplitude after 8 to 7 (V)", "{:.4f}"),
             ("amp_max_v", "highest amplitude after the steps (V)", "{:.4f}"),
             ("clk_per_tank", "CLK cycles per tank cycle through the steps", "{:.3f}")]
    rows = [[label] + [form.format(need(runs[corner], name, corner)) for corner in corners]
            for name, label, form in names]
    return table(["Figure"] + corners, rows)


def finestep(spec):
    rows = []
    for corner in CORNERS:
        for down, label in ((0, "15 to 30"), (1, "30 to 15")):
            folder = os.path.join(spec, "finestep", f"{corner}_down_{down}")
            if not os.path.isdir(folder):
                continue
            values = figures(folder)
            rows.append([f"{corner}, {label}"] + [form.format(need(values, name, folder)) for name, form in (
                ("f_start_ghz", "{:.4f}"), ("f_end_ghz", "{:.4f}"), ("amp_before_v", "{:.3f}"),
                ("amp_min_v", "{:.4f}"), ("amp_max_v", "{:.4f}"), ("clk_per_tank", "{:.4f}"))])
    return table(["Corner, fine code", "Frequency at the start (GHz)", "Frequency at the end (GHz)",
                  "Amplitude before (V)", "Lowest amplitude (V)", "Highest amplitude (V)", "CLK cycles per tank cycle"],
                 rows)


def print_tables(writers, folder):
    for title, writer in writers:
        print(f"{title}\n")
        print(writer(folder))


def main(folder):
    print_tables((("Start-up", startup), ("Mismatch", mismatch), ("Reference step", refstep),
                  ("Code step", codestep), ("Fine step", finestep)), os.path.join(folder, "spec"))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: records_tables.py build/signoff/NAME")
    main(sys.argv[1])
