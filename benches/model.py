#!/usr/bin/env python3
"""Model bench: block runs at one corner, the real-number model fitted to them, and the transistors beside it."""

import argparse
import math
import os
import re
import subprocess
import sys

ROOT = os.getcwd()
MODEL_SOURCES = ["rtl/trimseq.sv", "model/purtone.sv", "model/purtone_bench.sv"]
CHECK_CODES = (0, 8, 15)
PAIR_CURRENTS_MA = (1.0, 2.0, 3.32, 5.0, 7.0, 9.0)

# pin levels of the whole-circuit decks
VREF = 1.355
VBD = 1.1

# the sign-off runs its decks with these, and the runs here must give the same figures
SPICE_INIT = [
    "set num_threads=1",
    "set ngbehavior=hsa",
    "set ng_nomodcheck",
    "set norefvalue",
]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


class BenchError(Exception):
    pass


def parse_figures(text):
    """Every 'name = number' line; a name printed twice keeps its last value."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def need(figures, names, source):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{source}: no figure {', '.join(missing)}")
    return [figures[name] for name in names]


def compose(deck, params, header, netlist):
    """The deck with the corner's header and cells, its includes made absolute and params set before .control."""
    with open(os.path.join(ROOT, deck)) as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise BenchError(f"{deck}: empty deck")
    out = [lines[0], f".include {header}", f".include {netlist}"]
    pending = dict(params)
    for line in lines[1:]:
        include = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if include and not os.path.isabs(include.group(1)):
            line = f".include {os.path.join(ROOT, include.group(1))}"
        if line.strip().lower() == ".control" and pending:
            out += [f".param {name}={value}" for name, value in pending.items()]
            pending = {}
        out.append(line)
    if pending:
        raise BenchError(f"{deck}: no .control section to set {', '.join(pending)} before")
    return "\n".join(out) + "\n"


def simulate(folder, deck, params=None):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(SPICE_INIT) + "\n")
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(compose(deck, params or {}, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    with open(os.path.join(folder, "run.log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        text = log.read()
    if result.returncode != 0:
        raise BenchError(f"{folder}: ngspice exited with {result.returncode}")
    return parse_figures(text)


def read_table(path, columns):
    """Whitespace table with a header line, as wrdata writes it."""
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    for name in columns:
        if name not in header:
            raise BenchError(f"{path}: no column {name}")
    table = []
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: not finite")
        table.append([values[header.index(name)] for name in columns])
    if len(table) < 2:
        raise BenchError(f"{path}: {len(table)} rows")
    return table


def tank_runs(folder, codes):
    tanks = {}
    for code in codes:
        figures = simulate(os.path.join(folder, f"tank_{code}"), "benches/tank.sp", {"code": code})
        tanks[code] = need(figures, ["f_ghz", "cdiff_pf", "rp_ohm"], f"tank at code {code}")
    return tanks


def control_for(tail, current):
    """VCTRL at which the tail table, VCTRL rising and current falling, gives current (mA)."""
    for (v0, i0), (v1, i1) in zip(tail[:-1], tail[1:]):
        if i0 >= current >= i1 and i0 != i1:
            return v0 + (v1 - v0) * (i0 - current) / (i0 - i1)
    raise BenchError(f"the tail table never gives {current:.3f} mA")


def detector_timing(rows):
    """Mean attack and longest hold time constant over the detector runs, as (attack, hold) rows."""
    if not rows:
        raise BenchError("no detector run")
    return sum(row[0] for row in rows) / len(rows), max(row[1] for row in rows)


def block_runs(folder, tanks):
    """Parameter lines of the model from the block decks at this corner."""
    lines = []

    pair = []
    for current in PAIR_CURRENTS_MA:
        figures = simulate(os.path.join(folder, f"pairgm_{current:g}"), "benches/pairgm.sp", {"itail": f"{current}m"})
        pair.append([current] + need(figures, ["gm_ms", "vtail_v", "cdiff_ff"], f"pairgm at {current} mA"))
    for current, gm, _, _ in pair:
        lines.append(f"pair {current:g} {gm:.6g}")

    # tail node and pair capacitance at the current nearest the settled one
    settled = min(pair, key=lambda row: abs(row[0] - 3.32))
    lines.append(f"pair_cap {settled[3]:.5g}")

    # the deck drives the unit at +0.5 and -0.5 V about VDD and reads one side's current, so its capacitances
    # are differential, as the tank's are
    figures = simulate(os.path.join(folder, "fineunit"), "benches/fineunit.sp")
    (net,) = need(figures, ["net_ff"], "fineunit")
    if net <= 0:
        raise BenchError(f"fineunit: a unit that is on adds {net:.4g} fF")
    lines.append(f"fine_cap {net:.5g}")

    vtail = settled[2]
    simulate(os.path.join(folder, "tailiv"), "benches/tailiv.sp", {"vtail": f"{vtail:.4f}"})
    tail = read_table(os.path.join(folder, "tailiv", "tailiv.dat"), ["v-sweep", "itail_ma"])
    for vctrl, current in tail:
        lines.append(f"tail {vctrl:.4f} {max(current, 0.0):.6g}")

    # the core open loop, at the VCTRL where a fully switched pair would hold 0.6 V
    for code in CHECK_CODES:
        current = 1e3 * 0.6 * math.pi / (2 * tanks[code][2])
        vctrl = control_for(tail, current)
        figures = simulate(os.path.join(folder, f"pairsat_{code}"), "benches/pairsat.sp",
                           {"code": code, "vctrl_v": f"{vctrl:.4f}"})
        amplitude, current, drift = need(figures, ["amp_v", "itail_ma", "drift_pct"], f"pairsat at code {code}")
        if abs(drift) > 2:
            raise BenchError(f"pairsat at code {code}: the amplitude still moves by {drift:.1f}%")
        lines.append(f"saturation {code} {amplitude:.5g} {current:.5g}")

    replica = None
    timing = []
    for code in sorted(tanks):
        frequency = tanks[code][0]
        figures = simulate(os.path.join(folder, f"detector_{code}"), "benches/detector.sp",
                           {"vref": VREF, "vbd": VBD, "freq": f"{frequency:.4f}g"})
        values = need(figures, ["a5", "a6", "a7", "d5", "d6", "d7", "vrep_v", "attack_ns", "hold_tau_ns"],
                      f"detector at code {code}")
        for amplitude, level in zip(values[0:3], values[3:6]):
            lines.append(f"detector {code} {amplitude:.6g} {level:.6g}")
        replica = values[6]
        timing.append(values[7:9])
    lines.append(f"replica {VREF} {replica:.6g} {VBD}")
    lines.append("hold {:.4g} {:.4g}".format(*detector_timing(timing)))

    figures = simulate(os.path.join(folder, "ea_ac"), "benches/ea_ac.sp")
    gain, p1, p2 = need(figures, ["gain_db", "p1_hz", "p2_mhz"], "ea_ac")
    figures = simulate(os.path.join(folder, "ea_loop"), "benches/ea_loop.sp")
    slew, kick = need(figures, ["slew_v_us", "first_move_mv"], "ea_loop")
    lines.append(f"amplifier {gain:.5g} {p1:.5g} {p2 * 1e6:.5g} {slew:.4g}")
    lines.append(f"kick {kick / 1e3:.4g}")
    figures = simulate(os.path.join(folder, "preset"), "benches/preset.sp")
    presets = need(figures, [f"preset_c{code}" for code in range(16)], "preset")
    lines += [f"preset {code} {value:.5g}" for code, value in enumerate(presets)]

    # NOCLK's trip after CLKDIV stops low (110 MHz run) and high (155 MHz run)
    figures = simulate(os.path.join(folder, "clkmon"), "benches/clkmon.sp")
    low, high = need(figures, ["trip_ns_110", "trip_ns_155"], "clkmon")
    lines.append(f"clkmon {low:.4g} {high:.4g}")
    return lines


def write_parameters(path, corner, vdd, temp, tanks, block_lines):
    with open(path, "w") as handle:
        handle.write(f"# generated by benches/model.py from block runs at {corner}\n")
        handle.write(f"corner {corner}\nvdd {vdd}\ntemp {temp}\n")
        for code in sorted(tanks):
            frequency, capacitance, resistance = tanks[code]
            handle.write(f"tank {code} {frequency:.6g} {capacitance:.6g} {resistance:.6g}\n")
        handle.write("\n".join(block_lines) + "\n")


def build_model(folder):
    binary = os.path.join(folder, "purtone.vvp")
    sources = [os.path.join(ROOT, source) for source in MODEL_SOURCES]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"iverilog: {result.stderr.strip()}")
    return binary


def run_model(binary, parameters, code, extra=()):
    command = ["vvp", "-n", binary, f"+purtone_params={parameters}", f"+code={code}"] + list(extra)
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout or "ERROR" in result.stdout:
        raise BenchError(f"model at code {code}: {(result.stdout + result.stderr).strip()}")
    for line in result.stdout.splitlines():
        if line.startswith("loop:"):
            raise BenchError(f"model at code {code}: {line}")
    return parse_figures(result.stdout)


def transistor_startup(folder, code):
    figures = simulate(folder, "benches/startup.sp", {"code": code})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches/measure.py"), "startup",
                             "--data", os.path.join(folder, "startup.dat")], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"startup at code {code}: {result.stderr.strip()}")
    figures.update(parse_figures(result.stdout))
    return figures


def amplitude_error(model, transistors):
    """Worst model error against the transistors over the codes that both have, in % of the transistors'."""
    codes = sorted(set(model) & set(transistors))
    if not codes:
        raise BenchError("no code has both a model and a transistor amplitude")
    return max(100 * abs(model[code] - transistors[code]) / transistors[code] for code in codes)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--codes", default="0,8,15", help="codes with a tank run and a model run")
    parser.add_argument("--transistors", action="store_true", help="start-up on transistors at codes 0, 8 and 15")
    parser.add_argument("--steps", action="store_true", help="model response to a 20 mV VREF step at codes 0 and 15")
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2

    try:
        codes = sorted({int(code) for code in args.codes.split(",")} | set(CHECK_CODES))
        tanks = tank_runs(folder, codes)
        parameters = os.path.join(folder, "purtone.par")
        write_parameters(parameters, corner, vdd, temp, tanks, block_runs(folder, tanks))
        binary = build_model(folder)

        model = {}
        for code in codes:
            model[code] = run_model(binary, parameters, code, [f"+trace={os.path.join(folder, f'model_{code}.txt')}"])
            need(model[code], ["amp_v", "settle_ns", "pm_deg", "crossover_mhz", "f_ghz"], f"model at code {code}")
            print(f"amp_model_c{code}_v = {model[code]['amp_v']:.4f}")
            print(f"settle_model_c{code}_ns = {model[code]['settle_ns']:.2f}")
            print(f"pm_c{code}_deg = {model[code]['pm_deg']:.2f}")
            print(f"crossover_c{code}_mhz = {model[code]['crossover_mhz']:.3f}")
            print(f"f_model_c{code}_ghz = {model[code]['f_ghz']:.4f}")

        if args.steps:
            for code in (0, 15):
                steps = run_model(binary, parameters, code, ["+up_ns=250", "+down_ns=400", "+end_ns=550"])
                up, down = need(steps, ["overshoot_up_pct", "overshoot_down_pct"], f"model step at code {code}")
                print(f"overshoot_up_model_c{code}_pct = {up:.2f}")
                print(f"overshoot_down_model_c{code}_pct = {down:.2f}")

        if args.transistors:
            amplitudes = {}
            for code in CHECK_CODES:
                transistors = transistor_startup(os.path.join(folder, f"startup_{code}"), code)
                amplitudes[code], settle, frequency = need(transistors, ["amp_v", "settle_ns", "f_ghz"],
                                                           f"startup at code {code}")
                print(f"amp_transistor_c{code}_v = {amplitudes[code]:.4f}")
                print(f"settle_transistor_c{code}_ns = {settle:.2f}")
                print(f"f_transistor_c{code}_ghz = {frequency:.4f}")
                if code == 0:
                    print(f"settle_ratio_c0 = {model[code]['settle_ns'] / settle:.3f}")
            error = amplitude_error({code: model[code]["amp_v"] for code in CHECK_CODES}, amplitudes)
            print(f"amp_error_pct = {error:.2f}")
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
