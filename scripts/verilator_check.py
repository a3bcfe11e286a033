#!/usr/bin/env python3
"""The model with its testbench and the sequencer with its logic testbench, built and run in Verilator."""

import argparse
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402
import model  # noqa: E402

OUT = os.path.join(ROOT, "build", "verilator")
CASE = "tests/cases/model_loop.par"
PLUSARGS = ["+code=8", "+ftrim=9", "+ssc=0", "+end_ns=400"]
NEEDED = ["amp_v", "settle_ns", "itail_ma", "vctrl_v", "f_ghz", "fine_code", "ready", "clock_edges",
          "crossover_mhz", "pm_deg"]

# Both simulators step the same real arithmetic. They may order the clock and the loop step differently within
# one time step, which can move the clock's start by a step, so settle_ns may differ by one 0.05 ns sample and
# clock_edges by one edge.
RELATIVE_TOLERANCE = 1e-4
ALLOWANCE = {"settle_ns": 0.05, "clock_edges": 1}

# ZERODLY only says that a computed delay might be zero, which the default scheduling still handles
VERILATOR = ["verilator", "--binary", "--timing", "-j", "2", "-Wno-ZERODLY"]

# the model passes its 4-bit trim code to int arguments
MODEL_WAIVERS = ["-Wno-WIDTHEXPAND"]


class CheckError(Exception):
    pass


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + result.stdout + result.stderr)
    return result


def verilate(name, top, sources, options=()):
    folder = os.path.join(OUT, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    command = VERILATOR + list(options) + ["--top-module", top, "-Mdir", folder, "-o", top] + sources
    result = run(command, os.path.join(OUT, f"{name}_build.log"))
    binary = os.path.join(folder, top)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise CheckError(f"verilator build of {name} failed, see build/verilator/{name}_build.log")
    return binary


def simulated(name, command):
    result = run(command, os.path.join(OUT, f"{name}.log"))
    text = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"%Error|%Fatal|FATAL|ERROR", text):
        raise CheckError(f"{name} failed, see build/verilator/{name}.log")
    return text


def model_figures():
    sources = [os.path.join(ROOT, source) for source in model.MODEL_SOURCES]
    binary = verilate("model", "purtone_bench", sources, ["--timescale", "1ns/1fs"] + MODEL_WAIVERS)
    parameters = f"+purtone_params={os.path.join(ROOT, CASE)}"
    verilator = model.parse_figures(simulated("model_verilator", [binary, parameters] + PLUSARGS))

    icarus_binary = os.path.join(OUT, "purtone.vvp")
    result = run(["iverilog", "-g2012", "-o", icarus_binary] + sources, os.path.join(OUT, "icarus_build.log"))
    if result.returncode != 0:
        raise CheckError("iverilog build of the model failed, see build/verilator/icarus_build.log")
    icarus = model.parse_figures(simulated("model_icarus", ["vvp", "-n", icarus_binary, parameters] + PLUSARGS))
    return verilator, icarus


def compare(verilator, icarus):
    failures = []
    for name in NEEDED:
        for simulator, figures in (("verilator", verilator), ("icarus", icarus)):
            if name not in figures:
                failures.append(f"{simulator} printed no {name}")
    if set(verilator) != set(icarus):
        failures.append(f"the simulators printed different figures: {sorted(set(verilator) ^ set(icarus))}")
    print(f"{'figure':<22} {'verilator':>14} {'icarus':>14}")
    for name in sorted(set(verilator) & set(icarus)):
        first, second = verilator[name], icarus[name]
        print(f"{name:<22} {first:>14.7g} {second:>14.7g}")
        allowed = max(RELATIVE_TOLERANCE * max(abs(first), abs(second)), ALLOWANCE.get(name, 0))
        if abs(first - second) > allowed * (1 + 1e-9):
            failures.append(f"{name}: verilator {first:g}, icarus {second:g}")
    return failures


def logic_bench(bench, top):
    if not os.path.isfile(os.path.join(ROOT, bench)):
        raise CheckError(f"no logic testbench {bench}")
    sources = [os.path.join(ROOT, "rtl", "trimseq.sv"), os.path.join(ROOT, bench)]
    binary = verilate("trimseq", top, sources, ["--timescale", "1ns/1ps"])
    text = simulated("trimseq_verilator", [binary])
    try:
        checks, failures = logic.testbench_counts(text, bench)
    except logic.BenchError as error:
        raise CheckError(str(error))
    print(f"{top}: checks = {checks}, failures = {failures}")
    if failures:
        raise CheckError(f"{bench} reports {failures} failures")


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--logic-bench", default="rtl/trimseq_bench.sv", help="logic testbench, from the root")
    parser.add_argument("--logic-top", default="trimseq_bench")
    args = parser.parse_args(argv)

    missing = [tool for tool in ("verilator", "iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        print(f"verilator_check: {', '.join(missing)} not on PATH", file=sys.stderr)
        return 1
    shutil.rmtree(OUT, ignore_errors=True)
    os.makedirs(OUT)

    status = 0
    try:
        failures = compare(*model_figures())
        for failure in failures:
            print(f"verilator_check: model: {failure}", file=sys.stderr)
        status |= bool(failures)
    except CheckError as error:
        print(f"verilator_check: {error}", file=sys.stderr)
        status = 1
    try:
        logic_bench(args.logic_bench, args.logic_top)
    except CheckError as error:
        print(f"verilator_check: {error}", file=sys.stderr)
        status = 1
    print("verilator_check: " + ("failed" if status else "passed"))
    return status


if __name__ == "__main__":
    sys.exit(main())
